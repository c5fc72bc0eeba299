v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Delay timer} 0 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -280 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 0 -260 0 0 {name=p3 lab=ich}
C {devices/ipin.sym} 0 -240 0 0 {name=p4 lab=clr}
C {devices/opin.sym} 0 -220 0 0 {name=p5 lab=done}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 70 0 1 {name=l1 lab=ich}
C {devices/lab_pin.sym} 200 130 0 1 {name=l2 lab=vss}
T {1024 um2, about 2 pF: delay with the charge current} 260 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M1 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l3 lab=ich}
C {devices/lab_pin.sym} 620 130 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 580 100 0 0 {name=l5 lab=clr}
C {devices/lab_pin.sym} 620 100 0 1 {name=l6 lab=vss}
T {long L: low leakage against 60 nA} 660 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 100 0 0 {name=M2 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l8 lab=sp}
C {devices/lab_pin.sym} 980 100 0 0 {name=l9 lab=ich}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l10 lab=vdd}
T {long L: limits crossbar current} 1060 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 100 0 0 {name=M3 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l11 lab=sp}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l12 lab=y}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l13 lab=ich}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l14 lab=vdd}
T {long L: limits crossbar current} 1460 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 300 0 0 {name=M4 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=l15 lab=sp}
C {devices/lab_pin.sym} 220 330 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 180 300 0 0 {name=l17 lab=y}
C {devices/lab_pin.sym} 220 300 0 1 {name=l18 lab=vdd}
T {weak feedback: sets the lower threshold} 260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M5 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l19 lab=sn}
C {devices/lab_pin.sym} 620 330 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 580 300 0 0 {name=l21 lab=ich}
C {devices/lab_pin.sym} 620 300 0 1 {name=l22 lab=vss}
T {long L: limits crossbar current} 660 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=M6 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l23 lab=y}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l24 lab=sn}
C {devices/lab_pin.sym} 980 300 0 0 {name=l25 lab=ich}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l26 lab=vss}
T {long L: limits crossbar current} 1060 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M7 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l28 lab=sn}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l29 lab=y}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l30 lab=vss}
T {strong feedback: sets the upper threshold} 1460 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 500 0 0 {name=M8 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 220 530 0 1 {name=l32 lab=nor}
C {devices/lab_pin.sym} 180 500 0 0 {name=l33 lab=y}
C {devices/lab_pin.sym} 220 500 0 1 {name=l34 lab=vdd}
T {LVT, long L: low leakage when hot} 260 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 500 0 0 {name=M9 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 1 {name=l35 lab=nor}
C {devices/lab_pin.sym} 620 530 0 1 {name=l36 lab=done}
C {devices/lab_pin.sym} 580 500 0 0 {name=l37 lab=clr}
C {devices/lab_pin.sym} 620 500 0 1 {name=l38 lab=vdd}
T {LVT, long L: low leakage when hot} 660 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 500 0 0 {name=M10 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l39 lab=done}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 980 500 0 0 {name=l41 lab=y}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l42 lab=vss}
T {LVT: wins over the pull-up at low supply} 1060 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 500 0 0 {name=M11 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 470 0 1 {name=l43 lab=done}
C {devices/lab_pin.sym} 1420 530 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l45 lab=clr}
C {devices/lab_pin.sym} 1420 500 0 1 {name=l46 lab=vss}
T {LVT: wins over the pull-up at low supply} 1460 490 0 0 0.2 0.2 {}
