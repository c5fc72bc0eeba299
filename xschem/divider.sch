v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Supply divider with switched tap} 0 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -280 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -260 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -240 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 0 -220 0 0 {name=p4 lab=fall}
C {devices/opin.sym} 0 -200 0 0 {name=p5 lab=tap}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 200 0 0 0 {name=RT1 L=46.0 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 200 30 0 1 {name=l2 lab=top1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 lab=vss}
T {unit segment} 240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 320 0 0 0 {name=RT2 L=46.0 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l4 lab=top1}
C {devices/lab_pin.sym} 320 30 0 1 {name=l5 lab=top2}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 440 0 0 0 {name=RT3 L=46.0 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l7 lab=top2}
C {devices/lab_pin.sym} 440 30 0 1 {name=l8 lab=top3}
C {devices/lab_pin.sym} 420 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 560 0 0 0 {name=RT4 L=46.0 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 -30 0 1 {name=l10 lab=top3}
C {devices/lab_pin.sym} 560 30 0 1 {name=l11 lab=top4}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 680 0 0 0 {name=RT5 L=46.0 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 680 -30 0 1 {name=l13 lab=top4}
C {devices/lab_pin.sym} 680 30 0 1 {name=l14 lab=top5}
C {devices/lab_pin.sym} 660 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 800 0 0 0 {name=RT6 L=46.0 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l16 lab=top5}
C {devices/lab_pin.sym} 800 30 0 1 {name=l17 lab=top6}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 920 0 0 0 {name=RT7 L=46.0 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l19 lab=top6}
C {devices/lab_pin.sym} 920 30 0 1 {name=l20 lab=top7}
C {devices/lab_pin.sym} 900 0 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1040 0 0 0 {name=RT8 L=46.0 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l22 lab=top7}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l23 lab=top8}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1160 0 0 0 {name=RT9 L=46.0 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 -30 0 1 {name=l25 lab=top8}
C {devices/lab_pin.sym} 1160 30 0 1 {name=l26 lab=top9}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1280 0 0 0 {name=RT10 L=46.0 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l28 lab=top9}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l29 lab=top10}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1400 0 0 0 {name=RT11 L=46.0 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l31 lab=top10}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l32 lab=top11}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1520 0 0 0 {name=RT12 L=46.0 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l34 lab=top11}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l35 lab=top12}
C {devices/lab_pin.sym} 1500 0 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1640 0 0 0 {name=RT13 L=46.0 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1640 -30 0 1 {name=l37 lab=top12}
C {devices/lab_pin.sym} 1640 30 0 1 {name=l38 lab=top13}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1760 0 0 0 {name=RT14 L=46.0 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1760 -30 0 1 {name=l40 lab=top13}
C {devices/lab_pin.sym} 1760 30 0 1 {name=l41 lab=top14}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1880 0 0 0 {name=RT15 L=46.0 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1880 -30 0 1 {name=l43 lab=top14}
C {devices/lab_pin.sym} 1880 30 0 1 {name=l44 lab=top15}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2000 0 0 0 {name=RT16 L=46.0 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -30 0 1 {name=l46 lab=top15}
C {devices/lab_pin.sym} 2000 30 0 1 {name=l47 lab=top16}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2120 0 0 0 {name=RT17 L=46.0 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l49 lab=top16}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l50 lab=top17}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2240 0 0 0 {name=RT18 L=46.0 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 -30 0 1 {name=l52 lab=top17}
C {devices/lab_pin.sym} 2240 30 0 1 {name=l53 lab=top18}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2360 0 0 0 {name=RT19 L=46.0 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2360 -30 0 1 {name=l55 lab=top18}
C {devices/lab_pin.sym} 2360 30 0 1 {name=l56 lab=top19}
C {devices/lab_pin.sym} 2340 0 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2480 0 0 0 {name=RT20 L=46.0 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2480 -30 0 1 {name=l58 lab=top19}
C {devices/lab_pin.sym} 2480 30 0 1 {name=l59 lab=top20}
C {devices/lab_pin.sym} 2460 0 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2600 0 0 0 {name=RT21 L=46.0 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 -30 0 1 {name=l61 lab=top20}
C {devices/lab_pin.sym} 2600 30 0 1 {name=l62 lab=top21}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2720 0 0 0 {name=RT22 L=46.0 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l64 lab=top21}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l65 lab=top22}
C {devices/lab_pin.sym} 2700 0 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2840 0 0 0 {name=RTP L=38.25 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2840 -30 0 1 {name=l67 lab=top22}
C {devices/lab_pin.sym} 2840 30 0 1 {name=l68 lab=tap_fall}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l69 lab=vss}
T {sets total for k_fall 0.240} 2880 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 200 200 0 0 {name=RM L=9.45 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 170 0 1 {name=l70 lab=tap_fall}
C {devices/lab_pin.sym} 200 230 0 1 {name=l71 lab=tap_rise}
C {devices/lab_pin.sym} 180 200 0 0 {name=l72 lab=vss}
T {tap spacing: hysteresis} 240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 440 200 0 0 {name=RB1 L=46.0 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 440 170 0 1 {name=l73 lab=tap_rise}
C {devices/lab_pin.sym} 440 230 0 1 {name=l74 lab=bot1}
C {devices/lab_pin.sym} 420 200 0 0 {name=l75 lab=vss}
T {unit segment} 480 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 560 200 0 0 {name=RB2 L=46.0 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 170 0 1 {name=l76 lab=bot1}
C {devices/lab_pin.sym} 560 230 0 1 {name=l77 lab=bot2}
C {devices/lab_pin.sym} 540 200 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 680 200 0 0 {name=RB3 L=46.0 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 680 170 0 1 {name=l79 lab=bot2}
C {devices/lab_pin.sym} 680 230 0 1 {name=l80 lab=bot3}
C {devices/lab_pin.sym} 660 200 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 800 200 0 0 {name=RB4 L=46.0 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 170 0 1 {name=l82 lab=bot3}
C {devices/lab_pin.sym} 800 230 0 1 {name=l83 lab=bot4}
C {devices/lab_pin.sym} 780 200 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 920 200 0 0 {name=RB5 L=46.0 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 170 0 1 {name=l85 lab=bot4}
C {devices/lab_pin.sym} 920 230 0 1 {name=l86 lab=bot5}
C {devices/lab_pin.sym} 900 200 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1040 200 0 0 {name=RB6 L=46.0 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 170 0 1 {name=l88 lab=bot5}
C {devices/lab_pin.sym} 1040 230 0 1 {name=l89 lab=bot6}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1160 200 0 0 {name=RB7 L=46.0 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 170 0 1 {name=l91 lab=bot6}
C {devices/lab_pin.sym} 1160 230 0 1 {name=l92 lab=foot}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=MEN W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l94 lab=foot}
C {devices/lab_pin.sym} 220 430 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 180 400 0 0 {name=l96 lab=en}
C {devices/lab_pin.sym} 220 400 0 1 {name=l97 lab=vss}
T {wide: on-resistance in ratio} 260 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 400 0 0 {name=MSF W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 1 {name=l98 lab=tap_fall}
C {devices/lab_pin.sym} 520 430 0 1 {name=l99 lab=tap}
C {devices/lab_pin.sym} 480 400 0 0 {name=l100 lab=fall}
C {devices/lab_pin.sym} 520 400 0 1 {name=l101 lab=vss}
T {no DC current: sets lag only} 560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 400 0 0 {name=MSR W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l102 lab=tap_rise}
C {devices/lab_pin.sym} 820 430 0 1 {name=l103 lab=tap}
C {devices/lab_pin.sym} 780 400 0 0 {name=l104 lab=fall_n}
C {devices/lab_pin.sym} 820 400 0 1 {name=l105 lab=vss}
T {no DC current: sets lag only} 860 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 400 0 0 {name=MPI W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l107 lab=fall_n}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l108 lab=fall}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l109 lab=vdd}
T {L 0.5: low leakage hot} 1160 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 550 0 0 {name=MNI W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 520 0 1 {name=l110 lab=fall_n}
C {devices/lab_pin.sym} 1120 580 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1080 550 0 0 {name=l112 lab=fall}
C {devices/lab_pin.sym} 1120 550 0 1 {name=l113 lab=vss}
T {min size: logic} 1160 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 200 800 0 0 {name=DT1 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {devices/lab_pin.sym} 200 770 0 1 {name=l200 lab=top1}
C {devices/lab_pin.sym} 200 830 0 1 {name=l201 lab=vss}
T {min n+ junction: bounds the node} 240 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 320 800 0 0 {name=DT2 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 1 {name=l202 lab=top2}
C {devices/lab_pin.sym} 320 830 0 1 {name=l203 lab=vss}
C {sky130_fd_pr/diode.sym} 440 800 0 0 {name=DT3 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {devices/lab_pin.sym} 440 770 0 1 {name=l204 lab=top3}
C {devices/lab_pin.sym} 440 830 0 1 {name=l205 lab=vss}
C {sky130_fd_pr/diode.sym} 560 800 0 0 {name=DT4 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {devices/lab_pin.sym} 560 770 0 1 {name=l206 lab=top4}
C {devices/lab_pin.sym} 560 830 0 1 {name=l207 lab=vss}
C {sky130_fd_pr/diode.sym} 680 800 0 0 {name=DT5 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {devices/lab_pin.sym} 680 770 0 1 {name=l208 lab=top5}
C {devices/lab_pin.sym} 680 830 0 1 {name=l209 lab=vss}
C {sky130_fd_pr/diode.sym} 800 800 0 0 {name=DT6 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {devices/lab_pin.sym} 800 770 0 1 {name=l210 lab=top6}
C {devices/lab_pin.sym} 800 830 0 1 {name=l211 lab=vss}
C {sky130_fd_pr/diode.sym} 920 800 0 0 {name=DT7 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 1 {name=l212 lab=top7}
C {devices/lab_pin.sym} 920 830 0 1 {name=l213 lab=vss}
C {sky130_fd_pr/diode.sym} 1040 800 0 0 {name=DT8 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 770 0 1 {name=l214 lab=top8}
C {devices/lab_pin.sym} 1040 830 0 1 {name=l215 lab=vss}
C {sky130_fd_pr/diode.sym} 1160 800 0 0 {name=DT9 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 770 0 1 {name=l216 lab=top9}
C {devices/lab_pin.sym} 1160 830 0 1 {name=l217 lab=vss}
C {sky130_fd_pr/diode.sym} 1280 800 0 0 {name=DT10 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 770 0 1 {name=l218 lab=top10}
C {devices/lab_pin.sym} 1280 830 0 1 {name=l219 lab=vss}
C {sky130_fd_pr/diode.sym} 1400 800 0 0 {name=DT11 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 770 0 1 {name=l220 lab=top11}
C {devices/lab_pin.sym} 1400 830 0 1 {name=l221 lab=vss}
C {sky130_fd_pr/diode.sym} 1520 800 0 0 {name=DT12 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l222 lab=top12}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l223 lab=vss}
C {sky130_fd_pr/diode.sym} 1640 800 0 0 {name=DT13 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {devices/lab_pin.sym} 1640 770 0 1 {name=l224 lab=top13}
C {devices/lab_pin.sym} 1640 830 0 1 {name=l225 lab=vss}
C {sky130_fd_pr/diode.sym} 1760 800 0 0 {name=DT14 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 770 0 1 {name=l226 lab=top14}
C {devices/lab_pin.sym} 1760 830 0 1 {name=l227 lab=vss}
C {sky130_fd_pr/diode.sym} 1880 800 0 0 {name=DT15 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 770 0 1 {name=l228 lab=top15}
C {devices/lab_pin.sym} 1880 830 0 1 {name=l229 lab=vss}
C {sky130_fd_pr/diode.sym} 2000 800 0 0 {name=DT16 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 770 0 1 {name=l230 lab=top16}
C {devices/lab_pin.sym} 2000 830 0 1 {name=l231 lab=vss}
C {sky130_fd_pr/diode.sym} 2120 800 0 0 {name=DT17 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 770 0 1 {name=l232 lab=top17}
C {devices/lab_pin.sym} 2120 830 0 1 {name=l233 lab=vss}
C {sky130_fd_pr/diode.sym} 2240 800 0 0 {name=DT18 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 770 0 1 {name=l234 lab=top18}
C {devices/lab_pin.sym} 2240 830 0 1 {name=l235 lab=vss}
C {sky130_fd_pr/diode.sym} 2360 800 0 0 {name=DT19 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 770 0 1 {name=l236 lab=top19}
C {devices/lab_pin.sym} 2360 830 0 1 {name=l237 lab=vss}
C {sky130_fd_pr/diode.sym} 2480 800 0 0 {name=DT20 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 770 0 1 {name=l238 lab=top20}
C {devices/lab_pin.sym} 2480 830 0 1 {name=l239 lab=vss}
C {sky130_fd_pr/diode.sym} 2600 800 0 0 {name=DT21 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {devices/lab_pin.sym} 2600 770 0 1 {name=l240 lab=top21}
C {devices/lab_pin.sym} 2600 830 0 1 {name=l241 lab=vss}
C {sky130_fd_pr/diode.sym} 2720 800 0 0 {name=DT22 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 770 0 1 {name=l242 lab=top22}
C {devices/lab_pin.sym} 2720 830 0 1 {name=l243 lab=vss}
C {sky130_fd_pr/diode.sym} 200 1000 0 0 {name=DB1 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {devices/lab_pin.sym} 200 970 0 1 {name=l244 lab=bot1}
C {devices/lab_pin.sym} 200 1030 0 1 {name=l245 lab=vss}
T {min n+ junction: bounds the node} 240 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 320 1000 0 0 {name=DB2 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 1 {name=l246 lab=bot2}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l247 lab=vss}
C {sky130_fd_pr/diode.sym} 440 1000 0 0 {name=DB3 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {devices/lab_pin.sym} 440 970 0 1 {name=l248 lab=bot3}
C {devices/lab_pin.sym} 440 1030 0 1 {name=l249 lab=vss}
C {sky130_fd_pr/diode.sym} 560 1000 0 0 {name=DB4 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {devices/lab_pin.sym} 560 970 0 1 {name=l250 lab=bot4}
C {devices/lab_pin.sym} 560 1030 0 1 {name=l251 lab=vss}
C {sky130_fd_pr/diode.sym} 680 1000 0 0 {name=DB5 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {devices/lab_pin.sym} 680 970 0 1 {name=l252 lab=bot5}
C {devices/lab_pin.sym} 680 1030 0 1 {name=l253 lab=vss}
C {sky130_fd_pr/diode.sym} 800 1000 0 0 {name=DB6 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {devices/lab_pin.sym} 800 970 0 1 {name=l254 lab=bot6}
C {devices/lab_pin.sym} 800 1030 0 1 {name=l255 lab=vss}
C {sky130_fd_pr/diode.sym} 1040 1000 0 0 {name=DTF model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 970 0 1 {name=l256 lab=tap_fall}
C {devices/lab_pin.sym} 1040 1030 0 1 {name=l257 lab=vss}
T {min n+ junction: MOS drains here have no breakdown} 1080 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1160 1000 0 0 {name=DTR model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 970 0 1 {name=l258 lab=tap_rise}
C {devices/lab_pin.sym} 1160 1030 0 1 {name=l259 lab=vss}
C {sky130_fd_pr/diode.sym} 1280 1000 0 0 {name=DF model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 970 0 1 {name=l260 lab=foot}
C {devices/lab_pin.sym} 1280 1030 0 1 {name=l261 lab=vss}
