Divider tap ratios, current and tap lag

* Step the supply from the corner's level to 1.30 V in 1 us at 80 us
vsup vdd 0 pwl(0 {vdd} 80u {vdd} 81u 1.3)
ven en 0 pwl(0 {vdd} 80u {vdd} 81u 1.3 95u 1.3 95.01u 0)
vfall fall 0 pwl(0 {vdd} 30u {vdd} 30.01u 0 60u 0 60.01u {vdd} 80u {vdd} 81u 1.3)
xdut vdd 0 en fall tap divider

* Load the tap with the comparator, on its own supply
ecomp vdd_comp 0 vdd 0 1
iib vdd_comp ib 0.2u
vvref vref_src 0 0.35
rvref vref_src vref 700k
xload vdd_comp 0 en ib vref tap above comparator

* Derive the tap ratio and the ramp's midpoint
bratio ratio 0 v=v(tap)/v(vdd)
bmid mid 0 v={(vdd+1.3)/2}

.save v(vdd) v(tap) v(ratio) v(mid) i(vsup)
.tran 10n 200u

.control
run
meas tran k_fall find v(ratio) at=28u
meas tran k_rise find v(ratio) at=58u
meas tran idd_avg avg i(vsup) from=20u to=28u
meas tran idd_off_avg avg i(vsup) from=180u to=200u
let idd_ua = -idd_avg*1e6
let idd_off_na = -idd_off_avg*1e9
print idd_ua idd_off_na

* Measure the tap's lag behind k_fall times the supply, at the ramp's midpoint
meas tran vmid find v(mid) at=1u
let tap_mid = k_fall*vmid
meas tran t_supply when v(vdd)=$&vmid fall=1 td=79u
meas tran t_tap when v(tap)=$&tap_mid fall=1 td=79u
let lag_us = (t_tap-t_supply)*1e6
print lag_us
.endc
.end
