Bandgap amplifier loop gain

* supply and enable
vsup vdd 0 {vdd}
ven enin 0 {vdd}
ren enin en 10k

* reference, loop broken between the amplifier output and the mirror gates
xcore vdd 0 vg va vb vq vref ibc ibs ibr bandgap
xamp vdd 0 en vb va ao x vbn bandgap_amp
xstart vdd 0 en vbn vb vq x vg bandgap_startup
vinj ao vg dc 0 ac 0
iinj 0 vg dc 0 ac 0

* loads: comparator tail diode, timer stand-ins, vref pad and gate
xlc ibc ibc 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xls ibs ibs 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlr ibr ibr 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
cref vref 0 1.2p

.control
* Middlebrook double injection: T = (Tv*Ti - 1) / (Tv + Ti + 2), dc_gain_db is the
* amplifier alone (output over the input difference) at 0.1 Hz, loop_gain_db the loop
op

* Drain-source margin of the input pair at the operating point
let vds_a = v(xamp.x) - v(xamp.tail)
let vds_b = v(x) - v(xamp.tail)
let vds_in_mv = 1e3 * vds_a
if vds_b < vds_a
  let vds_in_mv = 1e3 * vds_b
end
let tail_mv = 1e3 * v(xamp.tail)
let vref_v = v(vref)
print vref_v vds_in_mv tail_mv

alter vinj acmag=1
alter iinj acmag=0
ac dec 20 0.1 100meg
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 0.1 100meg

let tv = -ac1.v(ao) / ac1.v(vg)
let ti = -ac2.i(vinj) / (1 + ac2.i(vinj))
let t = (tv * ti - 1) / (tv + ti + 2)
let tmag = db(t)
let tph = 180 / pi * cph(t)
let amp = ac1.v(ao) / (ac1.v(vb) - ac1.v(va))
let dc_gain_db = db(amp)[0]
let loop_gain_db = tmag[0]
print dc_gain_db loop_gain_db

* unity crossing and phase there
settype decibel tmag
meas ac unity_hz when tmag=0 fall=1
meas ac ph_unity find tph when tmag=0 fall=1
let phase_margin_deg = 180 + ph_unity
print unity_hz phase_margin_deg
.endc
.end
