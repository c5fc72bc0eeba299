Delay timer operating point

* Ramp the supply, with fixed 1.3 V and 1.98 V rails beside it
vsup sup 0 pwl 0 0 1u {vdd}
vmeas_rel sup vdd_rel 0
vmeas_set sup vdd_set 0
vlow vdd_low 0 1.3
vhigh vdd_high 0 1.98
vhalf half 0 {vdd/2}

* Mirror the charge currents through PMOS, so ich saturates below vdd
xmirror_rel bias_rel bias_rel sup sup sky130_fd_pr__pfet_01v8_lvt W=1 L=8
xsource_rel ich_rel bias_rel sup sup sky130_fd_pr__pfet_01v8_lvt W=1 L=8
iref_rel bias_rel 0 60n
xmirror_set bias_set bias_set sup sup sky130_fd_pr__pfet_01v8_lvt W=1 L=8
xsource_set ich_set bias_set sup sup sky130_fd_pr__pfet_01v8_lvt W=1 L=8
iref_set bias_set 0 150n
xmirror_low bias_low bias_low vdd_low vdd_low sky130_fd_pr__pfet_01v8_lvt W=1 L=8
xsource_low ich_low bias_low vdd_low vdd_low sky130_fd_pr__pfet_01v8_lvt W=1 L=8
iref_low bias_low 0 60n
xmirror_high bias_high bias_high vdd_high vdd_high sky130_fd_pr__pfet_01v8_lvt W=1 L=8
xsource_high ich_high bias_high vdd_high vdd_high sky130_fd_pr__pfet_01v8_lvt W=1 L=8
iref_high bias_high 0 60n

* Hold clr high through power-up and drop it at 5 us through 10 kOhm with a 10 ns edge
.func step(t0) { (time > t0 + 10n) ? 1 : ((time > t0) ? (time - t0) / 10n : 0) }
bclr clr_src 0 v = v(sup) * (1 - step(5u))
rclr clr_src clr 10k
cclr clr 0 10f
bclr_low clr_low_src 0 v = 1.3 * (1 - step(5u))
rclr_low clr_low_src clr_low 10k
bclr_high clr_high_src 0 v = 1.98 * (1 - step(5u))
rclr_high clr_high_src clr_high 10k

* Place the timers
xrelease vdd_rel 0 ich_rel clr done_rel delay_timer
xsettle vdd_set 0 ich_set clr done_set delay_timer
xrelease_low vdd_low 0 ich_low clr_low done_low delay_timer
xrelease_high vdd_high 0 ich_high clr_high done_high delay_timer

.control
save half clr done_rel done_set done_low done_high ich_rel ich_set ich_low sup vmeas_rel#branch vmeas_set#branch
tran 20n 100u

* Time each timer from the fall of clr
let half = v(half)[0]
meas tran t_clr when v(clr)=$&half fall=1
meas tran t_rel when v(done_rel)=$&half rise=1
meas tran t_set when v(done_set)=$&half rise=1
meas tran t_low when v(done_low)=0.65 rise=1
meas tran t_high when v(done_high)=0.99 rise=1

* Check done and the supply current while cleared and after the trip
meas tran done_max_clr max v(done_rel) from=1u to=4.9u
meas tran done_set_max_clr max v(done_set) from=1u to=4.9u
meas tran ich_rel_trip find v(ich_rel) at=$&t_rel
meas tran ich_set_trip find v(ich_set) at=$&t_set
meas tran ich_low_trip find v(ich_low) at=$&t_low
meas tran idd_clr avg i(vmeas_rel) from=3u to=4.9u
meas tran idd_done avg i(vmeas_rel) from=90u to=100u
meas tran ich_end find v(ich_rel) at=100u

* Report
let release_us = (t_rel - t_clr) * 1e6
let settle_us = (t_set - t_clr) * 1e6
let release_us_1v30 = (t_low - t_clr) * 1e6
let release_us_1v98 = (t_high - t_clr) * 1e6
let done_clr_v = max(done_max_clr, done_set_max_clr)
let idd_clr_na = idd_clr * 1e9
let idd_done_na = idd_done * 1e9
echo "release_us = $&release_us"
echo "settle_us = $&settle_us"
echo "release_us_1v30 = $&release_us_1v30"
echo "release_us_1v98 = $&release_us_1v98"
echo "done_clr_v = $&done_clr_v"
echo "trip_rel_v = $&ich_rel_trip"
echo "trip_set_v = $&ich_set_trip"
echo "trip_1v30_v = $&ich_low_trip"
echo "ich_end_v = $&ich_end"
echo "idd_clr_na = $&idd_clr_na"
echo "idd_done_na = $&idd_done_na"
.endc
.end
