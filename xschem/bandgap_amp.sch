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
C {devices/iopin.sym} 0 -180 0 0 {name=p7 lab=d1}
C {devices/opin.sym} 0 -160 0 0 {name=p8 lab=vbn}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 100 0 0 {name=R1 L=915 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 70 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 200 130 0 1 {name=l2 lab=nr1}
C {devices/lab_pin.sym} 180 100 0 0 {name=l3 lab=vss}
T {bias resistor, about 60 nA} 260 40 0 0 0.2 0.2 {}
T {bias resistor, second of four: one long string in 915 um pieces} 760 40 0 0 0.2 0.2 {}
T {bias resistor, third of four} 1260 40 0 0 0.2 0.2 {}
T {bias resistor, fourth of four} 1760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 700 100 0 0 {name=R2 L=915 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 70 0 1 {name=l4 lab=nr1}
C {devices/lab_pin.sym} 700 130 0 1 {name=l5 lab=nr2}
C {devices/lab_pin.sym} 680 100 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 100 0 0 {name=R3 L=915 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 70 0 1 {name=l7 lab=nr2}
C {devices/lab_pin.sym} 1200 130 0 1 {name=l8 lab=nr3}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 100 0 0 {name=R4 L=915 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 70 0 1 {name=l10 lab=nr3}
C {devices/lab_pin.sym} 1700 130 0 1 {name=l11 lab=nr}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 100 0 0 {name=M1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 70 0 1 {name=l13 lab=nr}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 2220 130 0 1 {name=l15 lab=vbn}
C {devices/lab_pin.sym} 2220 100 0 1 {name=l16 lab=vss}
T {bias enable} 2260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 100 0 0 {name=M2 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 70 0 1 {name=l17 lab=vbn}
C {devices/lab_pin.sym} 2680 100 0 0 {name=l18 lab=vbn}
C {devices/lab_pin.sym} 2720 130 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 2720 100 0 1 {name=l20 lab=vss}
T {bias diode, ground referenced} 2760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 350 0 0 {name=M4 W=40 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 320 0 1 {name=l21 lab=d1}
C {devices/lab_pin.sym} 180 350 0 0 {name=l22 lab=inn}
C {devices/lab_pin.sym} 220 380 0 1 {name=l23 lab=tail}
C {devices/lab_pin.sym} 220 350 0 1 {name=l24 lab=vss}
T {input pair: 200 um2, weak inversion} 260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 350 0 0 {name=M5 W=40 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 320 0 1 {name=l25 lab=x}
C {devices/lab_pin.sym} 680 350 0 0 {name=l26 lab=inp}
C {devices/lab_pin.sym} 720 380 0 1 {name=l27 lab=tail}
C {devices/lab_pin.sym} 720 350 0 1 {name=l28 lab=vss}
T {input pair: 200 um2, weak inversion} 760 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 350 0 0 {name=M6 W=2 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1180 350 0 0 {name=l30 lab=d1}
C {devices/lab_pin.sym} 1220 380 0 1 {name=l31 lab=d1}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l32 lab=vdd}
T {load diode, x sits a Vsg below vdd} 1260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 350 0 0 {name=M7 W=2 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 320 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1680 350 0 0 {name=l34 lab=d1}
C {devices/lab_pin.sym} 1720 380 0 1 {name=l35 lab=x}
C {devices/lab_pin.sym} 1720 350 0 1 {name=l36 lab=vdd}
T {load mirror} 1760 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 350 0 0 {name=M8 W=6 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 320 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 2180 350 0 0 {name=l38 lab=x}
C {devices/lab_pin.sym} 2220 380 0 1 {name=l39 lab=out}
C {devices/lab_pin.sym} 2220 350 0 1 {name=l40 lab=vdd}
T {second stage, density of M7} 2260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 350 0 0 {name=M10 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 320 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 2680 350 0 0 {name=l42 lab=en}
C {devices/lab_pin.sym} 2720 380 0 1 {name=l43 lab=out}
C {devices/lab_pin.sym} 2720 350 0 1 {name=l44 lab=vdd}
T {holds the core off while disabled} 2760 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 600 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 570 0 1 {name=l45 lab=out}
C {devices/lab_pin.sym} 200 630 0 1 {name=l46 lab=nz}
T {Miller capacitor, both plates follow vdd} 260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 700 600 0 0 {name=R5 L=120 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 570 0 1 {name=l47 lab=nz}
C {devices/lab_pin.sym} 700 630 0 1 {name=l48 lab=x}
C {devices/lab_pin.sym} 680 600 0 0 {name=l49 lab=vss}
T {zero nulling} 760 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=M3 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l50 lab=tail}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l51 lab=inn}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l52 lab=st}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l53 lab=vss}
T {tail from the core base-emitter node} 1260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 600 0 0 {name=R6 L=400 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 570 0 1 {name=l54 lab=st}
C {devices/lab_pin.sym} 1700 630 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l56 lab=vss}
T {tail degeneration} 1760 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 600 0 0 {name=M9 W=6 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 570 0 1 {name=l57 lab=out}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l58 lab=inn}
C {devices/lab_pin.sym} 2220 630 0 1 {name=l59 lab=ss}
C {devices/lab_pin.sym} 2220 600 0 1 {name=l60 lab=vss}
T {second stage sink from the core base-emitter node} 2260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2700 600 0 0 {name=R7 L=150 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 570 0 1 {name=l61 lab=ss}
C {devices/lab_pin.sym} 2700 630 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l63 lab=vss}
T {sink degeneration} 2760 540 0 0 0.2 0.2 {}
