Model: reference start-up and line

* Supply at 1.62 V, then down at 0.33 V/ms past 1.40 V
vsup sup 0 pwl(0 0 1u 1.62 60u 1.62 3090u 0.62)
rsup sup vdd 10
ven enin 0 pwl(0 0 5u 0 5.1u 1.62)
ren enin en 10k

* Reference and its check
xcore vdd 0 vg va vb vq ta tb vref ibc ibs ibr ibn bandgap
xamp vdd 0 ta tb vg ibn bandgap_amp
xstart vdd 0 en refok va vg bandgap_startup
xcheck vdd 0 en vb vq ibn refok reference_check

* Loads: comparator tail diode, timer stand-ins at their mid charge, vref pad
vmc ibc lc 0
vms ibs 0 0.5
vmr ibr 0 0.5
xlc lc lc 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
cref vref 0 1.2p

.control
save vdd vref en refok vsup#branch vmc#branch vms#branch vmr#branch
tran 50n 800u 0 1u

* Refuse a false operating point: its poly resistors would draw milliamperes
let isup = abs(vsup#branch)
meas tran idd_peak max isup from=5u
let idd_peak_ua = idd_peak * 1e6
if idd_peak_ua > 100
  echo "Error: the reference draws $&idd_peak_ua uA, a false operating point"
end

* Start-up: comparator bias at 90% of its value at 55 us
meas tran t_en when v(en)=0.81 rise=1
meas tran ibc_start find vmc#branch at=55u
let bias_on = 0.9 * ibc_start
meas tran t_bias when vmc#branch=$&bias_on rise=1 from=5u
let start_us = (t_bias - t_en) * 1e6
echo "start_us = $&start_us"

* refok after en, checked because a failed meas keeps its old value
let t_refok = -1
meas tran t_refok when v(refok)=0.81 rise=1 from=5u
if t_refok < 0
  echo "Error: refok did not rise at 1.62 V"
end
let refok_us = (t_refok - t_en) * 1e6
echo "refok_us = $&refok_us"

* Bias currents at 1.62 V
meas tran ibc_avg avg vmc#branch from=45u to=55u
meas tran ibs_avg avg vms#branch from=45u to=55u
meas tran ibr_avg avg vmr#branch from=45u to=55u
let ibc_na = ibc_avg * 1e9
let ibs_na = ibs_avg * 1e9
let ibr_na = ibr_avg * 1e9
echo "ibc_na = $&ibc_na"
echo "ibs_na = $&ibs_na"
echo "ibr_na = $&ibr_na"

* Line on the way down, at 1.55 V and 1.40 V
meas tran t_hi when v(vdd)=1.55 fall=1
meas tran t_lo when v(vdd)=1.40 fall=1
meas tran vref_hi find v(vref) at=$&t_hi
meas tran vref_lo find v(vref) at=$&t_lo
echo "vref_1v55 = $&vref_hi"
echo "vref_1v40 = $&vref_lo"
.endc
.end
