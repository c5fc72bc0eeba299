Model: supply detector trips

* Supply to 1.8 V and back at 1 V/ms, through 10 ohm
vsrc src 0 pwl(0 0 1.8m 1.8 2.0m 1.8 3.8m 0)
rsrc src vdd 10
xdut vdd 0 ok supply_detector

* Compare ok with half the supply; below 0.4 V both sit near half and cross by microvolts
bhalf half 0 v=v(ok)-0.5*v(vdd)

.control
save vdd half vsrc#branch
tran 0.5u 3.8m

* Refuse a false operating point: its poly resistors would draw milliamperes
let isup = abs(vsrc#branch)
meas tran idd_peak max isup from=0.1m
let idd_peak_ua = idd_peak * 1e6
if idd_peak_ua > 100
  echo "Error: the detector draws $&idd_peak_ua uA, a false operating point"
end
meas tran trip_rise find v(vdd) when v(half)=0 rise=last from=0.3m to=1.8m
meas tran trip_fall find v(vdd) when v(half)=0 fall=1 from=2.0m
echo "trip_rise_v = $&trip_rise"
echo "trip_fall_v = $&trip_fall"
.endc
.end
