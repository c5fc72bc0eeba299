Leoset threshold core sweep

.include $ROOT/spice/threshold_core.spice

* Settle at the corner's supply, hold 1.60 V for 30 us, then 1.60 V to 1.30 V and back at 0.3 V/ms
vsup sup 0 PWL(0 0 10u {vdd} 60u {vdd} 70u 1.60 100u 1.60 1100u 1.30 2100u 1.60)
rsup sup vdd 10
ren vdd en 10k

* Core behind an ammeter, so a false operating point shows in its supply current
vmon vdd vdd_core 0

* Tap select on the comparator, so the hysteresis is the taps' alone
xcore vdd_core 0 en above vref above ibs ibr refok threshold_core
cvref vref 0 1p

* refok into one gate input of the next stage
xrefok_p refok_load refok vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrefok_n refok_load refok 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Next stages: qualification logic, and both timers held clear
xqual vdd 0 en vdd 0 0 above refok sclr rclr fall hold qualify
xsettle vdd 0 ibs vdd sdone delay_timer
xrelease vdd 0 ibr vdd rdone delay_timer

.control
save vdd above vref i(vmon)
tran 100n 2100u 0 2u
set wr_singlescale
set wr_vecnames
let imon = i(vmon)
wrdata wave.txt vdd above vref imon
echo sweep_start 100e-6 > checks.txt
echo sweep_turn 1100e-6 >> checks.txt
.endc
.end
