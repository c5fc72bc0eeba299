Bandgap supply ramps and brown-out

* ramp the supply in 10 us, drop it, ramp it over 1 ms, step it to 1.30 V in 1 us, hold, and return in 10 us
vsup vsrc 0 pwl(0 0 10u {vdd} 100u {vdd} 101u 0 151u 0 1151u {vdd} 1251u {vdd} 1252u 1.3 1332u 1.3 1342u {vdd} 1442u {vdd})
rsup vsrc vdd 10

* tie enable to the supply
ren vdd en 10k

* reference
xcore vdd 0 vg va vb vq ta tb vref ibc ibs ibr ibn bandgap
xamp vdd 0 ta tb vg ibn bandgap_amp
xstart vdd 0 en refok vg bandgap_startup
xcheck vdd 0 en vb vq ibn refok reference_check

* loads: comparator tail diode, timer stand-ins, vref pad and gate
xlc ibc ibc 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xls ibs ibs 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlr ibr ibr 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
cref vref 0 1.2p

.control
save vref vsup#branch
tran 50n 1442u 0 100n

* preset every measure, because a failed meas keeps the old value
let ramp10_end = -1
let ramp10_max = -1
let ramp10_min = -1
let ramp1m_end = -1
let ramp1m_max = -1
let ramp1m_min = -1
let brown_low_max = -1
let brown_low_min = -1
let brown_hold_end = -1
let brown_step_max = -1
let brown_step_min = -1
let brown_end = -1
let brown_max = -1
let brown_min = -1
let ramp10_peak = -1
let idd_avg = -1

* check the last 20 us of the 10 us ramp hold
echo measuring the 10 us ramp
meas tran ramp10_end find v(vref) at=100u
meas tran ramp10_max max v(vref) from=80u to=100u
meas tran ramp10_min min v(vref) from=80u to=100u
meas tran ramp10_peak max v(vref) from=0 to=100u
meas tran idd_avg avg vsup#branch from=80u to=100u

* check the 1 ms ramp hold
echo measuring the 1 ms ramp
meas tran ramp1m_end find v(vref) at=1251u
meas tran ramp1m_max max v(vref) from=1231u to=1251u
meas tran ramp1m_min min v(vref) from=1231u to=1251u

* compare the 1.30 V floor and the recovery with the final value
echo measuring the brown-out
meas tran brown_end find v(vref) at=1442u
meas tran brown_low_max max v(vref) from=1312u to=1332u
meas tran brown_low_min min v(vref) from=1312u to=1332u
meas tran brown_max max v(vref) from=1422u to=1442u
meas tran brown_min min v(vref) from=1422u to=1442u

* compare the 20 us after the start of the 1 us step with the end of the hold
echo measuring the brown-out step
meas tran brown_hold_end find v(vref) at=1332u
meas tran brown_step_max max v(vref) from=1251u to=1271u
meas tran brown_step_min min v(vref) from=1251u to=1271u

* print the figures, or -1 where a measure failed
let ok = (ramp10_end gt 0) & (ramp10_max gt 0) & (ramp10_min gt 0) & (ramp1m_end gt 0) & (ramp1m_max gt 0) & (ramp1m_min gt 0)
let ok = ok & (brown_end gt 0) & (brown_low_max gt 0) & (brown_low_min gt 0) & (brown_max gt 0) & (brown_min gt 0)
let ok = ok & (ramp10_peak gt 0) & (idd_avg lt 0)
let ok = ok & (brown_hold_end gt 0) & (brown_step_max gt 0) & (brown_step_min gt 0)
let ramp10_err_pct = -1
let ramp1m_err_pct = -1
let brown_low_err_pct = -1
let brown_err_pct = -1
let brown_dip_pct = -1
let ramp10_pp_mv = -1
let ramp1m_pp_mv = -1
let brown_low_pp_mv = -1
let brown_pp_mv = -1
let ramp10_peak_v = -1
let vref_v = -1
let idd_ua = -1
if ok
  let ramp10_err_pct = 100 * (ramp10_max - ramp10_end) / ramp10_end
  let low = 100 * (ramp10_end - ramp10_min) / ramp10_end
  if low gt ramp10_err_pct
    let ramp10_err_pct = low
  end
  let ramp1m_err_pct = 100 * (ramp1m_max - ramp1m_end) / ramp1m_end
  let low = 100 * (ramp1m_end - ramp1m_min) / ramp1m_end
  if low gt ramp1m_err_pct
    let ramp1m_err_pct = low
  end
  let brown_low_err_pct = 100 * (brown_low_max - brown_end) / brown_end
  let low = 100 * (brown_end - brown_low_min) / brown_end
  if low gt brown_low_err_pct
    let brown_low_err_pct = low
  end
  let brown_err_pct = 100 * (brown_max - brown_end) / brown_end
  let low = 100 * (brown_end - brown_min) / brown_end
  if low gt brown_err_pct
    let brown_err_pct = low
  end
  let brown_dip_pct = 100 * (brown_step_max - brown_hold_end) / brown_hold_end
  let low = 100 * (brown_hold_end - brown_step_min) / brown_hold_end
  if low gt brown_dip_pct
    let brown_dip_pct = low
  end
  let ramp10_pp_mv = 1e3 * (ramp10_max - ramp10_min)
  let ramp1m_pp_mv = 1e3 * (ramp1m_max - ramp1m_min)
  let brown_low_pp_mv = 1e3 * (brown_low_max - brown_low_min)
  let brown_pp_mv = 1e3 * (brown_max - brown_min)
  let ramp10_peak_v = ramp10_peak
  let vref_v = ramp10_end
  let idd_ua = -1e6 * idd_avg
else
  echo a measure failed
end
print ramp10_err_pct ramp1m_err_pct brown_low_err_pct brown_err_pct brown_dip_pct
print ramp10_pp_mv ramp1m_pp_mv brown_low_pp_mv brown_pp_mv
print ramp10_peak_v vref_v idd_ua
.endc
.end
