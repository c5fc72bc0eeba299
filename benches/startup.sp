Bandgap start-up from enable

* supply through the source resistance, enable with a real edge
vsup vsrc 0 1.62
rsup vsrc vdd 10
ven enin 0 pwl(0 0 2u 0 2.1u 1.62)
ren enin en 10k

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
save vref en vg xstart.det
tran 20n 60u
let n = length(time) - 1
let vfinal = vref[n]
let band = 0.01 * vfinal
let err = abs(vref - vfinal) - band

* time of the last exit from the 1 % band
meas tran t_en when v(en)=0.81 rise=1
meas tran t_out when err=0 cross=last
let settle_us = (t_out - t_en) * 1e6
let vref_v = vfinal
print settle_us vref_v
.endc
.end
