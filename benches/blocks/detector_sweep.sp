Supply detector trip points on a slow supply ramp

* Ramp the supply to 1.8 V and back at 1 V/ms, through 10 ohm
vsrc src 0 pwl(0 0 1.8m 1.8 2.0m 1.8 3.8m 0)
rsrc src vdd 10
xdut vdd 0 ok supply_detector

* Compare ok with half the supply
bhalf half 0 v=v(ok)-0.5*v(vdd)

.save v(vdd) v(ok) v(half) i(vsrc)
.tran 0.5u 3.8m

.meas tran trip_rise_v find v(vdd) when v(half)=0 rise=1 td=0.5m
.meas tran trip_fall_v find v(vdd) when v(half)=0 fall=1 td=2.0m
.meas tran hyst_mv param='(trip_rise_v-trip_fall_v)*1e3'
.meas tran idd_avg avg i(vsrc) from=1.9m to=2.0m
.meas tran idd_ua param='-idd_avg*1e6'

* Check that ok stays low from 0.5 V to 0.9 V on both ramps
.meas tran ok_rise_max max v(ok) from=0.5m to=0.9m
.meas tran ok_fall_max max v(ok) from=2.9m to=3.3m
.meas tran ok_low_max_v param='max(ok_rise_max, ok_fall_max)'
.end
