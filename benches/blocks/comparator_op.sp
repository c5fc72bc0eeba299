Comparator operating point, decision delay and offset

* Drive supply, bias and enable
vsup vdd 0 {vdd}
iib vdd ib pwl(0 0 40u 0 41u 0.8u 730u 0.8u 731u 0)
ven en 0 pwl(0 {vdd} 710u {vdd} 710.01u 0)

* Feed reference and tap through their source resistance
vvref vref_src 0 0.35
rvref vref_src vref 700k
vtap tap_src 0 pwl(0 0.40 90u 0.40 91u 0.28 110u 0.28 111u 0.34 120u 0.34 406u 0.36 416u 0.36 702u 0.34 705u 0.40)
rtap tap_src tap 700k

xdut vdd 0 en ib vref tap above comparator

* Load the output with a minimum inverter
xload_p load above vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xload_n load above 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.save v(above) v(tap_src) i(vsup)
.tran 20n 750u

* Check the starved tail, then the supply current
.meas tran starved_v max v(above) from=20u to=40u
.meas tran idd_above avg i(vsup) from=80u to=90u
.meas tran idd_below avg i(vsup) from=100u to=110u
.meas tran idd_ua param='-min(idd_above, idd_below)*1e6'

* Time the brown-out slope, whose tap source crosses vref at 90.4167 us
.meas tran t_fall when v(above)='vdd/2' fall=1 td=85u
.meas tran delay_us param='(t_fall-90.4167e-6)*1e6'

* Find the switching levels on slow ramps both ways
.meas tran tap_up find v(tap_src) when v(above)='vdd/2' rise=1 td=120u
.meas tran tap_down find v(tap_src) when v(above)='vdd/2' fall=1 td=410u
.meas tran offset_mv param='((tap_up+tap_down)/2-0.35)*1e3'
.meas tran hyst_mv param='(tap_up-tap_down)*1e3'

* Check the disabled state
.meas tran off_v max v(above) from=712u to=750u
.meas tran idd_off avg i(vsup) from=740u to=750u
.meas tran idd_off_na param='-idd_off*1e9'
.end
