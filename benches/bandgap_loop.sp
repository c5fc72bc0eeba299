Bandgap amplifier loop gain

* supply and enable
vsup vdd 0 {vdd}
ven enin 0 {vdd}
ren enin en 10k

* reference, loop broken between the amplifier output and the mirror gates
xcore vdd 0 vg va vb vq ta tb vref ibc ibs ibr ibn bandgap
xamp vdd 0 ta tb ao ibn bandgap_amp
xstart vdd 0 en refok vg bandgap_startup
xcheck vdd 0 en vb vq ibn refok reference_check
vinj ao vg dc 0 ac 0
iinj 0 vg dc 0 ac 0

* loads: comparator bias diode, timer stand-ins, vref pad and gate
xlc ibc ibc 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xls ibs ibs 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlr ibr ibr 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
cref vref 0 1.2p

* Steer the operating point away from the loop's unstable low-current balances. A direct Newton
* solve from the nodeset lands on one in mismatch sample 13 at tt (vref 0.114 V), so the
* operating point starts with gmin stepping
.nodeset v(vref)=0.355 v(va)=0.62 v(vb)=0.62
.option noopiter

.control
* Middlebrook double injection: T = (Tv*Ti - 1) / (Tv + Ti + 2); dc_gain_db is the amplifier
* alone (output over the tap difference) at 0.1 Hz, loop_gain_db the loop
op

* headroom of the input pair and of its tail source at the operating point
let vsd_pair_mv = 1e3 * (v(xamp.tail) - v(xamp.nt))
if v(xamp.nu) > v(xamp.nt)
  let vsd_pair_mv = 1e3 * (v(xamp.tail) - v(xamp.nu))
end
let vsd_tail_mv = 1e3 * (v(vdd) - v(xamp.tail))
let vref_v = v(vref)
let taps_mv = 1e3 * (v(ta) - v(tb))
print vref_v vsd_pair_mv vsd_tail_mv taps_mv

* refuse an operating point that is not the running reference
if vref_v < 0.3 or vref_v > 0.4
  echo Error: the operating point is not the running reference
end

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
let amp = ac1.v(ao) / (ac1.v(tb) - ac1.v(ta))
let dc_gain_db = db(amp)[0]
let loop_gain_db = tmag[0]

* refuse a loop that is not negative feedback at low frequency
if abs(tph[0]) > 20
  echo Error: the loop's phase at 0.1 Hz is not near zero
end
print dc_gain_db loop_gain_db

* unity crossing and phase there
settype decibel tmag
meas ac unity_hz when tmag=0 fall=1
meas ac ph_unity find tph when tmag=0 fall=1
let phase_margin_deg = 180 + ph_unity
print unity_hz phase_margin_deg
.endc
.end
