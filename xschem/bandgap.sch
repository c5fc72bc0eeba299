v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bandgap core} 0 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -280 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -260 0 0 {name=p3 lab=vg}
C {devices/opin.sym} 0 -240 0 0 {name=p4 lab=va}
C {devices/opin.sym} 0 -200 0 0 {name=p6 lab=vb}
C {devices/opin.sym} 0 -180 0 0 {name=p7 lab=vq}
C {devices/opin.sym} 0 -160 0 0 {name=p8 lab=vref}
C {devices/opin.sym} 0 -140 0 0 {name=p9 lab=ibc}
C {devices/opin.sym} 0 -120 0 0 {name=p10 lab=ibs}
C {devices/opin.sym} 0 -100 0 0 {name=p11 lab=ibr}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 100 0 0 {name=M1 W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=vg}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 lab=va}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 lab=vdd}
T {unit branch: strong inversion, 128 um2 for ratio} 260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 100 0 0 {name=M2 W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 680 100 0 0 {name=l6 lab=vg}
C {devices/lab_pin.sym} 720 130 0 1 {name=l7 lab=vb}
C {devices/lab_pin.sym} 720 100 0 1 {name=l8 lab=vdd}
T {array branch: same as M1} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 100 0 0 {name=M3 W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l10 lab=vg}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l11 lab=vref}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l12 lab=vdd}
T {output leg: same as M1} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 100 0 0 {name=M4 W=2.04 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 70 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l14 lab=vg}
C {devices/lab_pin.sym} 1720 130 0 1 {name=l15 lab=ibc}
C {devices/lab_pin.sym} 1720 100 0 1 {name=l16 lab=vdd}
T {comparator bias, 0.20 uA} 1760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 100 0 0 {name=M5 W=1.5 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 70 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l18 lab=vg}
C {devices/lab_pin.sym} 2220 130 0 1 {name=l19 lab=ibs}
C {devices/lab_pin.sym} 2220 100 0 1 {name=l20 lab=vdd}
T {settle timer bias, 0.15 uA} 2260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 100 0 0 {name=M6 W=0.57 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 70 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 2680 100 0 0 {name=l22 lab=vg}
C {devices/lab_pin.sym} 2720 130 0 1 {name=l23 lab=ibr}
C {devices/lab_pin.sym} 2720 100 0 1 {name=l24 lab=vdd}
T {release timer bias, 0.06 uA} 2760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 200 350 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 320 0 1 {name=l25 lab=va}
C {devices/lab_pin.sym} 180 350 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 220 380 0 1 {name=l27 lab=vss}
T {unit pnp, array centre} 260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 700 350 0 0 {name=Q2 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 320 0 1 {name=l28 lab=vq}
C {devices/lab_pin.sym} 680 350 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 720 380 0 1 {name=l30 lab=vss}
T {24 units around Q1} 760 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1200 350 0 0 {name=Q3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l31 lab=vq}
C {devices/lab_pin.sym} 1180 350 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 1220 380 0 1 {name=l33 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1700 350 0 0 {name=Q4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1720 320 0 1 {name=l34 lab=vq}
C {devices/lab_pin.sym} 1680 350 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1720 380 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 2200 350 0 0 {name=Q5 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2220 320 0 1 {name=l37 lab=vq}
C {devices/lab_pin.sym} 2180 350 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 2220 380 0 1 {name=l39 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 2700 350 0 0 {name=Q6 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2720 320 0 1 {name=l40 lab=vq}
C {devices/lab_pin.sym} 2680 350 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 2720 380 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 200 600 0 0 {name=Q7 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=l43 lab=vq}
C {devices/lab_pin.sym} 180 600 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 220 630 0 1 {name=l45 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 700 600 0 0 {name=Q8 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 1 {name=l46 lab=vq}
C {devices/lab_pin.sym} 680 600 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 720 630 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1200 600 0 0 {name=Q9 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l49 lab=vq}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l51 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1700 600 0 0 {name=Q10 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1720 570 0 1 {name=l52 lab=vq}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1720 630 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 2200 600 0 0 {name=Q11 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2220 570 0 1 {name=l55 lab=vq}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} 2220 630 0 1 {name=l57 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 2700 600 0 0 {name=Q12 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2720 570 0 1 {name=l58 lab=vq}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 2720 630 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 200 850 0 0 {name=Q13 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 820 0 1 {name=l61 lab=vq}
C {devices/lab_pin.sym} 180 850 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 220 880 0 1 {name=l63 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 700 850 0 0 {name=Q14 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 820 0 1 {name=l64 lab=vq}
C {devices/lab_pin.sym} 680 850 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 720 880 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1200 850 0 0 {name=Q15 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 820 0 1 {name=l67 lab=vq}
C {devices/lab_pin.sym} 1180 850 0 0 {name=l68 lab=vss}
C {devices/lab_pin.sym} 1220 880 0 1 {name=l69 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1700 850 0 0 {name=Q16 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1720 820 0 1 {name=l70 lab=vq}
C {devices/lab_pin.sym} 1680 850 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1720 880 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 2200 850 0 0 {name=Q17 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2220 820 0 1 {name=l73 lab=vq}
C {devices/lab_pin.sym} 2180 850 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 2220 880 0 1 {name=l75 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 2700 850 0 0 {name=Q18 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2720 820 0 1 {name=l76 lab=vq}
C {devices/lab_pin.sym} 2680 850 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 2720 880 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 200 1100 0 0 {name=Q19 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l79 lab=vq}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l80 lab=vss}
C {devices/lab_pin.sym} 220 1130 0 1 {name=l81 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 700 1100 0 0 {name=Q20 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1070 0 1 {name=l82 lab=vq}
C {devices/lab_pin.sym} 680 1100 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 720 1130 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1200 1100 0 0 {name=Q21 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l85 lab=vq}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1220 1130 0 1 {name=l87 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1700 1100 0 0 {name=Q22 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1070 0 1 {name=l88 lab=vq}
C {devices/lab_pin.sym} 1680 1100 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 1720 1130 0 1 {name=l90 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 2200 1100 0 0 {name=Q23 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1070 0 1 {name=l91 lab=vq}
C {devices/lab_pin.sym} 2180 1100 0 0 {name=l92 lab=vss}
C {devices/lab_pin.sym} 2220 1130 0 1 {name=l93 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 2700 1100 0 0 {name=Q24 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1070 0 1 {name=l94 lab=vq}
C {devices/lab_pin.sym} 2680 1100 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2720 1130 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 200 1350 0 0 {name=Q25 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 1320 0 1 {name=l97 lab=vq}
C {devices/lab_pin.sym} 180 1350 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 220 1380 0 1 {name=l99 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 1350 0 0 {name=RA1 L=547 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 1320 0 1 {name=l100 lab=va}
C {devices/lab_pin.sym} 700 1380 0 1 {name=l101 lab=ra1}
C {devices/lab_pin.sym} 680 1350 0 0 {name=l102 lab=vss}
T {R2 of the unit branch} 760 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 1350 0 0 {name=RA2 L=547 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1320 0 1 {name=l103 lab=ra1}
C {devices/lab_pin.sym} 1200 1380 0 1 {name=l104 lab=ra2}
C {devices/lab_pin.sym} 1180 1350 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1700 1350 0 0 {name=RA3 L=547 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 1320 0 1 {name=l106 lab=ra2}
C {devices/lab_pin.sym} 1700 1380 0 1 {name=l107 lab=ra3}
C {devices/lab_pin.sym} 1680 1350 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2200 1350 0 0 {name=RA4 L=547 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 1320 0 1 {name=l109 lab=ra3}
C {devices/lab_pin.sym} 2200 1380 0 1 {name=l110 lab=ra4}
C {devices/lab_pin.sym} 2180 1350 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2700 1350 0 0 {name=RA5 L=547 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 1320 0 1 {name=l112 lab=ra4}
C {devices/lab_pin.sym} 2700 1380 0 1 {name=l113 lab=ra5}
C {devices/lab_pin.sym} 2680 1350 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 1600 0 0 {name=RA6 L=547 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1570 0 1 {name=l115 lab=ra5}
C {devices/lab_pin.sym} 200 1630 0 1 {name=l116 lab=ra6}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 1600 0 0 {name=RA7 L=547 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 1570 0 1 {name=l118 lab=ra6}
C {devices/lab_pin.sym} 700 1630 0 1 {name=l119 lab=ra7}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 1600 0 0 {name=RA8 L=547 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1570 0 1 {name=l121 lab=ra7}
C {devices/lab_pin.sym} 1200 1630 0 1 {name=l122 lab=ra8}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1700 1600 0 0 {name=RA9 L=547 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 1570 0 1 {name=l124 lab=ra8}
C {devices/lab_pin.sym} 1700 1630 0 1 {name=l125 lab=ra9}
C {devices/lab_pin.sym} 1680 1600 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2200 1600 0 0 {name=RA10 L=547 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 1570 0 1 {name=l127 lab=ra9}
C {devices/lab_pin.sym} 2200 1630 0 1 {name=l128 lab=ra10}
C {devices/lab_pin.sym} 2180 1600 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2700 1600 0 0 {name=RA11 L=547 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 1570 0 1 {name=l130 lab=ra10}
C {devices/lab_pin.sym} 2700 1630 0 1 {name=l131 lab=ra11}
C {devices/lab_pin.sym} 2680 1600 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 1850 0 0 {name=RA12 L=547 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1820 0 1 {name=l133 lab=ra11}
C {devices/lab_pin.sym} 200 1880 0 1 {name=l134 lab=ra12}
C {devices/lab_pin.sym} 180 1850 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 1850 0 0 {name=RA13 L=547 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 1820 0 1 {name=l136 lab=ra12}
C {devices/lab_pin.sym} 700 1880 0 1 {name=l137 lab=ra13}
C {devices/lab_pin.sym} 680 1850 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 1850 0 0 {name=RA14 L=547 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1820 0 1 {name=l139 lab=ra13}
C {devices/lab_pin.sym} 1200 1880 0 1 {name=l140 lab=vss}
C {devices/lab_pin.sym} 1180 1850 0 0 {name=l141 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1700 1850 0 0 {name=RB1 L=547 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 1820 0 1 {name=l142 lab=vb}
C {devices/lab_pin.sym} 1700 1880 0 1 {name=l143 lab=rb1}
C {devices/lab_pin.sym} 1680 1850 0 0 {name=l144 lab=vss}
T {R2 of the array branch} 1760 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2200 1850 0 0 {name=RB2 L=547 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 1820 0 1 {name=l145 lab=rb1}
C {devices/lab_pin.sym} 2200 1880 0 1 {name=l146 lab=rb2}
C {devices/lab_pin.sym} 2180 1850 0 0 {name=l147 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2700 1850 0 0 {name=RB3 L=547 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 1820 0 1 {name=l148 lab=rb2}
C {devices/lab_pin.sym} 2700 1880 0 1 {name=l149 lab=rb3}
C {devices/lab_pin.sym} 2680 1850 0 0 {name=l150 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 2100 0 0 {name=RB4 L=547 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 2070 0 1 {name=l151 lab=rb3}
C {devices/lab_pin.sym} 200 2130 0 1 {name=l152 lab=rb4}
C {devices/lab_pin.sym} 180 2100 0 0 {name=l153 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 2100 0 0 {name=RB5 L=547 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 2070 0 1 {name=l154 lab=rb4}
C {devices/lab_pin.sym} 700 2130 0 1 {name=l155 lab=rb5}
C {devices/lab_pin.sym} 680 2100 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 2100 0 0 {name=RB6 L=547 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 2070 0 1 {name=l157 lab=rb5}
C {devices/lab_pin.sym} 1200 2130 0 1 {name=l158 lab=rb6}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l159 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1700 2100 0 0 {name=RB7 L=547 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 2070 0 1 {name=l160 lab=rb6}
C {devices/lab_pin.sym} 1700 2130 0 1 {name=l161 lab=rb7}
C {devices/lab_pin.sym} 1680 2100 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2200 2100 0 0 {name=RB8 L=547 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 2070 0 1 {name=l163 lab=rb7}
C {devices/lab_pin.sym} 2200 2130 0 1 {name=l164 lab=rb8}
C {devices/lab_pin.sym} 2180 2100 0 0 {name=l165 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2700 2100 0 0 {name=RB9 L=547 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 2070 0 1 {name=l166 lab=rb8}
C {devices/lab_pin.sym} 2700 2130 0 1 {name=l167 lab=rb9}
C {devices/lab_pin.sym} 2680 2100 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 2350 0 0 {name=RB10 L=547 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 2320 0 1 {name=l169 lab=rb9}
C {devices/lab_pin.sym} 200 2380 0 1 {name=l170 lab=rb10}
C {devices/lab_pin.sym} 180 2350 0 0 {name=l171 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 2350 0 0 {name=RB11 L=547 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 2320 0 1 {name=l172 lab=rb10}
C {devices/lab_pin.sym} 700 2380 0 1 {name=l173 lab=rb11}
C {devices/lab_pin.sym} 680 2350 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 2350 0 0 {name=RB12 L=547 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 2320 0 1 {name=l175 lab=rb11}
C {devices/lab_pin.sym} 1200 2380 0 1 {name=l176 lab=rb12}
C {devices/lab_pin.sym} 1180 2350 0 0 {name=l177 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1700 2350 0 0 {name=RB13 L=547 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 2320 0 1 {name=l178 lab=rb12}
C {devices/lab_pin.sym} 1700 2380 0 1 {name=l179 lab=rb13}
C {devices/lab_pin.sym} 1680 2350 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2200 2350 0 0 {name=RB14 L=547 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 2320 0 1 {name=l181 lab=rb13}
C {devices/lab_pin.sym} 2200 2380 0 1 {name=l182 lab=vss}
C {devices/lab_pin.sym} 2180 2350 0 0 {name=l183 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2700 2350 0 0 {name=RD1 L=547 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 2320 0 1 {name=l184 lab=vb}
C {devices/lab_pin.sym} 2700 2380 0 1 {name=l185 lab=rd1}
C {devices/lab_pin.sym} 2680 2350 0 0 {name=l186 lab=vss}
T {R1: sets the PTAT current} 2760 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 2600 0 0 {name=RD2 L=547 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 2570 0 1 {name=l187 lab=rd1}
C {devices/lab_pin.sym} 200 2630 0 1 {name=l188 lab=vq}
C {devices/lab_pin.sym} 180 2600 0 0 {name=l189 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 2600 0 0 {name=RO1 L=547 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 2570 0 1 {name=l190 lab=vref}
C {devices/lab_pin.sym} 700 2630 0 1 {name=l191 lab=ro1}
C {devices/lab_pin.sym} 680 2600 0 0 {name=l192 lab=vss}
T {R3: output resistor} 760 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 2600 0 0 {name=RO2 L=547 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 2570 0 1 {name=l193 lab=ro1}
C {devices/lab_pin.sym} 1200 2630 0 1 {name=l194 lab=ro2}
C {devices/lab_pin.sym} 1180 2600 0 0 {name=l195 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1700 2600 0 0 {name=RO3 L=547 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 2570 0 1 {name=l196 lab=ro2}
C {devices/lab_pin.sym} 1700 2630 0 1 {name=l197 lab=ro3}
C {devices/lab_pin.sym} 1680 2600 0 0 {name=l198 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2200 2600 0 0 {name=RO4 L=547 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 2570 0 1 {name=l199 lab=ro3}
C {devices/lab_pin.sym} 2200 2630 0 1 {name=l200 lab=vss}
C {devices/lab_pin.sym} 2180 2600 0 0 {name=l201 lab=vss}
