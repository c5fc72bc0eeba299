Bandgap operating point

* supply and enable
vsup vdd 0 {vdd}
ven enin 0 pwl(0 0 1u 0 1.1u {vdd})
ren enin en 10k

* reference
xcore vdd 0 vg va vb vq ta tb vref ibc ibs ibr ibn bandgap
xamp vdd 0 ta tb vg ibn bandgap_amp
xstart vdd 0 en refok vg bandgap_startup
xcheck vdd 0 en vb vq ibn refok reference_check

* loads: comparator tail diode, timer stand-ins, vref pad and gate
vmc ibc lc 0
vms ibs ls 0
vmr ibr lr 0
xlc lc lc 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xls ls ls 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlr lr lr 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
cref vref 0 1.2p

.control
save vref vg va vb vq ta tb ibn xamp.tail xamp.nt xamp.nu xamp.pc xstart.det ibc ibs ibr vsup#branch vmc#branch vms#branch vmr#branch
save @m.xcore.xm1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xm2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xm3.msky130_fd_pr__pfet_01v8_lvt[id]
tran 50n 80u

* settled values over the last 10 us
let idd = -vsup#branch
meas tran idd_avg avg idd from=70u to=80u
meas tran vref_v avg v(vref) from=70u to=80u
meas tran i_unit avg @m.xcore.xm1.msky130_fd_pr__pfet_01v8_lvt[id] from=70u to=80u
meas tran i_array avg @m.xcore.xm2.msky130_fd_pr__pfet_01v8_lvt[id] from=70u to=80u
meas tran i_out avg @m.xcore.xm3.msky130_fd_pr__pfet_01v8_lvt[id] from=70u to=80u
meas tran i_ibc avg vmc#branch from=70u to=80u
meas tran i_ibs avg vms#branch from=70u to=80u
meas tran i_ibr avg vmr#branch from=70u to=80u
let idd_ua = idd_avg * 1e6
let unit_ua = abs(i_unit) * 1e6
let array_ua = abs(i_array) * 1e6
let out_ua = abs(i_out) * 1e6
let ibc_ua = i_ibc * 1e6
let ibs_ua = i_ibs * 1e6
let ibr_ua = i_ibr * 1e6
print vref_v idd_ua unit_ua array_ua out_ua ibc_ua ibs_ua ibr_ua

* node voltages at the end of the run
let n = length(time) - 1
let va_v = va[n]
let vb_v = vb[n]
let vq_v = vq[n]
let vg_v = vg[n]
let ta_v = ta[n]
let tb_v = tb[n]
let ibn_v = ibn[n]
let tail_v = xamp.tail[n]
let nt_v = xamp.nt[n]
let nu_v = xamp.nu[n]
let pc_v = xamp.pc[n]
let det_v = xstart.det[n]
let vsd_pair_mv = 1e3 * (xamp.tail[n] - xamp.nt[n])
let vsd_pair_u_mv = 1e3 * (xamp.tail[n] - xamp.nu[n])
let ibc_node_v = ibc[n]
let ibs_node_v = ibs[n]
let ibr_node_v = ibr[n]
print va_v vb_v vq_v vg_v ta_v tb_v ibn_v tail_v nt_v nu_v pc_v det_v vsd_pair_mv vsd_pair_u_mv ibc_node_v ibs_node_v ibr_node_v
.endc
.end
