v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 40 0 200 0 {}
N 200 0 340 0 {}
N 340 0 960 0 {}
N 960 0 1100 0 {}
N 1100 0 1260 0 {}
N 1260 0 1400 0 {}
N 40 680 120 680 {}
N 120 680 200 680 {}
N 200 680 520 680 {}
N 520 680 660 680 {}
N 660 680 960 680 {}
N 960 680 1100 680 {}
N 1100 680 1260 680 {}
N 1260 680 1400 680 {}
N 200 0 200 70 {}
N 200 100 340 100 {}
N 340 100 340 0 {}
N 160 100 140 100 {}
N 140 100 140 150 {}
N 140 150 200 150 {}
N 200 130 200 150 {}
N 200 150 200 190 {}
N 200 190 200 240 {}
N 200 190 880 190 {}
N 200 300 200 370 {}
N 200 370 200 430 {}
N 200 490 200 680 {}
N 180 270 120 270 {}
N 120 270 120 460 {}
N 180 460 120 460 {}
N 120 460 120 680 {}
N 200 370 660 370 {}
N 660 370 660 430 {}
N 660 460 520 460 {}
N 520 460 520 680 {}
N 660 490 660 680 {}
N 700 460 960 460 {}
N 880 100 920 100 {}
N 880 100 880 190 {}
N 880 190 880 580 {}
N 880 580 920 580 {}
N 960 0 960 70 {}
N 960 100 1100 100 {}
N 1100 100 1100 0 {}
N 960 130 960 340 {}
N 960 340 960 460 {}
N 960 460 960 550 {}
N 960 580 1100 580 {}
N 1100 580 1100 680 {}
N 960 610 960 680 {}
N 960 340 1180 340 {}
N 1180 100 1220 100 {}
N 1180 100 1180 340 {}
N 1180 340 1180 580 {}
N 1180 580 1220 580 {}
N 1260 0 1260 70 {}
N 1260 100 1400 100 {}
N 1400 100 1400 0 {}
N 1260 130 1260 340 {}
N 1260 340 1260 550 {}
N 1260 340 1460 340 {}
N 1260 580 1400 580 {}
N 1400 580 1400 680 {}
N 1260 610 1260 680 {}
T {Supply detector, PMOS diode against resistor} 40 -140 0 0 0.4 0.4 {}
T {MP1 0.75/4 LVT:
diode, sets the trip} 380 40 0 0 0.25 0.25 {}
T {RMAIN L 1049.8:
load, sets the current
and the trip} 380 230 0 0 0.25 0.25 {}
T {RHYST L 349.8:
shorted below the trip,
hysteresis} 220 520 0 0 0.25 0.25 {}
T {MNH 0.42/1 LVT:
switch, no precision
needed} 680 500 0 0 0.25 0.25 {}
T {MP3 0.42/8 LVT:
0.28 of MP1, sets the
current threshold} 980 160 0 0 0.25 0.25 {}
T {MN3 0.42/4:
trips near its
threshold voltage} 980 400 0 0 0.25 0.25 {}
T {MP5 0.42/0.5:
L 0.5, low leakage hot} 1280 160 0 0 0.25 0.25 {}
T {MN5 0.42/0.5 LVT:
ok low from 0.5 V} 1280 400 0 0 0.25 0.25 {}
C {devices/iopin.sym} 40 0 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 680 0 1 {name=p2 lab=vss}
C {devices/opin.sym} 1460 340 0 0 {name=p3 lab=ok}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 100 0 0 {name=MP1 W=0.75 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 270 0 0 {name=RMAIN L=1049.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 460 0 0 {name=RHYST L=349.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 460 0 1 {name=MNH W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 100 0 0 {name=MP3 W=0.42 L=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 940 580 0 0 {name=MN3 W=0.42 L=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1240 100 0 0 {name=MP5 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 580 0 0 {name=MN5 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_wire.sym} 620 190 0 0 {name=lw1 lab=sense}
C {devices/lab_wire.sym} 460 370 0 0 {name=lw2 lab=foot}
C {devices/lab_wire.sym} 1080 340 0 0 {name=lw3 lab=low}
