v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 40 0 220 0 {}
N 220 0 320 0 {}
N 320 0 540 0 {}
N 540 0 640 0 {}
N 640 0 1320 0 {}
N 1320 0 1420 0 {}
N 40 1080 220 1080 {}
N 220 1080 470 1080 {}
N 470 1080 720 1080 {}
N 720 1080 820 1080 {}
N 820 1080 1040 1080 {}
N 1040 1080 1140 1080 {}
N 1140 1080 1320 1080 {}
N 1320 1080 1420 1080 {}
N 220 0 220 70 {}
N 220 100 320 100 {}
N 320 0 320 100 {}
N 220 130 220 170 {}
N 220 170 220 210 {}
N 220 270 220 290 {}
N 220 290 220 1080 {}
N 220 240 260 240 {}
N 260 240 260 290 {}
N 260 290 220 290 {}
N 160 40 160 100 {}
N 160 100 180 100 {}
N 160 100 160 170 {}
N 160 170 160 240 {}
N 160 240 180 240 {}
N 40 170 160 170 {}
N 160 40 1260 40 {}
N 1260 40 1260 100 {}
N 1260 100 1280 100 {}
N 220 170 340 170 {}
N 340 170 420 170 {}
N 420 100 420 170 {}
N 420 170 420 840 {}
N 420 840 980 840 {}
N 980 840 980 900 {}
N 980 900 1000 900 {}
N 540 0 540 70 {}
N 420 100 500 100 {}
N 540 100 640 100 {}
N 640 0 640 100 {}
N 540 130 540 150 {}
N 470 180 500 180 {}
N 540 180 640 180 {}
N 540 210 540 230 {}
N 470 260 500 260 {}
N 540 260 640 260 {}
N 540 290 540 310 {}
N 470 340 500 340 {}
N 540 340 640 340 {}
N 540 370 540 390 {}
N 470 420 500 420 {}
N 540 420 640 420 {}
N 640 100 640 180 {}
N 640 180 640 260 {}
N 640 260 640 340 {}
N 640 340 640 420 {}
N 470 180 470 260 {}
N 470 260 470 340 {}
N 470 340 470 420 {}
N 540 820 620 820 {}
N 620 820 720 820 {}
N 720 820 1040 820 {}
N 1040 820 1260 820 {}
N 1260 820 1260 880 {}
N 1260 880 1260 960 {}
N 720 820 720 870 {}
N 720 930 720 1080 {}
N 40 900 680 900 {}
N 720 900 820 900 {}
N 820 900 820 1080 {}
N 1040 820 1040 870 {}
N 1040 930 1040 1080 {}
N 1040 900 1140 900 {}
N 1140 900 1140 1080 {}
N 1320 0 1320 70 {}
N 1320 100 1420 100 {}
N 1420 0 1420 100 {}
N 1320 130 1320 450 {}
N 1320 450 1320 850 {}
N 1320 450 1760 450 {}
N 1320 880 1420 880 {}
N 1260 880 1280 880 {}
N 540 450 540 820 {}
N 470 420 470 1080 {}
N 1320 910 1320 930 {}
N 1320 990 1320 1010 {}
N 1320 1070 1320 1080 {}
N 1260 960 1280 960 {}
N 1260 960 1260 1040 {}
N 1260 1040 1280 1040 {}
N 1320 960 1420 960 {}
N 1320 1040 1420 1040 {}
N 1420 880 1420 960 {}
N 1420 960 1420 1040 {}
N 1420 1040 1420 1080 {}
T {Bandgap start-up} 40 -160 0 0 0.6 0.6 {}
T {MEN, MEP
enable inverter} 240 310 0 0 0.25 0.25 {}
T {MPE: turns the pull-up
off while en is low} 700 70 0 0 0.25 0.25 {}
T {MPU1-MPU4: weak pull-up
4 x 0.42/8 in series, 0.2 to 0.5 uA
(L of 20 um fails the kit ss model)} 700 420 0 0 0.25 0.25 {}
T {MV: 1/0.5, ends the kick
once refok reports
a running core} 740 950 0 0 0.25 0.25 {}
T {MDOFF: holds det
low while en is low} 1060 950 0 0 0.25 0.25 {}
T {MOFF: holds vg at
vdd while en is low} 1460 70 0 0 0.25 0.25 {}
T {MK1-MK3: kick
3 x 0.42/8 in series
pulls vg down
while det is high} 1480 880 0 0 0.25 0.25 {}
C {devices/iopin.sym} 40 0 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 1080 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 40 170 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 40 900 0 0 {name=p4 lab=refok}
C {devices/iopin.sym} 1760 450 0 0 {name=p5 lab=vg}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=MEN W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MEP W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=MOFF W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 520 100 0 0 {name=MPE W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 520 180 0 0 {name=MPU1 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 520 260 0 0 {name=MPU2 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 520 340 0 0 {name=MPU3 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 520 420 0 0 {name=MPU4 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 900 0 0 {name=MV W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1020 900 0 0 {name=MDOFF W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 880 0 0 {name=MK1 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 960 0 0 {name=MK2 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1040 0 0 {name=MK3 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 300 170 0 0 {name=lw1 lab=enb}
C {devices/lab_wire.sym} 620 820 0 0 {name=lw2 lab=det}
