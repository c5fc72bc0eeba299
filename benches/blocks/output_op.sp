Reset output stage

* Ramp the supply over 10 us through 10 Ohm
vramp ramp 0 pwl 0 0 10u {vdd}
rsource ramp sup 10
vmeas sup vdd_out 0
vhalf half 0 {vdd/2}

* Drive hold from the qualification logic, with ok low through the ramp
.func step(t0) { (time > t0 + 10n) ? 1 : ((time > t0) ? (time - t0) / 10n : 0) }
bok ok_src 0 v = v(sup) * step(12u)
ben en_src 0 v = v(sup) * step(13u)
babove above_src 0 v = v(sup) * (step(14u) - step(20u))
bsdone sdone_src 0 v = v(sup) * step(15u)
brdone rdone_src 0 v = v(sup) * (step(16u) - step(20.1u))
rok ok_src ok 10k
ren en_src en 10k
rabove above_src above 10k
rsdone sdone_src sdone 10k
rrdone rdone_src rdone 10k
* refok follows en, as from a running reference
xlogic sup 0 en ok sdone rdone above en sclr rclr fall hold qualify

* Load the stage with the reset pins and their wiring
xdut vdd_out 0 hold rst_n output_stage
cload rst_n 0 0.5p

* Leave hold of a second stage undriven, as with logic not yet working
xfloat sup 0 hold_float rst_float output_stage
chold_float hold_float 0 10f
cload_float rst_float 0 0.5p

.control
save half sup hold rst_n hold_float rst_float vmeas#branch
tran 2n 28u
let half = v(half)[0]

* Find the highest reset level from 0.9 V until the release
meas tran t_09 when v(sup)=0.9 rise=1
meas tran t_hold_fall when v(hold)=$&half fall=1
let rst_ratio = v(rst_n) / (v(sup) + 1e-6)
let float_ratio = v(rst_float) / (v(sup) + 1e-6)
meas tran peak_ratio max rst_ratio from=$&t_09 to=$&t_hold_fall
meas tran float_peak_ratio max float_ratio from=$&t_09 to=28u

* Time the release and assertion edges of rst_n
let high90 = 0.9 * 2 * half
let low10 = 0.1 * 2 * half
meas tran t_rise when v(rst_n)=$&high90 rise=1
meas tran t_hold_rise when v(hold)=$&half rise=1 from=$&t_hold_fall
meas tran t_fall when v(rst_n)=$&low10 fall=1 from=$&t_hold_rise

* Average the stage current asserted, released and asserted again
meas tran idd_asserted avg i(vmeas) from=11u to=12u
meas tran idd_released avg i(vmeas) from=18u to=19.9u
meas tran idd_reasserted avg i(vmeas) from=26u to=28u
meas tran rst_released find v(rst_n) at=19u

* Report
let asserted_peak_pct = peak_ratio * 100
let unpowered_peak_pct = float_peak_ratio * 100
let rise_ns = (t_rise - t_hold_fall) * 1e9
let fall_ns = (t_fall - t_hold_rise) * 1e9
let idd_asserted_na = idd_asserted * 1e9
let idd_released_na = idd_released * 1e9
let idd_reasserted_na = idd_reasserted * 1e9
echo "asserted_peak_pct = $&asserted_peak_pct"
echo "unpowered_peak_pct = $&unpowered_peak_pct"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "rst_released_v = $&rst_released"
echo "idd_asserted_na = $&idd_asserted_na"
echo "idd_released_na = $&idd_released_na"
echo "idd_reasserted_na = $&idd_reasserted_na"
.endc
.end
