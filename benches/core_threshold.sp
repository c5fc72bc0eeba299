Leoset threshold core alone, falling threshold

* Settle at the corner's supply, then 1.60 V to 1.30 V at 0.3 V/ms
vsup sup 0 PWL(0 0 10u {vdd} 60u {vdd} 70u 1.60 1070u 1.30)
rsup sup vdd 10
ren vdd en 10k

* Tap select on the comparator
xcore vdd 0 en above vref above ibs ibr refok threshold_core

* Test load on the reference pin, about 1 pF
xcref vref 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=1 m=1

* Next stage: the inputs of the qualification logic that above and refok drive
xload_p1 below above vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_n1 below above 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_p2 clear above vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_n2 clear above 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_p3 refok_n refok vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_n3 refok_n refok 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Bias legs of the two timers, each into a diode of kit devices
xsettle ibs ibs 0 0 sky130_fd_pr__nfet_01v8_lvt l=4 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrelease ibr ibr 0 0 sky130_fd_pr__nfet_01v8_lvt l=4 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
save v(vdd) v(above) i(vsup)
tran 100n 1070u 0 1u

* Refuse a run whose supply current leaves its range (a false operating point
* of the res_xhigh_po model shows as milliamperes flowing out of the supply)
meas tran idd_settle avg i(vsup) from=30u to=60u
meas tran idd_sweep avg i(vsup) from=70u to=1070u
meas tran idd_back max i(vsup) from=70u to=1070u
let idd_settle_ua = -idd_settle * 1e6
let idd_sweep_ua = -idd_sweep * 1e6
let idd_back_ua = idd_back * 1e6
print idd_settle_ua idd_sweep_ua idd_back_ua
if idd_settle_ua < 0.5 or idd_settle_ua > 50 or idd_sweep_ua < 0.5 or idd_sweep_ua > 50
  echo Error: supply current outside 0.5 to 50 uA
end
if idd_back_ua > 1
  echo Error: current flows back into the supply
end

* Check that the comparator starts the sweep high and ends it low
meas tran above_start find v(above) at=70u
meas tran above_end find v(above) at=1070u
if above_start < 1.2 or above_end > 0.4
  echo Error: above does not fall once through the sweep
end

* Read the supply at the falling decision
meas tran fall_v find v(vdd) when v(above)=0.7 fall=1 td=70u
.endc
.end
