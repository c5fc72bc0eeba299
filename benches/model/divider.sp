Model: divider tap ratios

* Supply at 1.46 V, falling tap first, then rising tap
vsup vdd 0 pwl(0 0 1u 1.46)
ven en 0 pwl(0 0 1u 1.46)
vfall fall 0 pwl(0 0 1u 1.46 30u 1.46 30.01u 0)
xdut vdd 0 en fall tap divider

* Load the tap with the comparator
iib vdd ib 0.8u
vvref vref_src 0 0.357
rvref vref_src vref 700k
xload vdd 0 en ib vref tap above comparator

.control
save vdd tap vsup#branch
tran 20n 60u

* Refuse a false operating point: its poly resistors would draw milliamperes
let isup = abs(vsup#branch)
meas tran idd_peak max isup from=5u
let idd_peak_ua = idd_peak * 1e6
if idd_peak_ua > 100
  echo "Error: the divider draws $&idd_peak_ua uA, a false operating point"
end
meas tran tap_fall avg v(tap) from=20u to=28u
meas tran tap_rise avg v(tap) from=50u to=58u
let k_fall = tap_fall / 1.46
let k_rise = tap_rise / 1.46
echo "k_fall = $&k_fall"
echo "k_rise = $&k_rise"
.endc
.end
