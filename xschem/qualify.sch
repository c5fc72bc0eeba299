v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 40 0 260 0 {}
N 260 0 360 0 {}
N 360 0 460 0 {}
N 460 0 560 0 {}
N 560 0 740 0 {}
N 740 0 840 0 {}
N 840 0 940 0 {}
N 940 0 1040 0 {}
N 1040 0 1140 0 {}
N 1140 0 1240 0 {}
N 1240 0 1340 0 {}
N 1340 0 1440 0 {}
N 1440 0 1620 0 {}
N 1620 0 1720 0 {}
N 1720 0 1980 0 {}
N 1980 0 2080 0 {}
N 2080 0 2180 0 {}
N 2180 0 2280 0 {}
N 2280 0 2380 0 {}
N 2380 0 2480 0 {}
N 2480 0 2660 0 {}
N 2660 0 2760 0 {}
N 2760 0 2860 0 {}
N 2860 0 2960 0 {}
N 2960 0 3220 0 {}
N 3220 0 3320 0 {}
N 3320 0 3420 0 {}
N 3420 0 3520 0 {}
N 3520 0 3620 0 {}
N 3620 0 3720 0 {}
N 3720 0 3900 0 {}
N 3900 0 4000 0 {}
N 4000 0 4100 0 {}
N 4100 0 4200 0 {}
N 4200 0 4300 0 {}
N 4300 0 4400 0 {}
N 4400 0 4580 0 {}
N 4580 0 4680 0 {}
N 4680 0 4780 0 {}
N 4780 0 4880 0 {}
N 4880 0 5000 0 {}
N 5000 0 5300 0 {}
N 5300 0 5400 0 {}
N 40 1130 460 1130 {}
N 460 1130 560 1130 {}
N 560 1130 1340 1130 {}
N 1340 1130 1440 1130 {}
N 1440 1130 1620 1130 {}
N 1620 1130 1720 1130 {}
N 1720 1130 2380 1130 {}
N 2380 1130 2480 1130 {}
N 2480 1130 2860 1130 {}
N 2860 1130 2960 1130 {}
N 2960 1130 3620 1130 {}
N 3620 1130 3720 1130 {}
N 3720 1130 4300 1130 {}
N 4300 1130 4400 1130 {}
N 4400 1130 4780 1130 {}
N 4780 1130 4880 1130 {}
N 4880 1130 5100 1130 {}
N 5100 1130 5300 1130 {}
N 5300 1130 5400 1130 {}
N 40 280 420 280 {}
N 420 280 1300 280 {}
N 1300 280 3580 280 {}
N 40 310 220 310 {}
N 220 310 1100 310 {}
N 1100 310 4260 310 {}
N 40 340 900 340 {}
N 900 340 2820 340 {}
N 40 370 2140 370 {}
N 2140 370 3380 370 {}
N 40 400 1940 400 {}
N 460 520 5640 520 {}
N 1340 550 1580 550 {}
N 1580 550 5640 550 {}
N 1620 460 2340 460 {}
N 2380 490 4740 490 {}
N 2860 400 3180 400 {}
N 3620 460 4060 460 {}
N 4300 280 4540 280 {}
N 4540 280 5000 280 {}
N 5000 280 5260 280 {}
N 5260 280 5640 280 {}
N 3860 340 4780 340 {}
N 5300 310 5640 310 {}
N 260 130 260 0 {}
N 460 130 460 0 {}
N 260 160 360 160 {}
N 360 160 360 0 {}
N 460 160 560 160 {}
N 560 160 560 0 {}
N 260 190 260 230 {}
N 260 230 460 230 {}
N 460 190 460 230 {}
N 460 230 460 520 {}
N 460 520 460 640 {}
N 220 160 220 310 {}
N 220 310 220 770 {}
N 220 770 420 770 {}
N 420 160 420 280 {}
N 420 280 420 670 {}
N 460 700 460 740 {}
N 460 800 460 1130 {}
N 460 670 560 670 {}
N 460 770 560 770 {}
N 560 670 560 770 {}
N 560 770 560 1130 {}
N 940 130 940 0 {}
N 1140 130 1140 0 {}
N 1340 130 1340 0 {}
N 940 160 1040 160 {}
N 1040 160 1040 0 {}
N 1140 160 1240 160 {}
N 1240 160 1240 0 {}
N 1340 160 1440 160 {}
N 1440 160 1440 0 {}
N 940 190 940 230 {}
N 1140 190 1140 230 {}
N 940 230 1140 230 {}
N 1140 230 1340 230 {}
N 1340 190 1340 230 {}
N 1340 230 1340 550 {}
N 1340 550 1340 640 {}
N 900 160 900 340 {}
N 900 340 900 870 {}
N 900 870 1300 870 {}
N 1100 160 1100 310 {}
N 1100 310 1100 770 {}
N 1100 770 1300 770 {}
N 1300 160 1300 280 {}
N 1300 280 1300 670 {}
N 1340 700 1340 740 {}
N 1340 800 1340 840 {}
N 1340 900 1340 940 {}
N 1340 1000 1340 1130 {}
N 1340 670 1440 670 {}
N 1340 770 1440 770 {}
N 1340 870 1440 870 {}
N 1440 670 1440 770 {}
N 1440 770 1440 870 {}
N 1440 870 1440 970 {}
N 1440 970 1440 1130 {}
N 1620 130 1620 0 {}
N 1620 160 1720 160 {}
N 1720 160 1720 0 {}
N 1580 160 1580 550 {}
N 1580 550 1580 670 {}
N 1620 190 1620 460 {}
N 1620 460 1620 640 {}
N 1620 700 1620 1130 {}
N 1620 670 1720 670 {}
N 1720 670 1720 1130 {}
N 1980 130 1980 0 {}
N 2180 130 2180 0 {}
N 2380 130 2380 0 {}
N 1980 160 2080 160 {}
N 2080 160 2080 0 {}
N 2180 160 2280 160 {}
N 2280 160 2280 0 {}
N 2380 160 2480 160 {}
N 2480 160 2480 0 {}
N 1980 190 1980 230 {}
N 2180 190 2180 230 {}
N 1980 230 2180 230 {}
N 2180 230 2380 230 {}
N 2380 190 2380 230 {}
N 2380 230 2380 490 {}
N 2380 490 2380 640 {}
N 1940 160 1940 400 {}
N 1940 400 1940 870 {}
N 1940 870 2340 870 {}
N 2140 160 2140 370 {}
N 2140 370 2140 770 {}
N 2140 770 2340 770 {}
N 2340 160 2340 460 {}
N 2340 460 2340 670 {}
N 2380 700 2380 740 {}
N 2380 800 2380 840 {}
N 2380 900 2380 1130 {}
N 2380 670 2480 670 {}
N 2380 770 2480 770 {}
N 2380 870 2480 870 {}
N 2480 670 2480 770 {}
N 2480 770 2480 870 {}
N 2480 870 2480 1130 {}
N 2860 130 2860 0 {}
N 2860 160 2960 160 {}
N 2960 160 2960 0 {}
N 2820 160 2820 340 {}
N 2820 340 2820 670 {}
N 2860 190 2860 230 {}
N 2860 230 2860 400 {}
N 2860 400 2860 640 {}
N 2860 700 2860 740 {}
N 2860 800 2860 1130 {}
N 2860 670 2960 670 {}
N 2960 670 2960 770 {}
N 2960 770 2960 1130 {}
N 3220 130 3220 0 {}
N 3420 130 3420 0 {}
N 3620 130 3620 0 {}
N 3220 160 3320 160 {}
N 3320 160 3320 0 {}
N 3420 160 3520 160 {}
N 3520 160 3520 0 {}
N 3620 160 3720 160 {}
N 3720 160 3720 0 {}
N 3220 190 3220 230 {}
N 3420 190 3420 230 {}
N 3220 230 3420 230 {}
N 3420 230 3620 230 {}
N 3620 190 3620 230 {}
N 3620 230 3620 460 {}
N 3620 460 3620 640 {}
N 3180 160 3180 400 {}
N 3180 400 3180 870 {}
N 3180 870 3580 870 {}
N 3380 160 3380 370 {}
N 3380 370 3380 770 {}
N 3380 770 3580 770 {}
N 3580 160 3580 280 {}
N 3580 280 3580 670 {}
N 3620 700 3620 740 {}
N 3620 800 3620 840 {}
N 3620 900 3620 1130 {}
N 3620 670 3720 670 {}
N 3620 770 3720 770 {}
N 3620 870 3720 870 {}
N 3720 670 3720 770 {}
N 3720 770 3720 870 {}
N 3720 870 3720 1130 {}
N 3900 130 3900 0 {}
N 4100 130 4100 0 {}
N 4300 130 4300 0 {}
N 3900 160 4000 160 {}
N 4000 160 4000 0 {}
N 4100 160 4200 160 {}
N 4200 160 4200 0 {}
N 4300 160 4400 160 {}
N 4400 160 4400 0 {}
N 3900 190 3900 230 {}
N 4100 190 4100 230 {}
N 3900 230 4100 230 {}
N 4100 230 4300 230 {}
N 4300 190 4300 230 {}
N 4300 230 4300 280 {}
N 4300 280 4300 640 {}
N 3860 160 3860 340 {}
N 3860 340 3860 870 {}
N 3860 870 4260 870 {}
N 4060 160 4060 460 {}
N 4060 460 4060 770 {}
N 4060 770 4260 770 {}
N 4260 160 4260 310 {}
N 4260 310 4260 670 {}
N 4300 700 4300 740 {}
N 4300 800 4300 840 {}
N 4300 900 4300 1130 {}
N 4300 670 4400 670 {}
N 4300 770 4400 770 {}
N 4300 870 4400 870 {}
N 4400 670 4400 770 {}
N 4400 770 4400 870 {}
N 4400 870 4400 1130 {}
N 4580 130 4580 0 {}
N 4780 130 4780 0 {}
N 4580 160 4680 160 {}
N 4680 160 4680 0 {}
N 4780 160 4880 160 {}
N 4880 160 4880 0 {}
N 4580 190 4580 230 {}
N 4580 230 4780 230 {}
N 4780 190 4780 230 {}
N 4780 230 4780 340 {}
N 4780 340 4780 400 {}
N 4780 400 4780 640 {}
N 4540 160 4540 280 {}
N 4540 280 4540 770 {}
N 4540 770 4740 770 {}
N 4740 160 4740 490 {}
N 4740 490 4740 670 {}
N 4780 700 4780 740 {}
N 4780 800 4780 1130 {}
N 4780 670 4880 670 {}
N 4780 770 4880 770 {}
N 4880 670 4880 770 {}
N 4880 770 4880 1130 {}
N 5000 0 5000 130 {}
N 5000 190 5000 280 {}
N 4780 400 5100 400 {}
N 5100 400 5100 640 {}
N 5100 700 5100 1130 {}
N 5300 130 5300 0 {}
N 5300 160 5400 160 {}
N 5400 160 5400 0 {}
N 5260 160 5260 280 {}
N 5260 280 5260 670 {}
N 5300 190 5300 310 {}
N 5300 310 5300 640 {}
N 5300 700 5300 1130 {}
N 5300 670 5400 670 {}
N 5400 670 5400 1130 {}
N 40 430 700 430 {}
N 700 430 2620 430 {}
N 740 130 740 0 {}
N 740 160 840 160 {}
N 840 160 840 0 {}
N 740 190 740 230 {}
N 740 230 940 230 {}
N 700 160 700 430 {}
N 700 430 700 970 {}
N 700 970 1300 970 {}
N 1340 970 1440 970 {}
N 2660 130 2660 0 {}
N 2660 160 2760 160 {}
N 2760 160 2760 0 {}
N 2660 190 2660 230 {}
N 2660 230 2860 230 {}
N 2620 160 2620 430 {}
N 2620 430 2620 770 {}
N 2620 770 2820 770 {}
N 2860 770 2960 770 {}
T {Qualification logic and reset latch} 40 -200 0 0 0.4 0.4 {}
T {sclr = NAND(en, ok), rclr = NAND(en, ok, above, refok) and below = NAND(above, refok).
While refok is low the release timer is held clear and the supply counts as below} 40 -110 0 0 0.25 0.25 {}
T {hold = NAND(ok, trip, released) and released = NAND(setb, hold) form the latch;
ok low or trip low sets hold directly, so reset dominates} 3860 -110 0 0 0.25 0.25 {}
T {MAP1, MAP2 0.42/1 LVT:
works near 1.0 V,
L 1 for leakage
MAN1, MAN2 0.42/0.5:
L 0.5 for low leakage} 230 820 0 0 0.25 0.25 {}
T {MBP1-MBP4 0.42/1 LVT: works near 1.0 V,
L 1 for leakage
MBN1-MBN4 1/0.5: four in series} 720 1010 0 0 0.25 0.25 {}
T {MCP1 0.42/1 LVT:
works near 1.0 V,
L 1 for leakage} 1740 40 0 0 0.25 0.25 {}
T {MCN1 0.42/0.5:
min W, L 0.5
for low leakage} 1740 730 0 0 0.25 0.25 {}
T {MDP1-MDP3 0.42/1 LVT: works near 1.0 V,
L 1 for leakage
MDN1-MDN3 1/0.5: three in series} 1950 1010 0 0 0.25 0.25 {}
T {MEP1, MEP2 0.42/1 LVT:
works near 1.0 V,
L 1 for leakage} 2980 40 0 0 0.25 0.25 {}
T {MEN1, MEN2 1/0.5:
two in series} 2980 730 0 0 0.25 0.25 {}
T {MFP1-MFP3 0.42/1 LVT: works near 1.0 V,
L 1 for leakage
MFN1-MFN3 1/0.5: three in series} 3190 1010 0 0 0.25 0.25 {}
T {MGP1-MGP3 1/2 LVT: works near 1.0 V,
L 2 for leakage
MGN1-MGN3 3/0.5: W 3 beats
the output stage keeper} 3870 1010 0 0 0.25 0.25 {}
T {MHP1, MHP2 0.42/1 LVT:
works near 1.0 V,
L 1 for leakage
MHN1, MHN2 1/0.5:
two in series} 4550 820 0 0 0.25 0.25 {}
T {MIP1 0.42/1 LVT:
works near 1.0 V,
L 1 for leakage} 5420 40 0 0 0.25 0.25 {}
T {MIN1 0.42/0.5:
min W, L 0.5
for low leakage} 5420 730 0 0 0.25 0.25 {}
T {CH, CR 22/22 MIM,
about 1 pF each:
hold follows a
supply ramp,
released starts low,
and the latch holds
its state through a
glitch shorter than
about 0.1 us} 4920 800 0 0 0.25 0.25 {}
C {devices/iopin.sym} 40 0 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 1130 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 40 280 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 40 310 0 0 {name=p4 lab=ok}
C {devices/ipin.sym} 40 370 0 0 {name=p5 lab=sdone}
C {devices/ipin.sym} 40 400 0 0 {name=p6 lab=rdone}
C {devices/ipin.sym} 40 340 0 0 {name=p7 lab=above}
C {devices/ipin.sym} 40 430 0 0 {name=p8 lab=refok}
C {devices/opin.sym} 5640 520 0 0 {name=p9 lab=sclr}
C {devices/opin.sym} 5640 550 0 0 {name=p10 lab=rclr}
C {devices/opin.sym} 5640 310 0 0 {name=p11 lab=fall}
C {devices/opin.sym} 5640 280 0 0 {name=p12 lab=hold}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 160 0 0 {name=MAP1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 160 0 0 {name=MAP2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 670 0 0 {name=MAN1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 770 0 0 {name=MAN2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 160 0 0 {name=MBP1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 160 0 0 {name=MBP2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 160 0 0 {name=MBP3 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 160 0 0 {name=MBP4 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1320 670 0 0 {name=MBN1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1320 770 0 0 {name=MBN2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1320 870 0 0 {name=MBN3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1320 970 0 0 {name=MBN4 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 160 0 0 {name=MCP1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 670 0 0 {name=MCN1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2360 160 0 0 {name=MDP1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 160 0 0 {name=MDP2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 160 0 0 {name=MDP3 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2360 670 0 0 {name=MDN1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2360 770 0 0 {name=MDN2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2360 870 0 0 {name=MDN3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2840 160 0 0 {name=MEP1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2640 160 0 0 {name=MEP2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2840 670 0 0 {name=MEN1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2840 770 0 0 {name=MEN2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 160 0 0 {name=MFP1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 160 0 0 {name=MFP2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 160 0 0 {name=MFP3 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3600 670 0 0 {name=MFN1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3600 770 0 0 {name=MFN2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3600 870 0 0 {name=MFN3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4280 160 0 0 {name=MGP1 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4080 160 0 0 {name=MGP2 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3880 160 0 0 {name=MGP3 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4280 670 0 0 {name=MGN1 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4280 770 0 0 {name=MGN2 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4280 870 0 0 {name=MGN3 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4760 160 0 0 {name=MHP1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4560 160 0 0 {name=MHP2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4760 670 0 0 {name=MHN1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4760 770 0 0 {name=MHN2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5280 160 0 0 {name=MIP1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5280 670 0 0 {name=MIN1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5100 670 0 0 {name=CR model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 160 0 0 {name=CH model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 460 720 0 0 {name=lw1 lab=ma_1}
C {devices/lab_wire.sym} 1340 720 0 0 {name=lw2 lab=mb_1}
C {devices/lab_wire.sym} 1340 820 0 0 {name=lw3 lab=mb_2}
C {devices/lab_wire.sym} 1340 920 0 0 {name=lw18 lab=mb_3}
C {devices/lab_wire.sym} 1900 460 0 0 {name=lw4 lab=armed}
C {devices/lab_wire.sym} 2380 720 0 0 {name=lw5 lab=md_1}
C {devices/lab_wire.sym} 2380 820 0 0 {name=lw6 lab=md_2}
C {devices/lab_wire.sym} 2800 490 0 0 {name=lw7 lab=setb}
C {devices/lab_wire.sym} 3140 400 0 0 {name=lw8 lab=below}
C {devices/lab_wire.sym} 2860 720 0 0 {name=lw19 lab=me_1}
C {devices/lab_wire.sym} 3620 720 0 0 {name=lw9 lab=mf_1}
C {devices/lab_wire.sym} 3620 820 0 0 {name=lw10 lab=mf_2}
C {devices/lab_wire.sym} 3820 460 0 0 {name=lw11 lab=trip}
C {devices/lab_wire.sym} 4300 720 0 0 {name=lw12 lab=mg_1}
C {devices/lab_wire.sym} 4300 820 0 0 {name=lw13 lab=mg_2}
C {devices/lab_wire.sym} 4500 340 0 0 {name=lw14 lab=released}
C {devices/lab_wire.sym} 4780 720 0 0 {name=lw15 lab=mh_1}
C {devices/lab_wire.sym} 880 520 0 0 {name=lw16 lab=sclr}
C {devices/lab_wire.sym} 1540 550 0 0 {name=lw17 lab=rclr}
