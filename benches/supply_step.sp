Leoset threshold core through a supply step inside the range

.include $ROOT/spice/threshold_core.spice

* Settle at 1.98 V, then 1.98 V to 1.62 V in 1 us, held for 60 us
vsup sup 0 PWL(0 0 10u 1.98 80u 1.98 81u 1.62 145u 1.62)
rsup sup vdd 10
ren vdd en 10k

* Core behind an ammeter, so a false operating point shows in its supply current
vmon vdd vdd_core 0

* Tap select on the comparator
xcore vdd_core 0 en above vref above ibs ibr refok threshold_core
cvref vref 0 1p

* Next stage: the inputs of the qualification logic that above drives
xload_p1 below above vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_n1 below above 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_p2 clear above vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_n2 clear above 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_above above 0 30f

* Next stages of refok: the qualification's gates
xload_p3 below refok vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_n3 below refok 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_p4 clear refok vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_n4 clear refok 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_refok refok 0 30f

* Bias legs of the two timers, each into a diode of kit devices
xsettle ibs ibs 0 0 sky130_fd_pr__nfet_01v8_lvt l=4 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrelease ibr ibr 0 0 sky130_fd_pr__nfet_01v8_lvt l=4 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
save vdd above refok i(vmon)
tran 10n 145u 0 100n
set wr_singlescale
set wr_vecnames
let imon = i(vmon)
wrdata wave.txt vdd above refok imon
echo step_start 79e-6 > checks.txt
echo hold_end 144e-6 >> checks.txt
.endc
.end
