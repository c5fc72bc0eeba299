v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 40 0 720 0 {}
N 720 0 820 0 {}
N 820 0 1060 0 {}
N 1060 0 1400 0 {}
N 1400 0 1500 0 {}
N 40 800 200 800 {}
N 200 800 300 800 {}
N 300 800 440 800 {}
N 440 800 720 800 {}
N 720 800 820 800 {}
N 820 800 940 800 {}
N 940 800 1400 800 {}
N 1400 800 1500 800 {}
N 1500 800 1600 800 {}
N 1600 800 1700 800 {}
N 40 60 120 60 {}
N 120 60 1320 60 {}
N 120 60 120 560 {}
N 120 560 160 560 {}
N 40 400 200 400 {}
N 200 400 440 400 {}
N 440 400 640 400 {}
N 200 400 200 530 {}
N 200 590 200 800 {}
N 200 560 300 560 {}
N 300 560 300 800 {}
N 440 400 440 530 {}
N 440 590 440 800 {}
N 640 160 680 160 {}
N 640 280 680 280 {}
N 640 520 680 520 {}
N 640 640 680 640 {}
N 640 160 640 280 {}
N 640 280 640 400 {}
N 640 400 640 520 {}
N 640 520 640 640 {}
N 720 0 720 130 {}
N 720 190 720 220 {}
N 720 220 720 250 {}
N 720 310 720 400 {}
N 720 400 720 490 {}
N 720 550 720 580 {}
N 720 580 720 610 {}
N 720 670 720 800 {}
N 720 160 820 160 {}
N 720 280 820 280 {}
N 820 0 820 160 {}
N 820 160 820 280 {}
N 720 520 820 520 {}
N 720 640 820 640 {}
N 820 520 820 640 {}
N 820 640 820 800 {}
N 720 220 940 220 {}
N 940 220 940 250 {}
N 860 280 900 280 {}
N 860 280 860 400 {}
N 940 280 1060 280 {}
N 940 310 940 520 {}
N 940 520 940 800 {}
N 1060 0 1060 280 {}
N 1060 280 1060 490 {}
N 940 520 1060 520 {}
N 720 580 1060 580 {}
N 1060 580 1060 550 {}
N 1140 400 1140 520 {}
N 1140 520 1100 520 {}
N 720 400 860 400 {}
N 860 400 1140 400 {}
N 1140 400 1280 400 {}
N 1400 0 1400 130 {}
N 1400 190 1400 250 {}
N 1400 160 1500 160 {}
N 1400 280 1500 280 {}
N 1500 0 1500 160 {}
N 1500 160 1500 280 {}
N 1400 310 1400 440 {}
N 1400 440 1400 570 {}
N 1400 440 1600 440 {}
N 1600 440 1600 570 {}
N 1600 440 1760 440 {}
N 1400 630 1400 800 {}
N 1400 600 1500 600 {}
N 1500 600 1500 800 {}
N 1600 630 1600 800 {}
N 1600 600 1700 600 {}
N 1700 600 1700 800 {}
N 1280 160 1360 160 {}
N 1280 160 1280 400 {}
N 1280 400 1280 720 {}
N 1280 720 1540 720 {}
N 1540 720 1540 600 {}
N 1540 600 1560 600 {}
N 1320 60 1320 280 {}
N 1320 280 1360 280 {}
N 1320 280 1320 600 {}
N 1320 600 1360 600 {}
T {Delay timer} 40 -160 0 0 0.4 0.4 {}
T {M1 long L:
low leakage
against 60 nA} 50 640 0 0 0.25 0.25 {}
T {C1 1024 um2,
about 2 pF: delay
with the charge
current} 470 630 0 0 0.25 0.25 {}
T {M2, M3, M5, M6
long L: limits
crossbar current} 460 150 0 0 0.25 0.25 {}
T {M4 weak feedback:
sets the lower
threshold} 880 90 0 0 0.25 0.25 {}
T {M7 strong feedback:
sets the upper
threshold} 970 640 0 0 0.25 0.25 {}
T {M8, M9 LVT, long L:
low leakage when hot} 1540 180 0 0 0.25 0.25 {}
T {M10, M11 LVT:
win over the pull-up
at low supply} 1720 600 0 0 0.25 0.25 {}
C {devices/iopin.sym} 40 0 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 800 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} 40 400 0 1 {name=p3 lab=ich}
C {devices/ipin.sym} 40 60 0 0 {name=p4 lab=clr}
C {devices/opin.sym} 1760 440 0 0 {name=p5 lab=done}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 560 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 560 0 0 {name=M1 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 160 0 0 {name=M2 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 280 0 0 {name=M3 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 280 0 0 {name=M4 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 640 0 0 {name=M5 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 520 0 0 {name=M6 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 520 0 1 {name=M7 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 160 0 0 {name=M8 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 280 0 0 {name=M9 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1580 600 0 0 {name=M10 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 600 0 0 {name=M11 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_wire.sym} 780 220 0 0 {name=lw1 lab=sp}
C {devices/lab_wire.sym} 790 400 0 0 {name=lw2 lab=y}
C {devices/lab_wire.sym} 780 580 0 0 {name=lw3 lab=sn}
C {devices/lab_wire.sym} 1400 220 0 0 {name=lw4 lab=nor}
