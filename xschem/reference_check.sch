v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 40 220 180 220 {}
N 180 160 180 220 {}
N 180 220 180 280 {}
N 180 160 200 160 {}
N 180 280 200 280 {}
N 240 0 240 100 {}
N 240 100 240 130 {}
N 240 160 280 160 {}
N 280 160 280 100 {}
N 280 100 240 100 {}
N 240 190 240 220 {}
N 240 220 240 250 {}
N 240 220 340 220 {}
N 240 310 240 340 {}
N 240 340 240 760 {}
N 240 280 280 280 {}
N 280 280 280 340 {}
N 280 340 240 340 {}
N 540 0 540 100 {}
N 540 100 540 130 {}
N 540 160 500 160 {}
N 500 160 500 100 {}
N 500 100 540 100 {}
N 800 0 800 100 {}
N 800 100 800 130 {}
N 800 160 840 160 {}
N 840 160 840 100 {}
N 840 100 800 100 {}
N 580 160 620 160 {}
N 620 160 760 160 {}
N 620 160 620 240 {}
N 620 240 540 240 {}
N 540 190 540 240 {}
N 540 240 540 350 {}
N 800 190 800 270 {}
N 800 270 800 350 {}
N 420 380 500 380 {}
N 920 380 840 380 {}
N 420 560 560 560 {}
N 540 410 540 450 {}
N 540 450 600 450 {}
N 600 450 800 450 {}
N 800 450 800 410 {}
N 600 450 600 530 {}
N 540 380 700 380 {}
N 700 380 800 380 {}
N 700 380 700 560 {}
N 700 560 700 760 {}
N 600 560 700 560 {}
N 600 590 600 760 {}
N 800 270 1120 270 {}
N 1120 270 1380 270 {}
N 1380 270 1700 270 {}
N 1700 270 1940 270 {}
N 1120 270 1120 370 {}
N 1080 400 1060 400 {}
N 1060 400 1060 760 {}
N 1120 430 1120 460 {}
N 1120 460 1120 760 {}
N 1120 400 1160 400 {}
N 1160 400 1160 460 {}
N 1160 460 1120 460 {}
N 1700 270 1700 370 {}
N 1660 400 1600 400 {}
N 1700 430 1700 460 {}
N 1700 460 1700 760 {}
N 1700 400 1740 400 {}
N 1740 400 1740 460 {}
N 1740 460 1700 460 {}
N 1940 160 1940 270 {}
N 1940 270 1940 400 {}
N 1940 160 1960 160 {}
N 1940 400 1960 400 {}
N 2000 0 2000 100 {}
N 2000 100 2000 130 {}
N 2000 160 2040 160 {}
N 2040 160 2040 100 {}
N 2040 100 2000 100 {}
N 2000 190 2000 270 {}
N 2000 270 2000 370 {}
N 2000 270 2180 270 {}
N 2000 430 2000 460 {}
N 2000 460 2000 760 {}
N 2000 400 2040 400 {}
N 2040 400 2040 460 {}
N 2040 460 2000 460 {}
N 2180 160 2180 270 {}
N 2180 270 2180 400 {}
N 2180 160 2200 160 {}
N 2180 400 2200 400 {}
N 2240 0 2240 100 {}
N 2240 100 2240 130 {}
N 2240 160 2280 160 {}
N 2280 160 2280 100 {}
N 2280 100 2240 100 {}
N 2240 190 2240 270 {}
N 2240 270 2240 370 {}
N 2240 270 2380 270 {}
N 2240 430 2240 460 {}
N 2240 460 2240 760 {}
N 2240 400 2280 400 {}
N 2280 400 2280 460 {}
N 2280 460 2240 460 {}
N 40 0 240 0 {}
N 240 0 540 0 {}
N 540 0 800 0 {}
N 800 0 2000 0 {}
N 2000 0 2240 0 {}
N 40 760 240 760 {}
N 240 760 600 760 {}
N 600 760 700 760 {}
N 700 760 1060 760 {}
N 1060 760 1120 760 {}
N 1120 760 1380 760 {}
N 1380 760 1700 760 {}
N 1700 760 2000 760 {}
N 2000 760 2240 760 {}
N 1380 270 1380 370 {}
N 1380 430 1380 760 {}
T {Reference check} 40 -160 0 0 0.6 0.6 {}
T {MEP, MEN
enable inverter} 50 360 0 0 0.25 0.25 {}
T {MLD, MLO 2/4 LVT: mirror load
1:1, area for matching, LVT
for headroom at ss, -40 C} 900 40 0 0 0.25 0.25 {}
T {MB 2/2, MQ 8/2 LVT: pair in
weak inversion at 1:4, wide
device on vq, balances at
n VT ln 4, about 60% of
the running drop} 720 490 0 0 0.25 0.25 {}
T {MT 1/5 LVT: size of the
amplifier's bias diode
MNB, so about 0.1 uA} 400 630 0 0 0.25 0.25 {}
T {MLK 8/0.15 LVT, gate on vss:
leaker, outpulls the load's
off current at ff, 125 C, so
sense reads low without
a tail} 1140 490 0 0 0.25 0.25 {}
T {MOFF: holds sense
low while en is low} 1720 490 0 0 0.25 0.25 {}
T {MI1P, MI1N, L 2: the
long first stage
limits the crossover
current
MI2P, MI2N: to refok} 2050 490 0 0 0.25 0.25 {}
T {CS 8/8 MIM: slows sense so that
the core's disturbance on a 1 us
supply step does not drop refok,
and keeps a fast supply ramp from
lifting sense through the gate
capacitance of its loads} 1400 490 0 0 0.25 0.25 {}
C {devices/iopin.sym} 40 0 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 760 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 40 220 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 420 380 0 0 {name=p4 lab=vb}
C {devices/ipin.sym} 920 380 0 1 {name=p5 lab=vq}
C {devices/ipin.sym} 420 560 0 0 {name=p6 lab=ibn}
C {devices/opin.sym} 2380 270 0 0 {name=p7 lab=refok}
C {sky130_fd_pr/pfet_01v8.sym} 220 160 0 0 {name=MEP W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 280 0 0 {name=MEN W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 160 0 1 {name=MLD W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 160 0 0 {name=MLO W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 380 0 0 {name=MB W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 380 0 1 {name=MQ W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 560 0 0 {name=MT W=1 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 400 0 0 {name=MLK W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 400 0 0 {name=MOFF W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 160 0 0 {name=MI1P W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1980 400 0 0 {name=MI1N W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2220 160 0 0 {name=MI2P W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2220 400 0 0 {name=MI2N W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 400 0 0 {name=CS model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 220 0 1 {name=l1 lab=enb}
C {devices/lab_wire.sym} 540 300 0 0 {name=lw1 lab=mir}
C {devices/lab_wire.sym} 580 450 0 0 {name=lw2 lab=tail}
C {devices/lab_wire.sym} 1000 270 0 0 {name=lw3 lab=sense}
C {devices/lab_pin.sym} 1600 400 0 0 {name=l2 lab=enb}
C {devices/lab_wire.sym} 2100 270 0 0 {name=lw4 lab=senseb}
