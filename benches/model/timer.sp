Model: timer capacitor and Schmitt trigger

* Corner supply, 100 nA into the capacitor once clr falls at 5 us
vsup vdd 0 {vdd}
iich vdd ich 100n
.func step(t0) { (time > t0 + 10n) ? 1 : ((time > t0) ? (time - t0) / 10n : 0) }
bclr clr_src 0 v = v(vdd) * (1 - step(5u))
rclr clr_src clr 10k
xdut vdd 0 ich clr done delay_timer

.control
save vdd ich done clr
tran 20n 60u
let half = v(vdd)[length(time) - 1] / 2
meas tran t_clr when v(clr)=$&half fall=1
meas tran t_done when v(done)=$&half rise=1
meas tran v_trip find v(ich) at=$&t_done
let charge_pc = 100e-9 * (t_done - t_clr) * 1e12
let c_pf = charge_pc / v_trip
echo "v_schmitt = $&v_trip"
echo "c_timer_pf = $&c_pf"
.endc
.end
