Model: reference headroom and refok on a slow ramp

* Supply from 0 to 1.62 V in 0.9 ms through 10 ohm, then held; en tied to the supply through 10 kOhm
vsup sup 0 pwl(0 0 900u 1.62 1000u 1.62)
rsup sup vdd 10
ren vdd en 10k

* Reference and its check
xcore vdd 0 vg va vb vq ta tb vref ibc ibs ibr ibn bandgap
xamp vdd 0 ta tb vg ibn bandgap_amp
xstart vdd 0 en refok va vg bandgap_startup
xcheck vdd 0 en vb vq ibn refok reference_check

* Loads: comparator tail diode, timer stand-ins at their mid charge, vref pad.
* The stand-ins follow half the supply below 1 V, so that they cannot feed the core through the mirrors' drains.
vmc ibc lc 0
bms ibs 0 v=min(0.5, 0.5 * v(vdd))
bmr ibr 0 v=min(0.5, 0.5 * v(vdd))
xlc lc lc 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
cref vref 0 1.2p

* refok against half the supply, as the next gate reads it
bhalf half 0 v=v(refok)-0.5*v(vdd)

.control
save vdd vref half vsup#branch vmc#branch
tran 100n 1000u 0 1u

* Refuse a false operating point: its poly resistors would draw milliamperes
let isup = abs(vsup#branch)
let idd_peak = -1
meas tran idd_peak max isup
let idd_peak_ua = idd_peak * 1e6
if idd_peak_ua > 100
  echo "Error: the reference draws $&idd_peak_ua uA, a false operating point"
end

* Preset every measure, because a failed meas keeps its old value
let vref_end = -1
let ibc_end = -1
let refok_end = -1
let t_ref = -1
let t_refok = -1
let t_bias = -1
let vdd_ref = -1
let vdd_on = -1
let vdd_bias = -1

* Values held at 1.62 V; the core must run and refok must be high
meas tran vref_end avg v(vref) from=980u to=1000u
meas tran ibc_end avg vmc#branch from=980u to=1000u
meas tran refok_end avg v(half) from=980u to=1000u
if vref_end < 0.3 or vref_end > 0.4
  echo "Error: vref is $&vref_end V at 1.62 V, not the running reference"
end
if refok_end < 0.4 * 1.62
  echo "Error: refok is low at 1.62 V"
end

* Headroom: first entry of vref into 10% of its value at 1.62 V. The last few percent come slowly at
* ss, -40 C, and the comparator already reads vref far above the tap there.
let low_band = 0.9 * vref_end
meas tran t_ref when v(vref)=$&low_band rise=1
meas tran vdd_ref find v(vdd) at=$&t_ref

* refok: its last rise, because below 0.4 V it floats near half the supply
meas tran t_refok when v(half)=0 rise=last
meas tran vdd_on find v(vdd) at=$&t_refok

* Comparator bias: first rise of its leg to 10% of its current at 1.62 V
let bias_on = 0.1 * ibc_end
meas tran t_bias when vmc#branch=$&bias_on rise=1
meas tran vdd_bias find v(vdd) at=$&t_bias

if vdd_ref < 0 or vdd_on < 0 or vdd_bias < 0
  echo "Error: a ramp measure failed"
end
echo "vdd_ref_min = $&vdd_ref"
echo "vdd_refok = $&vdd_on"
echo "vdd_bias_min = $&vdd_bias"
.endc
.end
