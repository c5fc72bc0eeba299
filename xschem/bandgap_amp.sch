v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bandgap amplifier} 0 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -280 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -260 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 0 -240 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} 0 -220 0 0 {name=p5 lab=inn}
C {devices/opin.sym} 0 -200 0 0 {name=p6 lab=out}
C {devices/iopin.sym} 0 -180 0 0 {name=p7 lab=mid}
C {devices/opin.sym} 0 -160 0 0 {name=p8 lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 100 0 0 {name=M1 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 lab=vbp}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 lab=vdd}
T {bias diode, 50 nA} 260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 700 100 0 0 {name=R1 L=915 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 70 0 1 {name=l5 lab=vbp}
C {devices/lab_pin.sym} 700 130 0 1 {name=l6 lab=nr1}
C {devices/lab_pin.sym} 680 100 0 0 {name=l7 lab=vss}
T {bias resistor, independent of the core loop} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 100 0 0 {name=R2 L=915 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 70 0 1 {name=l8 lab=nr1}
C {devices/lab_pin.sym} 1200 130 0 1 {name=l9 lab=nr2}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 100 0 0 {name=R3 L=915 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 70 0 1 {name=l11 lab=nr2}
C {devices/lab_pin.sym} 1700 130 0 1 {name=l12 lab=nr3}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2200 100 0 0 {name=R4 L=915 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 70 0 1 {name=l14 lab=nr3}
C {devices/lab_pin.sym} 2200 130 0 1 {name=l15 lab=nsw}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 100 0 0 {name=M2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 70 0 1 {name=l17 lab=nsw}
C {devices/lab_pin.sym} 2680 100 0 0 {name=l18 lab=en}
C {devices/lab_pin.sym} 2720 130 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 2720 100 0 1 {name=l20 lab=vss}
T {bias enable} 2760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 350 0 0 {name=M3 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 320 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 180 350 0 0 {name=l22 lab=en}
C {devices/lab_pin.sym} 220 380 0 1 {name=l23 lab=vbp}
C {devices/lab_pin.sym} 220 350 0 1 {name=l24 lab=vdd}
T {bias off while disabled} 260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 350 0 0 {name=M4 W=3 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 320 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 680 350 0 0 {name=l26 lab=vbp}
C {devices/lab_pin.sym} 720 380 0 1 {name=l27 lab=tail}
C {devices/lab_pin.sym} 720 350 0 1 {name=l28 lab=vdd}
T {tail, 150 nA} 760 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 350 0 0 {name=M5 W=15 L=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l29 lab=tail}
C {devices/lab_pin.sym} 1180 350 0 0 {name=l30 lab=inn}
C {devices/lab_pin.sym} 1220 380 0 1 {name=l31 lab=d1}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l32 lab=tail}
T {input pair: 200 um2, weak inversion} 1260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 350 0 0 {name=M6 W=15 L=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 320 0 1 {name=l33 lab=tail}
C {devices/lab_pin.sym} 1680 350 0 0 {name=l34 lab=inp}
C {devices/lab_pin.sym} 1720 380 0 1 {name=l35 lab=mid}
C {devices/lab_pin.sym} 1720 350 0 1 {name=l36 lab=tail}
T {input pair: 200 um2, weak inversion} 1760 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 350 0 0 {name=M7 W=12 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 320 0 1 {name=l37 lab=d1}
C {devices/lab_pin.sym} 2180 350 0 0 {name=l38 lab=d1}
C {devices/lab_pin.sym} 2220 380 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 2220 350 0 1 {name=l40 lab=vss}
T {LVT load: drain room at ff, 125 C} 2260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 350 0 0 {name=M8 W=12 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 320 0 1 {name=l41 lab=mid}
C {devices/lab_pin.sym} 2680 350 0 0 {name=l42 lab=d1}
C {devices/lab_pin.sym} 2720 380 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 2720 350 0 1 {name=l44 lab=vss}
T {LVT load: drain room at ff, 125 C} 2760 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 600 0 0 {name=M9 W=21.3 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=l45 lab=out}
C {devices/lab_pin.sym} 180 600 0 0 {name=l46 lab=mid}
C {devices/lab_pin.sym} 220 630 0 1 {name=l47 lab=ns}
C {devices/lab_pin.sym} 220 600 0 1 {name=l48 lab=vss}
T {second stage, density of M8} 260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 600 0 0 {name=M10 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 1 {name=l49 lab=ns}
C {devices/lab_pin.sym} 680 600 0 0 {name=l50 lab=en}
C {devices/lab_pin.sym} 720 630 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 720 600 0 1 {name=l52 lab=vss}
T {second stage enable} 760 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=M11 W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l54 lab=vbp}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l55 lab=out}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l56 lab=vdd}
T {second stage load, 8x the bias} 1260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 600 0 0 {name=M12 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 570 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l58 lab=en}
C {devices/lab_pin.sym} 1720 630 0 1 {name=l59 lab=out}
C {devices/lab_pin.sym} 1720 600 0 1 {name=l60 lab=vdd}
T {holds the core off while disabled} 1760 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 600 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 570 0 1 {name=l61 lab=out}
C {devices/lab_pin.sym} 2200 630 0 1 {name=l62 lab=nz}
T {Miller compensation} 2260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2700 600 0 0 {name=R5 L=120 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 570 0 1 {name=l63 lab=nz}
C {devices/lab_pin.sym} 2700 630 0 1 {name=l64 lab=mid}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l65 lab=vss}
T {zero nulling} 2760 540 0 0 0.2 0.2 {}
