Falling threshold mismatch budget

* Reference at the falling decision: 1.46 V, enabled
vsup vdd 0 1.46
ven en 0 1.46
xcore vdd 0 vg va vb vq ta tb vref ibc ibs ibr ibn bandgap
xamp vdd 0 ta tb vg ibn bandgap_amp
xstart vdd 0 en refok vg bandgap_startup
xcheck vdd 0 en vb vq ibn refok reference_check
cref vref 0 1p

* Comparator at its decision, tap held at vref; settle and release timer bias legs loaded by diodes
xcomparator vdd 0 en ibc vref tap above comparator
vtap tap vref 0
xls ibs ibs 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlr ibr ibr 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* The kit's mismatch coefficients, read as node voltages
vavt_pl avt_pl 0 {sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt}
vavt_nl avt_nl 0 {sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt}
vares ares 0 {sw_mm_sky130_fd_pr__res_high_po}
varesx aresx 0 {sw_mm_sky130_fd_pr__res_xhigh_po}
vapis apis 0 {sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is}
vapbf apbf 0 {sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_bf}

* Divider segments above and below the falling tap: width and total lengths in um
.param div_w=1.41 div_top=2096.8 div_bottom=677.4
vdiv_w div_w 0 {div_w}
vdiv_top div_top 0 {div_top}
vdiv_bottom div_bottom 0 {div_bottom}

* One small-signal current source across each matched device, all off until used:
* a threshold shift dVt of a MOS is a current gm*dVt from drain to source, a resistance
* change dR/R a current I*dR/R across the resistor, an IS change of a pnp a current IE*dIS/IS
im1 va xcore.s1 dc 0 ac 0
im2 vb xcore.s2 dc 0 ac 0
im3 vref xcore.s3 dc 0 ac 0
im7 ibn xcore.sn dc 0 ac 0
imnb ibn 0 dc 0 ac 0
imnb2 xamp.pt 0 dc 0 ac 0
impb xamp.pt vdd dc 0 ac 0
imtl xamp.tail vdd dc 0 ac 0
impt xamp.nt xamp.tail dc 0 ac 0
impu xamp.nu xamp.tail dc 0 ac 0
imnt xamp.nt xamp.snt dc 0 ac 0
imnu xamp.nu xamp.snu dc 0 ac 0
imnt2 xamp.pc xamp.snt2 dc 0 ac 0
imnu2 vg xamp.snu2 dc 0 ac 0
imfc xamp.pc xamp.sfc dc 0 ac 0
imfd vg xamp.sfd dc 0 ac 0
irs1 xcore.s1 vdd dc 0 ac 0
irs2 xcore.s2 vdd dc 0 ac 0
irs3 xcore.s3 vdd dc 0 ac 0
irat va ta dc 0 ac 0
irab ta 0 dc 0 ac 0
irbt vb tb dc 0 ac 0
irbb tb 0 dc 0 ac 0
ird vb vq dc 0 ac 0
iro vref 0 dc 0 ac 0
irnt xamp.snt 0 dc 0 ac 0
irnu xamp.snu 0 dc 0 ac 0
irnt2 xamp.snt2 0 dc 0 ac 0
irnu2 xamp.snu2 0 dc 0 ac 0
irfc xamp.sfc vdd dc 0 ac 0
irfd xamp.sfd vdd dc 0 ac 0
iq1 va 0 dc 0 ac 0
iq2 vq 0 dc 0 ac 0

* Steer the operating point away from the start-up's unstable balance with the pnps nearly off
.nodeset v(vref)=0.355 v(va)=0.62 v(vb)=0.62

.control
op

* Refuse an operating point that is not the running reference
let vref_v = v(vref)
if vref_v < 0.3 or vref_v > 0.4
  echo Error: the operating point is not the running reference
end
let to_thr = 1.46 / vref_v
let avt_pl = v(avt_pl)
let avt_nl = v(avt_nl)
let ares = v(ares)
let aresx = v(aresx)
let div_w = v(div_w)
let div_top = v(div_top)
let div_bottom = v(div_bottom)

* One sigma of each device as the size of its source
let g_m1 = @m.xcore.xm1.msky130_fd_pr__pfet_01v8_lvt[gm] * avt_pl / sqrt(@m.xcore.xm1.msky130_fd_pr__pfet_01v8_lvt[w] * @m.xcore.xm1.msky130_fd_pr__pfet_01v8_lvt[l] * 1e12)
let g_m2 = @m.xcore.xm2.msky130_fd_pr__pfet_01v8_lvt[gm] * avt_pl / sqrt(@m.xcore.xm2.msky130_fd_pr__pfet_01v8_lvt[w] * @m.xcore.xm2.msky130_fd_pr__pfet_01v8_lvt[l] * 1e12)
let g_m3 = @m.xcore.xm3.msky130_fd_pr__pfet_01v8_lvt[gm] * avt_pl / sqrt(@m.xcore.xm3.msky130_fd_pr__pfet_01v8_lvt[w] * @m.xcore.xm3.msky130_fd_pr__pfet_01v8_lvt[l] * 1e12)
let g_m7 = @m.xcore.xm7.msky130_fd_pr__pfet_01v8_lvt[gm] * avt_pl / sqrt(@m.xcore.xm7.msky130_fd_pr__pfet_01v8_lvt[w] * @m.xcore.xm7.msky130_fd_pr__pfet_01v8_lvt[l] * 1e12)
let g_mnb = @m.xamp.xmnb.msky130_fd_pr__nfet_01v8_lvt[gm] * avt_nl / sqrt(@m.xamp.xmnb.msky130_fd_pr__nfet_01v8_lvt[w] * @m.xamp.xmnb.msky130_fd_pr__nfet_01v8_lvt[l] * 1e12)
let g_mnb2 = @m.xamp.xmnb2.msky130_fd_pr__nfet_01v8_lvt[gm] * avt_nl / sqrt(@m.xamp.xmnb2.msky130_fd_pr__nfet_01v8_lvt[w] * @m.xamp.xmnb2.msky130_fd_pr__nfet_01v8_lvt[l] * 1e12)
let g_mpb = @m.xamp.xmpb.msky130_fd_pr__pfet_01v8_lvt[gm] * avt_pl / sqrt(@m.xamp.xmpb.msky130_fd_pr__pfet_01v8_lvt[w] * @m.xamp.xmpb.msky130_fd_pr__pfet_01v8_lvt[l] * 1e12)
let g_mtl = @m.xamp.xmtl.msky130_fd_pr__pfet_01v8_lvt[gm] * avt_pl / sqrt(@m.xamp.xmtl.msky130_fd_pr__pfet_01v8_lvt[w] * @m.xamp.xmtl.msky130_fd_pr__pfet_01v8_lvt[l] * 1e12)
let g_mpt = @m.xamp.xmpt.msky130_fd_pr__pfet_01v8_lvt[gm] * avt_pl / sqrt(@m.xamp.xmpt.msky130_fd_pr__pfet_01v8_lvt[w] * @m.xamp.xmpt.msky130_fd_pr__pfet_01v8_lvt[l] * 1e12)
let g_mpu = @m.xamp.xmpu.msky130_fd_pr__pfet_01v8_lvt[gm] * avt_pl / sqrt(@m.xamp.xmpu.msky130_fd_pr__pfet_01v8_lvt[w] * @m.xamp.xmpu.msky130_fd_pr__pfet_01v8_lvt[l] * 1e12)
let g_mnt = @m.xamp.xmnt.msky130_fd_pr__nfet_01v8_lvt[gm] * avt_nl / sqrt(@m.xamp.xmnt.msky130_fd_pr__nfet_01v8_lvt[w] * @m.xamp.xmnt.msky130_fd_pr__nfet_01v8_lvt[l] * 1e12)
let g_mnu = @m.xamp.xmnu.msky130_fd_pr__nfet_01v8_lvt[gm] * avt_nl / sqrt(@m.xamp.xmnu.msky130_fd_pr__nfet_01v8_lvt[w] * @m.xamp.xmnu.msky130_fd_pr__nfet_01v8_lvt[l] * 1e12)
let g_mnt2 = @m.xamp.xmnt2.msky130_fd_pr__nfet_01v8_lvt[gm] * avt_nl / sqrt(@m.xamp.xmnt2.msky130_fd_pr__nfet_01v8_lvt[w] * @m.xamp.xmnt2.msky130_fd_pr__nfet_01v8_lvt[l] * 1e12)
let g_mnu2 = @m.xamp.xmnu2.msky130_fd_pr__nfet_01v8_lvt[gm] * avt_nl / sqrt(@m.xamp.xmnu2.msky130_fd_pr__nfet_01v8_lvt[w] * @m.xamp.xmnu2.msky130_fd_pr__nfet_01v8_lvt[l] * 1e12)
let g_mfc = @m.xamp.xmfc.msky130_fd_pr__pfet_01v8_lvt[gm] * avt_pl / sqrt(@m.xamp.xmfc.msky130_fd_pr__pfet_01v8_lvt[w] * @m.xamp.xmfc.msky130_fd_pr__pfet_01v8_lvt[l] * 1e12)
let g_mfd = @m.xamp.xmfd.msky130_fd_pr__pfet_01v8_lvt[gm] * avt_pl / sqrt(@m.xamp.xmfd.msky130_fd_pr__pfet_01v8_lvt[w] * @m.xamp.xmfd.msky130_fd_pr__pfet_01v8_lvt[l] * 1e12)
let g_rs1 = (v(vdd) - v(xcore.s1)) / @r.xcore.xrs1.x0.rbody[resistance] * ares / sqrt(@r.xcore.xrs1.x0.rbody[w] * @r.xcore.xrs1.x0.rbody[l] * 1e12)
let g_rs2 = (v(vdd) - v(xcore.s2)) / @r.xcore.xrs2.x0.rbody[resistance] * ares / sqrt(@r.xcore.xrs2.x0.rbody[w] * @r.xcore.xrs2.x0.rbody[l] * 1e12)
let g_rs3 = (v(vdd) - v(xcore.s3)) / @r.xcore.xrs3.x0.rbody[resistance] * ares / sqrt(@r.xcore.xrs3.x0.rbody[w] * @r.xcore.xrs3.x0.rbody[l] * 1e12)
let g_rat = (v(va) - v(ta)) / @r.xcore.xrat.x0.rbody[resistance] * ares / sqrt(@r.xcore.xrat.x0.rbody[w] * @r.xcore.xrat.x0.rbody[l] * 1e12)
let g_rab = (v(ta)) / @r.xcore.xrab.x0.rbody[resistance] * ares / sqrt(@r.xcore.xrab.x0.rbody[w] * @r.xcore.xrab.x0.rbody[l] * 1e12)
let g_rbt = (v(vb) - v(tb)) / @r.xcore.xrbt.x0.rbody[resistance] * ares / sqrt(@r.xcore.xrbt.x0.rbody[w] * @r.xcore.xrbt.x0.rbody[l] * 1e12)
let g_rbb = (v(tb)) / @r.xcore.xrbb.x0.rbody[resistance] * ares / sqrt(@r.xcore.xrbb.x0.rbody[w] * @r.xcore.xrbb.x0.rbody[l] * 1e12)
let g_rd = (v(vb) - v(vq)) / @r.xcore.xrd.x0.rbody[resistance] * ares / sqrt(@r.xcore.xrd.x0.rbody[w] * @r.xcore.xrd.x0.rbody[l] * 1e12)
let g_ro = (v(vref)) / @r.xcore.xro.x0.rbody[resistance] * ares / sqrt(@r.xcore.xro.x0.rbody[w] * @r.xcore.xro.x0.rbody[l] * 1e12)
let g_rnt = (v(xamp.snt)) / @r.xamp.xrnt.x0.rbody[resistance] * ares / sqrt(@r.xamp.xrnt.x0.rbody[w] * @r.xamp.xrnt.x0.rbody[l] * 1e12)
let g_rnu = (v(xamp.snu)) / @r.xamp.xrnu.x0.rbody[resistance] * ares / sqrt(@r.xamp.xrnu.x0.rbody[w] * @r.xamp.xrnu.x0.rbody[l] * 1e12)
let g_rnt2 = (v(xamp.snt2)) / @r.xamp.xrnt2.x0.rbody[resistance] * ares / sqrt(@r.xamp.xrnt2.x0.rbody[w] * @r.xamp.xrnt2.x0.rbody[l] * 1e12)
let g_rnu2 = (v(xamp.snu2)) / @r.xamp.xrnu2.x0.rbody[resistance] * ares / sqrt(@r.xamp.xrnu2.x0.rbody[w] * @r.xamp.xrnu2.x0.rbody[l] * 1e12)
let g_rfc = (v(vdd) - v(xamp.sfc)) / @r.xamp.xrfc.x0.rbody[resistance] * ares / sqrt(@r.xamp.xrfc.x0.rbody[w] * @r.xamp.xrfc.x0.rbody[l] * 1e12)
let g_rfd = (v(vdd) - v(xamp.sfd)) / @r.xamp.xrfd.x0.rbody[resistance] * ares / sqrt(@r.xamp.xrfd.x0.rbody[w] * @r.xamp.xrfd.x0.rbody[l] * 1e12)

* pnp: the W3p40 unit's IS and beta mismatch are 0.13 and 0.45 times the W0p68 device's in the
* kit's model; a beta change moves the collector current by dbeta / (1 + beta) at a fixed emitter current
let beta1 = @q.xcore.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] / @q.xcore.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ib]
let sig_pnp = sqrt((0.13 * v(apis))^2 + (0.45 * v(apbf) / (1 + beta1))^2)
let g_q1 = @q.xcore.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie] * sig_pnp
let g_q2 = @q.xcore.xq2.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie] * sig_pnp

* Move vref by each device's sigma in turn, in mV at the threshold
foreach dev m1 m2 m3 m7 mnb mnb2 mpb mtl mpt mpu mnt mnu mnt2 mnu2 mfc mfd rs1 rs2 rs3 rat rab rbt rbb rd ro rnt rnu rnt2 rnu2 rfc rfd q1 q2
  setplot op1
  alter i$dev acmag = g_$dev
  ac lin 1 1 1
  let moved = mag(v(vref))
  set moved = "$&moved"
  setplot op1
  let s_$dev = 1000 * to_thr * $moved
  alter i$dev acmag = 0
end
setplot op1

* The array holds 24 units like q2, each with its own draw
let s_array = sqrt(24) * s_q2

* Comparator at its decision: its pair and its mirror load, referred to its input
let cgm_pa = @m.xcomparator.xmpa.msky130_fd_pr__pfet_01v8_lvt[gm]
let cgm_na = @m.xcomparator.xmna.msky130_fd_pr__nfet_01v8_lvt[gm]
let csig_pa = avt_pl / sqrt(@m.xcomparator.xmpa.msky130_fd_pr__pfet_01v8_lvt[w] * @m.xcomparator.xmpa.msky130_fd_pr__pfet_01v8_lvt[l] * 1e12)
let csig_na = avt_nl / sqrt(@m.xcomparator.xmna.msky130_fd_pr__nfet_01v8_lvt[w] * @m.xcomparator.xmna.msky130_fd_pr__nfet_01v8_lvt[l] * 1e12)
let s_comparator = 1000 * to_thr * sqrt(2 * csig_pa^2 + 2 * (cgm_na / cgm_pa * csig_na)^2)

* Divider: res_xhigh_po segments above and below the falling tap (the model's body cannot be
* altered, so its share is computed from the segments' areas)
let k_fall = vref_v / 1.46
let s_divider = 1000 * 1.46 * (1 - k_fall) * aresx * sqrt(1 / (div_w * div_top) + 1 / (div_w * div_bottom))

* Groups and total
let pair_mv = sqrt(s_mpt^2 + s_mpu^2)
let loads_mv = sqrt(s_mnt^2 + s_mnu^2 + s_mnt2^2 + s_mnu2^2)
let fold_mv = sqrt(s_mfc^2 + s_mfd^2)
let mirrors_mv = sqrt(s_m1^2 + s_m2^2 + s_m3^2)
let bias_mv = sqrt(s_m7^2 + s_mnb^2 + s_mnb2^2 + s_mpb^2 + s_mtl^2)
let core_res_mv = sqrt(s_rs1^2 + s_rs2^2 + s_rs3^2 + s_rat^2 + s_rab^2 + s_rbt^2 + s_rbb^2 + s_rd^2 + s_ro^2)
let amp_res_mv = sqrt(s_rnt^2 + s_rnu^2 + s_rnt2^2 + s_rnu2^2 + s_rfc^2 + s_rfd^2)
let pnp_mv = sqrt(s_q1^2 + s_array^2)
let reference_mv = sqrt(pair_mv^2 + loads_mv^2 + fold_mv^2 + mirrors_mv^2 + bias_mv^2 + core_res_mv^2 + amp_res_mv^2 + pnp_mv^2)
let comparator_mv = s_comparator
let divider_mv = s_divider
let total_mv = sqrt(reference_mv^2 + comparator_mv^2 + divider_mv^2)
print vref_v pair_mv loads_mv fold_mv mirrors_mv bias_mv core_res_mv amp_res_mv pnp_mv reference_mv comparator_mv divider_mv total_mv
print s_mpt s_mpu s_mnt s_mnu s_mnt2 s_mnu2 s_mfc s_mfd s_m1 s_m2 s_m3 s_rat s_rab s_rbt s_rbb s_rd s_ro s_rs1 s_rs2 s_rs3
.endc
.end
