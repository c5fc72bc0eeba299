Leoset threshold core on a slow ramp, refok against above

.include $ROOT/spice/threshold_core.spice

* Supply from 0 V to 1.62 V in 0.9 ms, held for 100 us
vsup sup 0 PWL(0 0 900u 1.62 1000u 1.62)
rsup sup vdd 10
ren vdd en 10k

* Core behind an ammeter, so a false operating point shows in its supply current
vmon vdd vdd_core 0

* Tap select on the comparator
xcore vdd_core 0 en above vref above ibs ibr refok threshold_core
cvref vref 0 1p

* Next stages: the qualification's gates on above and on refok
xload_p1 below above vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_n1 below above 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_p2 clear above vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_n2 clear above 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_p3 below refok vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_n3 below refok 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_p4 clear refok vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_n4 clear refok 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_above above 0 30f
cwire_refok refok 0 30f

* Bias legs of the two timers, each into a diode of kit devices
xsettle ibs ibs 0 0 sky130_fd_pr__nfet_01v8_lvt l=4 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrelease ibr ibr 0 0 sky130_fd_pr__nfet_01v8_lvt l=4 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
save vdd above refok vref i(vmon)
tran 100n 1000u 0 1u
set wr_singlescale
set wr_vecnames
let imon = i(vmon)
wrdata wave.txt vdd above refok vref imon
echo hold_end 999e-6 > checks.txt
.endc
.end
