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
N 640 0 1960 0 {}
N 1960 0 2060 0 {}
N 2060 0 2560 0 {}
N 2560 0 2660 0 {}
N 2660 0 3060 0 {}
N 3060 0 3160 0 {}
N 40 1000 220 1000 {}
N 220 1000 470 1000 {}
N 470 1000 720 1000 {}
N 720 1000 820 1000 {}
N 820 1000 1160 1000 {}
N 1160 1000 1260 1000 {}
N 1260 1000 1580 1000 {}
N 1580 1000 1680 1000 {}
N 1680 1000 1960 1000 {}
N 1960 1000 2060 1000 {}
N 2060 1000 2260 1000 {}
N 2260 1000 2360 1000 {}
N 2360 1000 2560 1000 {}
N 2560 1000 2660 1000 {}
N 2660 1000 2760 1000 {}
N 2760 1000 2860 1000 {}
N 2860 1000 3060 1000 {}
N 3060 1000 3160 1000 {}
N 220 0 220 70 {}
N 220 100 320 100 {}
N 320 0 320 100 {}
N 220 130 220 250 {}
N 220 250 220 290 {}
N 220 350 220 370 {}
N 220 370 220 1000 {}
N 220 320 260 320 {}
N 260 320 260 370 {}
N 260 370 220 370 {}
N 160 40 160 100 {}
N 160 100 180 100 {}
N 160 100 160 250 {}
N 160 250 160 320 {}
N 160 320 180 320 {}
N 40 250 160 250 {}
N 160 40 1900 40 {}
N 1900 40 1900 100 {}
N 1900 100 1920 100 {}
N 220 250 340 250 {}
N 340 250 420 250 {}
N 420 100 420 250 {}
N 420 250 420 720 {}
N 420 720 1520 720 {}
N 1520 720 1520 820 {}
N 1520 820 1540 820 {}
N 540 0 540 70 {}
N 420 100 500 100 {}
N 540 100 640 100 {}
N 640 0 640 100 {}
N 540 130 540 150 {}
N 540 210 540 230 {}
N 470 260 500 260 {}
N 540 260 640 260 {}
N 540 290 540 310 {}
N 470 340 500 340 {}
N 540 340 640 340 {}
N 540 370 540 390 {}
N 470 420 500 420 {}
N 540 420 640 420 {}
N 540 450 540 470 {}
N 470 500 500 500 {}
N 540 500 640 500 {}
N 640 100 640 180 {}
N 640 180 640 260 {}
N 640 260 640 340 {}
N 640 340 640 420 {}
N 640 420 640 500 {}
N 470 260 470 340 {}
N 470 340 470 420 {}
N 470 420 470 500 {}
N 540 700 620 700 {}
N 620 700 720 700 {}
N 720 700 1160 700 {}
N 1160 700 1580 700 {}
N 1580 700 1900 700 {}
N 720 700 720 790 {}
N 720 850 720 1000 {}
N 40 820 680 820 {}
N 720 820 820 820 {}
N 820 820 820 1000 {}
N 1580 700 1580 790 {}
N 1580 850 1580 1000 {}
N 1580 820 1680 820 {}
N 1680 820 1680 1000 {}
N 1960 0 1960 70 {}
N 1960 100 2060 100 {}
N 2060 0 2060 100 {}
N 1960 130 1960 530 {}
N 540 530 540 700 {}
N 470 500 470 1000 {}
N 540 180 640 180 {}
N 450 180 500 180 {}
N 40 760 450 760 {}
N 450 180 450 760 {}
N 450 760 1100 760 {}
N 1100 760 1100 820 {}
N 1100 820 1120 820 {}
N 1160 700 1160 790 {}
N 1160 850 1160 1000 {}
N 1160 820 1260 820 {}
N 1260 820 1260 1000 {}
N 1960 530 2260 530 {}
N 2260 530 2400 530 {}
N 2400 530 2480 530 {}
N 1960 530 1960 720 {}
N 1900 700 1900 750 {}
N 1900 750 1900 820 {}
N 1900 820 1900 890 {}
N 1900 890 1900 960 {}
N 1900 750 1920 750 {}
N 1900 820 1920 820 {}
N 1900 890 1920 890 {}
N 1900 960 1920 960 {}
N 1960 780 1960 790 {}
N 1960 850 1960 860 {}
N 1960 920 1960 930 {}
N 1960 990 1960 1000 {}
N 1960 750 2060 750 {}
N 1960 820 2060 820 {}
N 1960 890 2060 890 {}
N 1960 960 2060 960 {}
N 2060 750 2060 820 {}
N 2060 820 2060 890 {}
N 2060 890 2060 960 {}
N 2060 960 2060 1000 {}
N 2260 530 2260 770 {}
N 2200 800 2220 800 {}
N 2200 800 2200 880 {}
N 2200 880 2220 880 {}
N 2120 960 2220 960 {}
N 2260 830 2260 850 {}
N 2260 910 2260 930 {}
N 2260 990 2260 1000 {}
N 2260 800 2360 800 {}
N 2260 880 2360 880 {}
N 2260 960 2360 960 {}
N 2360 800 2360 880 {}
N 2360 880 2360 960 {}
N 2360 960 2360 1000 {}
N 2480 530 2480 100 {}
N 2480 100 2520 100 {}
N 2560 0 2560 70 {}
N 2560 100 2660 100 {}
N 2660 0 2660 100 {}
N 2560 130 2560 620 {}
N 2560 620 2560 790 {}
N 2480 820 2520 820 {}
N 2560 850 2560 1000 {}
N 2560 820 2660 820 {}
N 2660 820 2660 1000 {}
N 2560 620 2760 620 {}
N 2760 620 3000 620 {}
N 2760 620 2760 790 {}
N 2680 820 2720 820 {}
N 2760 850 2760 1000 {}
N 2760 820 2860 820 {}
N 2860 820 2860 1000 {}
N 3000 560 3000 620 {}
N 3000 620 3000 680 {}
N 3000 560 3020 560 {}
N 3000 680 3020 680 {}
N 3060 0 3060 530 {}
N 3060 560 3160 560 {}
N 3160 0 3160 560 {}
N 3060 590 3060 620 {}
N 3060 620 3060 650 {}
N 3060 620 3200 620 {}
N 3060 710 3060 1000 {}
N 3060 680 3160 680 {}
N 3160 680 3160 1000 {}
T {Bandgap start-up} 40 -160 0 0 0.6 0.6 {}
T {MEN, MEP
enable inverter} 240 390 0 0 0.25 0.25 {}
T {MPE: turns the pull-up
off while en is low} 700 70 0 0 0.25 0.25 {}
T {MPU1-MPU4 0.42/8 LVT: weak pull-up,
four in series (L of 20 um fails
the kit ss model). LVT so that the
kick fires at the low supply where
the core can sit in its low-current
state at ff, 125 C} 700 500 0 0 0.25 0.25 {}
T {MV 1/1 LVT: ends the kick
when va nears VBE. Small, so
that va of 0.1 to 0.34 V in the
low-current state at ff, 125 C
does not hold det low, and the
weak kick runs on at 125 C} 840 870 0 0 0.25 0.25 {}
T {MPR 0.42/0.5: opens once refok is
high, so the pull-up then draws no
current. Minimum size, in series
with a far weaker chain} 700 170 0 0 0.25 0.25 {}
T {MR 1/0.5: ends the kick
once refok reports
a running core} 1280 870 0 0 0.25 0.25 {}
T {MDOFF: holds det
low while en is low} 1700 870 0 0 0.25 0.25 {}
T {MOFF: holds vg at
vdd while en is low} 2100 70 0 0 0.25 0.25 {}
T {MKW1-MKW4: weak kick,
4 x 0.42/16 in series, slow
enough that va and the
amplifier keep up with vg
near its running value} 1700 1040 0 0 0.25 0.25 {}
T {MKF1-MKF3: fast kick,
3 x 0.42/8, carries vg down
until the mirrors start to
conduct, then fk opens MKF3} 2080 1040 0 0 0.25 0.25 {}
T {MON 10/1 LVT, nf 2: gate on vg
as the mirrors, no degeneration,
so it conducts as they begin to.
In triode at no current once
det is low} 2600 160 0 0 0.25 0.25 {}
T {MOL 0.42/8: MON's load
while det is high. The fast
kick stops once MON
outpulls it} 2500 1040 0 0 0.25 0.25 {}
T {MOOFF: holds on
low while en is low} 2720 1040 0 0 0.25 0.25 {}
T {MFP, MFN: on to fk} 2960 760 0 0 0.25 0.25 {}
C {devices/iopin.sym} 40 0 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 1000 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 40 250 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 40 760 0 0 {name=p4 lab=refok}
C {devices/ipin.sym} 40 820 0 0 {name=p5 lab=va}
C {devices/iopin.sym} 2400 530 0 0 {name=p6 lab=vg}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=MEN W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MEP W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1940 100 0 0 {name=MOFF W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 520 100 0 0 {name=MPE W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 520 180 0 0 {name=MPR W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 260 0 0 {name=MPU1 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 340 0 0 {name=MPU2 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 420 0 0 {name=MPU3 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 500 0 0 {name=MPU4 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 820 0 0 {name=MV W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1140 820 0 0 {name=MR W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1560 820 0 0 {name=MDOFF W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 300 250 0 0 {name=lw1 lab=enb}
C {devices/lab_wire.sym} 620 700 0 0 {name=lw2 lab=det}
C {sky130_fd_pr/nfet_01v8.sym} 1940 750 0 0 {name=MKW1 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1940 820 0 0 {name=MKW2 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1940 890 0 0 {name=MKW3 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1940 960 0 0 {name=MKW4 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2240 800 0 0 {name=MKF1 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2240 880 0 0 {name=MKF2 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2240 960 0 0 {name=MKF3 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2540 100 0 0 {name=MON W=10 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2540 820 0 0 {name=MOL W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2740 820 0 0 {name=MOOFF W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3040 560 0 0 {name=MFP W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3040 680 0 0 {name=MFN W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 2200 800 0 0 {name=lw3 lab=det}
C {devices/lab_wire.sym} 2120 960 0 0 {name=lw4 lab=fk}
C {devices/lab_wire.sym} 2480 820 0 0 {name=lw5 lab=det}
C {devices/lab_wire.sym} 2680 820 0 0 {name=lw6 lab=enb}
C {devices/lab_wire.sym} 2760 620 0 0 {name=lw7 lab=on}
C {devices/lab_wire.sym} 3200 620 0 0 {name=lw8 lab=fk}
