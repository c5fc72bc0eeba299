Qualification logic sequence

* Ramp the supply over 10 us
vsup sup 0 pwl 0 0 10u {vdd}
vmeas sup vdd 0
vhalf half 0 {vdd/2}

* Drive the inputs through 10 kOhm with 10 ns edges
.func step(t0) { (time > t0 + 10n) ? 1 : ((time > t0) ? (time - t0) / 10n : 0) }
bok ok_src 0 v = v(sup) * (step(15u) - step(65u))
ben en_src 0 v = v(sup) * (step(20u) - step(55u))
babove above_src 0 v = v(sup) * (step(25u) - step(40u) + step(45u) - step(55.2u))
bsdone sdone_src 0 v = v(sup) * (step(30u) - step(55.1u))
brdone rdone_src 0 v = v(sup) * (step(35u) - step(40.1u) + step(50u) - step(55.1u))
rok ok_src ok 10k
ren en_src en 10k
rabove above_src above 10k
rsdone sdone_src sdone 10k
rrdone rdone_src rdone 10k

* Load the block with the clear gates and the output stage
* refok follows en, as from a running reference
xdut vdd 0 en ok sdone rdone above en sclr rclr fall hold qualify
csclr sclr 0 5f
crclr rclr 0 5f
cfall fall 0 10f
xout sup 0 hold rst_n output_stage
cload rst_n 0 0.5p

.control
save half sup ok en above sdone rdone sclr rclr fall hold rst_n vmeas#branch
tran 10n 75u
let half = v(half)[0]
let errors = 0

* Check that hold stays high through the ramp from 0.9 V
meas tran t_09 when v(sup)=0.9 rise=1
let hold_ratio = v(hold) / (v(sup) + 1e-6)
meas tran hold_min_ratio min hold_ratio from=$&t_09 to=15u
if hold_min_ratio < 0.9
  let errors = errors + 1
  echo "error: hold below 90% of the supply during the ramp"
end

* Check hold, fall, sclr and rclr at each step
compose checks values 14u 19u 24u 29u 34u 39u 40.5u 54u 64u 74u
compose hold_want values 1 1 1 1 1 0 1 0 0 1
compose sclr_want values 1 1 0 0 0 0 0 0 1 1
compose rclr_want values 1 1 1 0 0 0 1 0 1 1
let k = 0
while k < length(checks)
  let t = checks[k]
  meas tran h find v(hold) at=$&t
  meas tran f find v(fall) at=$&t
  meas tran s find v(sclr) at=$&t
  meas tran r find v(rclr) at=$&t
  let hl = h gt half
  let fl = f gt half
  let sl = s gt half
  let rl = r gt half
  let bad = abs(hl - hold_want[k]) + abs(sl - sclr_want[k]) + abs(rl - rclr_want[k]) + 1 - abs(fl - hl)
  if bad > 0
    let errors = errors + 1
    echo "error at $&t s: hold $&h fall $&f sclr $&s rclr $&r"
  end
  let k = k + 1
end

* Time the release and the assertion on a raw below
meas tran t_release when v(hold)=$&half fall=1
meas tran t_above_fall when v(above)=$&half fall=1
meas tran t_assert when v(hold)=$&half rise=1 from=40u
meas tran hold_sleep find v(hold) at=64u
meas tran idd_released avg i(vmeas) from=52u to=54u
meas tran idd_sleep avg i(vmeas) from=62u to=64u
meas tran idd_asserted avg i(vmeas) from=72u to=74u

* Report
let release_delay_ns = (t_release - 35u) * 1e9
let assert_ns = (t_assert - t_above_fall) * 1e9
let hold_ramp_min_pct = hold_min_ratio * 100
let idd_released_na = idd_released * 1e9
let idd_sleep_na = idd_sleep * 1e9
let idd_asserted_na = idd_asserted * 1e9
echo "errors = $&errors"
echo "hold_ramp_min_pct = $&hold_ramp_min_pct"
echo "release_delay_ns = $&release_delay_ns"
echo "assert_ns = $&assert_ns"
echo "hold_sleep_v = $&hold_sleep"
echo "idd_released_na = $&idd_released_na"
echo "idd_sleep_na = $&idd_sleep_na"
echo "idd_asserted_na = $&idd_asserted_na"
.endc
.end
