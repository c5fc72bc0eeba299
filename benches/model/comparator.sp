Model: comparator offset, hysteresis and delay

* Supply at 1.46 V, bias at the reference's level; the model bench gives vref_char and ibias
vsup vdd 0 pwl(0 0 1u 1.46)
ven en 0 pwl(0 0 1u 1.46)
iib vdd ib {ibias}

* Tap 15 mV either side of vref at 75 uV/us, the threshold sweep's slope, then a brown-out edge, both through 10 kOhm
vvref vref_src 0 {vref_char}
rvref vref_src vref 10k
vtap tap_src 0 pwl(0 {vref_char+0.015} 40u {vref_char+0.015} 440u {vref_char-0.015} 480u {vref_char-0.015}
+ 880u {vref_char+0.015} 900u {vref_char+0.083} 940u {vref_char+0.083} 941u {vref_char-0.039})
rtap tap_src tap 10k
xdut vdd 0 en ib vref tap above comparator

* Load the output with a minimum inverter
xload_p load above vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xload_n load above 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.control
save above tap_src vref_src vsup#branch
tran 20n 960u 0 0.5u

* Refuse a false operating point: its poly resistors would draw milliamperes
let isup = abs(vsup#branch)
meas tran idd_peak max isup from=5u
let idd_peak_ua = idd_peak * 1e6
if idd_peak_ua > 100
  echo "Error: the comparator draws $&idd_peak_ua uA, a false operating point"
end

* Switching levels of the tap source both ways
meas tran vref_level find v(vref_src) at=1u
meas tran tap_down find v(tap_src) when v(above)=0.73 fall=1 from=40u to=480u
meas tran tap_up find v(tap_src) when v(above)=0.73 rise=1 from=480u to=900u
let offset_mv = ((tap_up + tap_down) / 2 - vref_level) * 1e3
let hyst_mv = (tap_up - tap_down) * 1e3
echo "offset_mv = $&offset_mv"
echo "hyst_mv = $&hyst_mv"

* Delay on the brown-out edge from the tap source's crossing of the falling level
meas tran t_cross when v(tap_src)=$&tap_down fall=1 from=940u
meas tran t_fall when v(above)=0.73 fall=1 from=940u
let delay_ns = (t_fall - t_cross) * 1e9
echo "delay_ns = $&delay_ns"
.endc
.end
