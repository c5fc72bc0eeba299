v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 40 0 300 0 {}
N 300 0 420 0 {}
N 420 0 540 0 {}
N 540 0 820 0 {}
N 820 0 920 0 {}
N 40 720 820 720 {}
N 820 720 920 720 {}
N 300 0 300 270 {}
N 300 330 300 480 {}
N 40 480 300 480 {}
N 300 480 540 480 {}
N 540 480 740 480 {}
N 540 0 540 330 {}
N 540 390 540 480 {}
N 420 360 540 360 {}
N 420 0 420 360 {}
N 580 360 820 360 {}
N 740 240 780 240 {}
N 740 560 780 560 {}
N 740 240 740 480 {}
N 740 480 740 560 {}
N 820 0 820 210 {}
N 820 240 920 240 {}
N 920 0 920 240 {}
N 820 270 820 360 {}
N 820 360 820 440 {}
N 820 440 820 530 {}
N 820 440 1020 440 {}
N 820 590 820 720 {}
N 820 560 920 560 {}
N 920 560 920 720 {}
T {Reset output stage} 40 -160 0 0 0.4 0.4 {}
T {M3 keeps hold high while rst_n is low, and turns off once released} 40 -80 0 0 0.25 0.25 {}
T {C1 about 0.2 pF:
hold follows a
supply ramp} 80 160 0 0 0.25 0.25 {}
T {M3 weak keeper:
off once released} 580 250 0 0 0.25 0.25 {}
T {M2 W 3: drives 0.5 pF,
L 1 for leakage} 960 180 0 0 0.25 0.25 {}
T {M1 LVT: holds rst_n
low from 0.9 V} 960 500 0 0 0.25 0.25 {}
C {devices/iopin.sym} 40 0 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 720 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 40 480 0 0 {name=p3 lab=hold}
C {devices/opin.sym} 1020 440 0 0 {name=p4 lab=rst_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 560 0 0 {name=M1 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 240 0 0 {name=M2 W=3 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 360 0 1 {name=M3 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 300 2 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
