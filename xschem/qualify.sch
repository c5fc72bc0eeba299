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
N 1240 0 1420 0 {}
N 1420 0 1520 0 {}
N 1520 0 1780 0 {}
N 1780 0 1880 0 {}
N 1880 0 1980 0 {}
N 1980 0 2080 0 {}
N 2080 0 2180 0 {}
N 2180 0 2280 0 {}
N 2280 0 2460 0 {}
N 2460 0 2560 0 {}
N 2560 0 2820 0 {}
N 2820 0 2920 0 {}
N 2920 0 3020 0 {}
N 3020 0 3120 0 {}
N 3120 0 3220 0 {}
N 3220 0 3320 0 {}
N 3320 0 3500 0 {}
N 3500 0 3600 0 {}
N 3600 0 3700 0 {}
N 3700 0 3800 0 {}
N 3800 0 3900 0 {}
N 3900 0 4000 0 {}
N 4000 0 4180 0 {}
N 4180 0 4280 0 {}
N 4280 0 4380 0 {}
N 4380 0 4480 0 {}
N 4480 0 4660 0 {}
N 4660 0 4760 0 {}
N 40 1000 460 1000 {}
N 460 1000 560 1000 {}
N 560 1000 1140 1000 {}
N 1140 1000 1240 1000 {}
N 1240 1000 1420 1000 {}
N 1420 1000 1520 1000 {}
N 1520 1000 2180 1000 {}
N 2180 1000 2280 1000 {}
N 2280 1000 2460 1000 {}
N 2460 1000 2560 1000 {}
N 2560 1000 3220 1000 {}
N 3220 1000 3320 1000 {}
N 3320 1000 3900 1000 {}
N 3900 1000 4000 1000 {}
N 4000 1000 4380 1000 {}
N 4380 1000 4480 1000 {}
N 4480 1000 4660 1000 {}
N 4660 1000 4760 1000 {}
N 40 280 420 280 {}
N 420 280 1100 280 {}
N 1100 280 3180 280 {}
N 40 310 220 310 {}
N 220 310 900 310 {}
N 900 310 3860 310 {}
N 40 340 700 340 {}
N 700 340 2420 340 {}
N 40 370 1940 370 {}
N 1940 370 2980 370 {}
N 40 400 1740 400 {}
N 460 490 5000 490 {}
N 1140 520 1380 520 {}
N 1380 520 5000 520 {}
N 1420 430 2140 430 {}
N 2180 460 4340 460 {}
N 2460 400 2780 400 {}
N 3220 430 3660 430 {}
N 3900 280 4140 280 {}
N 4140 280 4620 280 {}
N 4620 280 5000 280 {}
N 3460 340 4380 340 {}
N 4660 310 5000 310 {}
N 260 130 260 0 {}
N 460 130 460 0 {}
N 260 160 360 160 {}
N 360 160 360 0 {}
N 460 160 560 160 {}
N 560 160 560 0 {}
N 260 190 260 230 {}
N 260 230 460 230 {}
N 460 190 460 230 {}
N 460 230 460 490 {}
N 460 490 460 610 {}
N 220 160 220 310 {}
N 220 310 220 740 {}
N 220 740 420 740 {}
N 420 160 420 280 {}
N 420 280 420 640 {}
N 460 670 460 710 {}
N 460 770 460 1000 {}
N 460 640 560 640 {}
N 460 740 560 740 {}
N 560 640 560 740 {}
N 560 740 560 1000 {}
N 740 130 740 0 {}
N 940 130 940 0 {}
N 1140 130 1140 0 {}
N 740 160 840 160 {}
N 840 160 840 0 {}
N 940 160 1040 160 {}
N 1040 160 1040 0 {}
N 1140 160 1240 160 {}
N 1240 160 1240 0 {}
N 740 190 740 230 {}
N 940 190 940 230 {}
N 740 230 940 230 {}
N 940 230 1140 230 {}
N 1140 190 1140 230 {}
N 1140 230 1140 520 {}
N 1140 520 1140 610 {}
N 700 160 700 340 {}
N 700 340 700 840 {}
N 700 840 1100 840 {}
N 900 160 900 310 {}
N 900 310 900 740 {}
N 900 740 1100 740 {}
N 1100 160 1100 280 {}
N 1100 280 1100 640 {}
N 1140 670 1140 710 {}
N 1140 770 1140 810 {}
N 1140 870 1140 1000 {}
N 1140 640 1240 640 {}
N 1140 740 1240 740 {}
N 1140 840 1240 840 {}
N 1240 640 1240 740 {}
N 1240 740 1240 840 {}
N 1240 840 1240 1000 {}
N 1420 130 1420 0 {}
N 1420 160 1520 160 {}
N 1520 160 1520 0 {}
N 1380 160 1380 520 {}
N 1380 520 1380 640 {}
N 1420 190 1420 430 {}
N 1420 430 1420 610 {}
N 1420 670 1420 1000 {}
N 1420 640 1520 640 {}
N 1520 640 1520 1000 {}
N 1780 130 1780 0 {}
N 1980 130 1980 0 {}
N 2180 130 2180 0 {}
N 1780 160 1880 160 {}
N 1880 160 1880 0 {}
N 1980 160 2080 160 {}
N 2080 160 2080 0 {}
N 2180 160 2280 160 {}
N 2280 160 2280 0 {}
N 1780 190 1780 230 {}
N 1980 190 1980 230 {}
N 1780 230 1980 230 {}
N 1980 230 2180 230 {}
N 2180 190 2180 230 {}
N 2180 230 2180 460 {}
N 2180 460 2180 610 {}
N 1740 160 1740 400 {}
N 1740 400 1740 840 {}
N 1740 840 2140 840 {}
N 1940 160 1940 370 {}
N 1940 370 1940 740 {}
N 1940 740 2140 740 {}
N 2140 160 2140 430 {}
N 2140 430 2140 640 {}
N 2180 670 2180 710 {}
N 2180 770 2180 810 {}
N 2180 870 2180 1000 {}
N 2180 640 2280 640 {}
N 2180 740 2280 740 {}
N 2180 840 2280 840 {}
N 2280 640 2280 740 {}
N 2280 740 2280 840 {}
N 2280 840 2280 1000 {}
N 2460 130 2460 0 {}
N 2460 160 2560 160 {}
N 2560 160 2560 0 {}
N 2420 160 2420 340 {}
N 2420 340 2420 640 {}
N 2460 190 2460 400 {}
N 2460 400 2460 610 {}
N 2460 670 2460 1000 {}
N 2460 640 2560 640 {}
N 2560 640 2560 1000 {}
N 2820 130 2820 0 {}
N 3020 130 3020 0 {}
N 3220 130 3220 0 {}
N 2820 160 2920 160 {}
N 2920 160 2920 0 {}
N 3020 160 3120 160 {}
N 3120 160 3120 0 {}
N 3220 160 3320 160 {}
N 3320 160 3320 0 {}
N 2820 190 2820 230 {}
N 3020 190 3020 230 {}
N 2820 230 3020 230 {}
N 3020 230 3220 230 {}
N 3220 190 3220 230 {}
N 3220 230 3220 430 {}
N 3220 430 3220 610 {}
N 2780 160 2780 400 {}
N 2780 400 2780 840 {}
N 2780 840 3180 840 {}
N 2980 160 2980 370 {}
N 2980 370 2980 740 {}
N 2980 740 3180 740 {}
N 3180 160 3180 280 {}
N 3180 280 3180 640 {}
N 3220 670 3220 710 {}
N 3220 770 3220 810 {}
N 3220 870 3220 1000 {}
N 3220 640 3320 640 {}
N 3220 740 3320 740 {}
N 3220 840 3320 840 {}
N 3320 640 3320 740 {}
N 3320 740 3320 840 {}
N 3320 840 3320 1000 {}
N 3500 130 3500 0 {}
N 3700 130 3700 0 {}
N 3900 130 3900 0 {}
N 3500 160 3600 160 {}
N 3600 160 3600 0 {}
N 3700 160 3800 160 {}
N 3800 160 3800 0 {}
N 3900 160 4000 160 {}
N 4000 160 4000 0 {}
N 3500 190 3500 230 {}
N 3700 190 3700 230 {}
N 3500 230 3700 230 {}
N 3700 230 3900 230 {}
N 3900 190 3900 230 {}
N 3900 230 3900 280 {}
N 3900 280 3900 610 {}
N 3460 160 3460 340 {}
N 3460 340 3460 840 {}
N 3460 840 3860 840 {}
N 3660 160 3660 430 {}
N 3660 430 3660 740 {}
N 3660 740 3860 740 {}
N 3860 160 3860 310 {}
N 3860 310 3860 640 {}
N 3900 670 3900 710 {}
N 3900 770 3900 810 {}
N 3900 870 3900 1000 {}
N 3900 640 4000 640 {}
N 3900 740 4000 740 {}
N 3900 840 4000 840 {}
N 4000 640 4000 740 {}
N 4000 740 4000 840 {}
N 4000 840 4000 1000 {}
N 4180 130 4180 0 {}
N 4380 130 4380 0 {}
N 4180 160 4280 160 {}
N 4280 160 4280 0 {}
N 4380 160 4480 160 {}
N 4480 160 4480 0 {}
N 4180 190 4180 230 {}
N 4180 230 4380 230 {}
N 4380 190 4380 230 {}
N 4380 230 4380 340 {}
N 4380 340 4380 610 {}
N 4140 160 4140 280 {}
N 4140 280 4140 740 {}
N 4140 740 4340 740 {}
N 4340 160 4340 460 {}
N 4340 460 4340 640 {}
N 4380 670 4380 710 {}
N 4380 770 4380 1000 {}
N 4380 640 4480 640 {}
N 4380 740 4480 740 {}
N 4480 640 4480 740 {}
N 4480 740 4480 1000 {}
N 4660 130 4660 0 {}
N 4660 160 4760 160 {}
N 4760 160 4760 0 {}
N 4620 160 4620 280 {}
N 4620 280 4620 640 {}
N 4660 190 4660 310 {}
N 4660 310 4660 610 {}
N 4660 670 4660 1000 {}
N 4660 640 4760 640 {}
N 4760 640 4760 1000 {}
T {Qualification logic and reset latch} 40 -200 0 0 0.4 0.4 {}
T {hold = NAND(ok, trip, released) and released = NAND(setb, hold) form the latch;
ok low or trip low sets hold directly, so reset dominates} 3460 -110 0 0 0.25 0.25 {}
T {MAP1, MAP2 0.42/1 LVT:
works near 1.0 V,
L 1 for leakage
MAN1, MAN2 0.42/0.5:
L 0.5 for low leakage} 230 790 0 0 0.25 0.25 {}
T {MBP1-MBP3 0.42/1 LVT: works near 1.0 V,
L 1 for leakage
MBN1-MBN3 1/0.5: three in series} 710 880 0 0 0.25 0.25 {}
T {MCP1 0.42/1 LVT:
works near 1.0 V,
L 1 for leakage} 1540 40 0 0 0.25 0.25 {}
T {MCN1 0.42/0.5:
min W, L 0.5
for low leakage} 1540 700 0 0 0.25 0.25 {}
T {MDP1-MDP3 0.42/1 LVT: works near 1.0 V,
L 1 for leakage
MDN1-MDN3 1/0.5: three in series} 1750 880 0 0 0.25 0.25 {}
T {MEP1 0.42/1 LVT:
works near 1.0 V,
L 1 for leakage} 2580 40 0 0 0.25 0.25 {}
T {MEN1 0.42/0.5:
min W, L 0.5
for low leakage} 2580 700 0 0 0.25 0.25 {}
T {MFP1-MFP3 0.42/1 LVT: works near 1.0 V,
L 1 for leakage
MFN1-MFN3 1/0.5: three in series} 2790 880 0 0 0.25 0.25 {}
T {MGP1-MGP3 1/2 LVT: works near 1.0 V,
L 2 for leakage
MGN1-MGN3 3/0.5: W 3 beats
the output stage keeper} 3470 880 0 0 0.25 0.25 {}
T {MHP1, MHP2 0.42/1 LVT:
works near 1.0 V,
L 1 for leakage
MHN1, MHN2 1/0.5:
two in series} 4150 790 0 0 0.25 0.25 {}
T {MIP1 0.42/1 LVT:
works near 1.0 V,
L 1 for leakage} 4780 40 0 0 0.25 0.25 {}
T {MIN1 0.42/0.5:
min W, L 0.5
for low leakage} 4780 700 0 0 0.25 0.25 {}
C {devices/iopin.sym} 40 0 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 1000 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 40 280 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 40 310 0 0 {name=p4 lab=ok}
C {devices/ipin.sym} 40 370 0 0 {name=p5 lab=sdone}
C {devices/ipin.sym} 40 400 0 0 {name=p6 lab=rdone}
C {devices/ipin.sym} 40 340 0 0 {name=p7 lab=above}
C {devices/opin.sym} 5000 490 0 0 {name=p8 lab=sclr}
C {devices/opin.sym} 5000 520 0 0 {name=p9 lab=rclr}
C {devices/opin.sym} 5000 310 0 0 {name=p10 lab=fall}
C {devices/opin.sym} 5000 280 0 0 {name=p11 lab=hold}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 160 0 0 {name=MAP1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 160 0 0 {name=MAP2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 640 0 0 {name=MAN1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 740 0 0 {name=MAN2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 160 0 0 {name=MBP1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 160 0 0 {name=MBP2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 160 0 0 {name=MBP3 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 640 0 0 {name=MBN1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 740 0 0 {name=MBN2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 840 0 0 {name=MBN3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 160 0 0 {name=MCP1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 640 0 0 {name=MCN1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 160 0 0 {name=MDP1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 160 0 0 {name=MDP2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 160 0 0 {name=MDP3 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2160 640 0 0 {name=MDN1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2160 740 0 0 {name=MDN2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2160 840 0 0 {name=MDN3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 160 0 0 {name=MEP1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2440 640 0 0 {name=MEN1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 160 0 0 {name=MFP1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 160 0 0 {name=MFP2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 160 0 0 {name=MFP3 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3200 640 0 0 {name=MFN1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3200 740 0 0 {name=MFN2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3200 840 0 0 {name=MFN3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3880 160 0 0 {name=MGP1 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3680 160 0 0 {name=MGP2 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3480 160 0 0 {name=MGP3 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3880 640 0 0 {name=MGN1 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3880 740 0 0 {name=MGN2 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3880 840 0 0 {name=MGN3 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4360 160 0 0 {name=MHP1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4160 160 0 0 {name=MHP2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4360 640 0 0 {name=MHN1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4360 740 0 0 {name=MHN2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4640 160 0 0 {name=MIP1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4640 640 0 0 {name=MIN1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 460 690 0 0 {name=lw1 lab=ma_1}
C {devices/lab_wire.sym} 1140 690 0 0 {name=lw2 lab=mb_1}
C {devices/lab_wire.sym} 1140 790 0 0 {name=lw3 lab=mb_2}
C {devices/lab_wire.sym} 1700 430 0 0 {name=lw4 lab=armed}
C {devices/lab_wire.sym} 2180 690 0 0 {name=lw5 lab=md_1}
C {devices/lab_wire.sym} 2180 790 0 0 {name=lw6 lab=md_2}
C {devices/lab_wire.sym} 2400 460 0 0 {name=lw7 lab=setb}
C {devices/lab_wire.sym} 2740 400 0 0 {name=lw8 lab=below}
C {devices/lab_wire.sym} 3220 690 0 0 {name=lw9 lab=mf_1}
C {devices/lab_wire.sym} 3220 790 0 0 {name=lw10 lab=mf_2}
C {devices/lab_wire.sym} 3420 430 0 0 {name=lw11 lab=trip}
C {devices/lab_wire.sym} 3900 690 0 0 {name=lw12 lab=mg_1}
C {devices/lab_wire.sym} 3900 790 0 0 {name=lw13 lab=mg_2}
C {devices/lab_wire.sym} 4100 340 0 0 {name=lw14 lab=released}
C {devices/lab_wire.sym} 4380 690 0 0 {name=lw15 lab=mh_1}
C {devices/lab_wire.sym} 680 490 0 0 {name=lw16 lab=sclr}
C {devices/lab_wire.sym} 1340 520 0 0 {name=lw17 lab=rclr}
