v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 40 0 580 0 {}
N 580 0 680 0 {}
N 680 0 1290 0 {}
N 1290 0 1390 0 {}
N 1390 0 2000 0 {}
N 2000 0 2100 0 {}
N 2100 0 2220 0 {}
N 2220 0 2300 0 {}
N 2300 0 2420 0 {}
N 2420 0 2500 0 {}
N 2500 0 2620 0 {}
N 2620 0 2700 0 {}
N 2700 0 2820 0 {}
N 2820 0 2900 0 {}
N 40 1340 120 1340 {}
N 120 1340 180 1340 {}
N 180 1340 480 1340 {}
N 480 1340 580 1340 {}
N 580 1340 720 1340 {}
N 720 1340 1500 1340 {}
N 1500 1340 1540 1340 {}
N 1540 1340 1600 1340 {}
N 1600 1340 1940 1340 {}
N 1940 1340 2000 1340 {}
N 2000 1340 2600 1340 {}
N 2600 560 2600 870 {}
N 2600 930 2600 1340 {}
N 580 0 580 130 {}
N 580 190 580 250 {}
N 520 160 560 160 {}
N 580 280 680 280 {}
N 680 0 680 280 {}
N 1290 0 1290 130 {}
N 1290 190 1290 250 {}
N 1230 160 1270 160 {}
N 1290 280 1390 280 {}
N 1390 0 1390 280 {}
N 2000 0 2000 130 {}
N 2000 190 2000 250 {}
N 1940 160 1980 160 {}
N 2000 280 2100 280 {}
N 2100 0 2100 280 {}
N 40 280 500 280 {}
N 500 280 540 280 {}
N 500 280 500 330 {}
N 500 330 1230 330 {}
N 1230 330 1230 280 {}
N 1230 280 1250 280 {}
N 1230 330 1940 330 {}
N 1940 330 1940 280 {}
N 1940 280 1960 280 {}
N 1940 330 2160 330 {}
N 2160 330 2160 280 {}
N 2160 280 2180 280 {}
N 2160 330 2360 330 {}
N 2360 330 2360 280 {}
N 2360 280 2380 280 {}
N 2360 330 2560 330 {}
N 2560 330 2560 280 {}
N 2560 280 2580 280 {}
N 2560 330 2760 330 {}
N 2760 330 2760 280 {}
N 2760 280 2780 280 {}
N 580 310 580 360 {}
N 40 360 180 360 {}
N 180 360 300 360 {}
N 300 360 400 360 {}
N 400 360 480 360 {}
N 480 360 580 360 {}
N 480 360 480 430 {}
N 480 490 480 1340 {}
N 180 360 180 430 {}
N 400 360 400 430 {}
N 180 490 180 520 {}
N 180 520 180 550 {}
N 400 490 400 520 {}
N 40 520 180 520 {}
N 180 520 400 520 {}
N 180 610 180 1340 {}
N 120 460 160 460 {}
N 120 580 160 580 {}
N 120 460 120 580 {}
N 120 580 120 1340 {}
N 580 360 580 570 {}
N 580 630 580 660 {}
N 580 660 580 1340 {}
N 540 600 540 660 {}
N 540 660 580 660 {}
N 1290 310 1290 360 {}
N 780 360 1120 360 {}
N 1120 360 1290 360 {}
N 1290 360 1600 360 {}
N 1600 360 1820 360 {}
N 780 360 780 420 {}
N 720 450 760 450 {}
N 720 450 720 1340 {}
N 780 480 780 520 {}
N 780 520 780 550 {}
N 780 550 780 670 {}
N 780 670 780 790 {}
N 780 790 780 910 {}
N 780 910 780 1030 {}
N 780 1030 780 1150 {}
N 780 1150 780 1290 {}
N 40 1290 780 1290 {}
N 780 550 860 550 {}
N 860 550 1030 550 {}
N 1030 550 1200 550 {}
N 1200 550 1370 550 {}
N 820 645 860 645 {}
N 860 645 990 645 {}
N 990 645 1030 645 {}
N 1030 645 1160 645 {}
N 1160 645 1200 645 {}
N 1200 645 1330 645 {}
N 1330 645 1370 645 {}
N 1370 645 1500 645 {}
N 860 550 860 570 {}
N 820 600 820 645 {}
N 860 630 860 645 {}
N 1030 550 1030 570 {}
N 990 600 990 645 {}
N 1030 630 1030 645 {}
N 1200 550 1200 570 {}
N 1160 600 1160 645 {}
N 1200 630 1200 645 {}
N 1370 550 1370 570 {}
N 1330 600 1330 645 {}
N 1370 630 1370 645 {}
N 780 670 860 670 {}
N 860 670 1030 670 {}
N 1030 670 1200 670 {}
N 1200 670 1370 670 {}
N 820 765 860 765 {}
N 860 765 990 765 {}
N 990 765 1030 765 {}
N 1030 765 1160 765 {}
N 1160 765 1200 765 {}
N 1200 765 1330 765 {}
N 1330 765 1370 765 {}
N 1370 765 1500 765 {}
N 860 670 860 690 {}
N 820 720 820 765 {}
N 860 750 860 765 {}
N 1030 670 1030 690 {}
N 990 720 990 765 {}
N 1030 750 1030 765 {}
N 1200 670 1200 690 {}
N 1160 720 1160 765 {}
N 1200 750 1200 765 {}
N 1370 670 1370 690 {}
N 1330 720 1330 765 {}
N 1370 750 1370 765 {}
N 780 790 860 790 {}
N 860 790 1030 790 {}
N 1030 790 1200 790 {}
N 1200 790 1370 790 {}
N 820 885 860 885 {}
N 860 885 990 885 {}
N 990 885 1030 885 {}
N 1030 885 1160 885 {}
N 1160 885 1200 885 {}
N 1200 885 1330 885 {}
N 1330 885 1370 885 {}
N 1370 885 1500 885 {}
N 860 790 860 810 {}
N 820 840 820 885 {}
N 860 870 860 885 {}
N 1030 790 1030 810 {}
N 990 840 990 885 {}
N 1030 870 1030 885 {}
N 1200 790 1200 810 {}
N 1160 840 1160 885 {}
N 1200 870 1200 885 {}
N 1370 790 1370 810 {}
N 1330 840 1330 885 {}
N 1370 870 1370 885 {}
N 780 910 860 910 {}
N 860 910 1030 910 {}
N 1030 910 1200 910 {}
N 1200 910 1370 910 {}
N 820 1005 860 1005 {}
N 860 1005 990 1005 {}
N 990 1005 1030 1005 {}
N 1030 1005 1160 1005 {}
N 1160 1005 1200 1005 {}
N 1200 1005 1330 1005 {}
N 1330 1005 1370 1005 {}
N 1370 1005 1500 1005 {}
N 860 910 860 930 {}
N 820 960 820 1005 {}
N 860 990 860 1005 {}
N 1030 910 1030 930 {}
N 990 960 990 1005 {}
N 1030 990 1030 1005 {}
N 1200 910 1200 930 {}
N 1160 960 1160 1005 {}
N 1200 990 1200 1005 {}
N 1370 910 1370 930 {}
N 1330 960 1330 1005 {}
N 1370 990 1370 1005 {}
N 780 1030 860 1030 {}
N 860 1030 1030 1030 {}
N 1030 1030 1200 1030 {}
N 1200 1030 1370 1030 {}
N 820 1125 860 1125 {}
N 860 1125 990 1125 {}
N 990 1125 1030 1125 {}
N 1030 1125 1160 1125 {}
N 1160 1125 1200 1125 {}
N 1200 1125 1330 1125 {}
N 1330 1125 1370 1125 {}
N 1370 1125 1500 1125 {}
N 860 1030 860 1050 {}
N 820 1080 820 1125 {}
N 860 1110 860 1125 {}
N 1030 1030 1030 1050 {}
N 990 1080 990 1125 {}
N 1030 1110 1030 1125 {}
N 1200 1030 1200 1050 {}
N 1160 1080 1160 1125 {}
N 1200 1110 1200 1125 {}
N 1370 1030 1370 1050 {}
N 1330 1080 1330 1125 {}
N 1370 1110 1370 1125 {}
N 780 1150 860 1150 {}
N 860 1150 1030 1150 {}
N 1030 1150 1200 1150 {}
N 1200 1150 1370 1150 {}
N 820 1245 860 1245 {}
N 860 1245 990 1245 {}
N 990 1245 1030 1245 {}
N 1030 1245 1160 1245 {}
N 1160 1245 1200 1245 {}
N 1200 1245 1330 1245 {}
N 1330 1245 1370 1245 {}
N 1370 1245 1500 1245 {}
N 860 1150 860 1170 {}
N 820 1200 820 1245 {}
N 860 1230 860 1245 {}
N 1030 1150 1030 1170 {}
N 990 1200 990 1245 {}
N 1030 1230 1030 1245 {}
N 1200 1150 1200 1170 {}
N 1160 1200 1160 1245 {}
N 1200 1230 1200 1245 {}
N 1370 1150 1370 1170 {}
N 1330 1200 1330 1245 {}
N 1370 1230 1370 1245 {}
N 1500 645 1500 765 {}
N 1500 765 1500 885 {}
N 1500 885 1500 1005 {}
N 1500 1005 1500 1125 {}
N 1500 1125 1500 1245 {}
N 1500 1245 1500 1340 {}
N 1600 360 1600 430 {}
N 1820 360 1820 430 {}
N 1820 360 1880 360 {}
N 1880 360 1880 600 {}
N 1880 600 3040 600 {}
N 1600 490 1600 520 {}
N 1600 520 1600 550 {}
N 1820 490 1820 520 {}
N 1600 520 1820 520 {}
N 1820 520 1860 520 {}
N 1860 520 1860 640 {}
N 1860 640 3040 640 {}
N 1600 610 1600 1340 {}
N 1540 460 1580 460 {}
N 1540 580 1580 580 {}
N 1540 460 1540 580 {}
N 1540 580 1540 1340 {}
N 2000 310 2000 560 {}
N 2000 560 2000 730 {}
N 2000 790 2000 1340 {}
N 1940 760 1980 760 {}
N 1940 760 1940 1340 {}
N 2000 560 2600 560 {}
N 2600 560 3040 560 {}
N 2220 0 2220 130 {}
N 2220 190 2220 250 {}
N 2160 160 2200 160 {}
N 2220 280 2300 280 {}
N 2300 0 2300 280 {}
N 2220 310 2220 520 {}
N 2220 520 3040 520 {}
N 2420 0 2420 130 {}
N 2420 190 2420 250 {}
N 2360 160 2400 160 {}
N 2420 280 2500 280 {}
N 2500 0 2500 280 {}
N 2420 310 2420 480 {}
N 2420 480 3040 480 {}
N 2620 0 2620 130 {}
N 2620 190 2620 250 {}
N 2560 160 2600 160 {}
N 2620 280 2700 280 {}
N 2700 0 2700 280 {}
N 2620 310 2620 440 {}
N 2620 440 3040 440 {}
N 2820 0 2820 130 {}
N 2820 190 2820 250 {}
N 2760 160 2800 160 {}
N 2820 280 2900 280 {}
N 2900 0 2900 280 {}
N 2820 310 2820 400 {}
N 2820 400 3040 400 {}
T {Bandgap core} 40 -160 0 0 0.6 0.6 {}
T {M1-M3: 32/20 in 4 fingers
640 um2 each, mirror match
0.3% with the degeneration} 780 200 0 0 0.25 0.25 {}
T {RS2, RS3: 766 um, two 383 um units; RS1 2% shorter
so the taps cannot balance with the pnps off
0.18 V drop cuts the mirror
mismatch about three times} 780 60 0 0 0.25 0.25 {}
T {RAT, RAB: R2 of the unit branch
6 + 8 units of 383 um, tap at
0.57 VBE for the PMOS pair
of the amplifier} 200 680 0 0 0.25 0.25 {}
T {CA, CB: 50x50 um MIM across
the top of each R2, keeps the
tap divider flat past 100 kHz} 200 820 0 0 0.25 0.25 {}
T {CVA: 22x22 um MIM, va to ground,
loads va at least as much as the
23 extra pnps load vb through RD,
so at start-up va never leads vb
and the amplifier does not drive
vg past its running value} 200 1100 0 0 0.25 0.25 {}
T {Q1: unit pnp
centre of the
5x5 array} 600 700 0 0 0.25 0.25 {}
T {RD: R1, 2 units, carries
the PTAT current of the array} 900 400 0 0 0.25 0.25 {}
T {Q2-Q25: 24 units around Q1, separate
instances so each draws its own mismatch} 820 1270 0 0 0.25 0.25 {}
T {RBT, RBB: R2 of the
array branch, same split} 1620 680 0 0 0.25 0.25 {}
T {CV: 50x50 um MIM
holds vref against the
comparator's kickback
on a fast supply step} 2640 840 0 0 0.25 0.25 {}
T {RO: R3, 4 units
sets vref near
0.355 V} 2020 810 0 0 0.25 0.25 {}
T {M4, RLIBC
comparator bias 0.8 uA
density and drop of M1} 2230 -100 0 0 0.22 0.22 {}
T {M5 0.6/4, RLIBS
settle timer bias 0.14 uA,
below M1's density so refok
leads the settle time; short:
a timer drives it into triode} 2430 -100 0 0 0.22 0.22 {}
T {M6 0.42/6, RLIBR
release timer bias 0.067 uA,
the release delay at ff_hot;
small: a timer drives
it into triode} 2630 -100 0 0 0.22 0.22 {}
T {M7, RLIBN
amplifier bias 0.1 uA
density and drop of M1} 2830 -100 0 0 0.22 0.22 {}
C {devices/iopin.sym} 40 0 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 1340 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 40 280 0 0 {name=p3 lab=vg}
C {devices/opin.sym} 40 360 0 1 {name=p4 lab=va}
C {devices/opin.sym} 3040 600 0 0 {name=p5 lab=vb}
C {devices/opin.sym} 40 1290 0 1 {name=p6 lab=vq}
C {devices/opin.sym} 40 520 0 1 {name=p7 lab=ta}
C {devices/opin.sym} 3040 640 0 0 {name=p8 lab=tb}
C {devices/opin.sym} 3040 560 0 0 {name=p9 lab=vref}
C {devices/opin.sym} 3040 520 0 0 {name=p10 lab=ibc}
C {devices/opin.sym} 3040 480 0 0 {name=p11 lab=ibs}
C {devices/opin.sym} 3040 440 0 0 {name=p12 lab=ibr}
C {devices/opin.sym} 3040 400 0 0 {name=p13 lab=ibn}
C {sky130_fd_pr/res_high_po_1p41.sym} 580 160 0 0 {name=RS1 L=750.7 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 280 0 0 {name=M1 W=32 L=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 1290 160 0 0 {name=RS2 L=766 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1270 280 0 0 {name=M2 W=32 L=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 160 0 0 {name=RS3 L=766 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 280 0 0 {name=M3 W=32 L=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 2220 160 0 0 {name=RLIBC L=220 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 280 0 0 {name=M4 W=25.6 L=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 2420 160 0 0 {name=RLIBS L=1056 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 280 0 0 {name=M5 W=0.6 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 2620 160 0 0 {name=RLIBR L=2640 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 280 0 0 {name=M6 W=0.42 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 2820 160 0 0 {name=RLIBN L=1760 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 280 0 0 {name=M7 W=3.2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 560 600 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 840 600 0 0 {name=Q2 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1010 600 0 0 {name=Q3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1180 600 0 0 {name=Q4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1350 600 0 0 {name=Q5 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 840 720 0 0 {name=Q6 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1010 720 0 0 {name=Q7 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1180 720 0 0 {name=Q8 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1350 720 0 0 {name=Q9 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 840 840 0 0 {name=Q10 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1010 840 0 0 {name=Q11 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1180 840 0 0 {name=Q12 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1350 840 0 0 {name=Q13 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 840 960 0 0 {name=Q14 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1010 960 0 0 {name=Q15 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1180 960 0 0 {name=Q16 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1350 960 0 0 {name=Q17 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 840 1080 0 0 {name=Q18 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1010 1080 0 0 {name=Q19 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1180 1080 0 0 {name=Q20 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1350 1080 0 0 {name=Q21 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 840 1200 0 0 {name=Q22 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1010 1200 0 0 {name=Q23 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1180 1200 0 0 {name=Q24 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1350 1200 0 0 {name=Q25 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 180 460 0 0 {name=RAT L=2298 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 180 580 0 0 {name=RAB L=3064 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 460 0 0 {name=RBT L=2298 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 580 0 0 {name=RBB L=3064 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 780 450 0 0 {name=RD L=766 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 760 0 0 {name=RO L=1532 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 460 0 0 {name=CA model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 460 0 0 {name=CVA model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 460 0 0 {name=CB model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 900 0 0 {name=CV model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 160 0 0 {name=lb15 lab=vss}
C {devices/lab_pin.sym} 1230 160 0 0 {name=lb19 lab=vss}
C {devices/lab_pin.sym} 1940 160 0 0 {name=lb24 lab=vss}
C {devices/lab_pin.sym} 2160 160 0 0 {name=lb73 lab=vss}
C {devices/lab_pin.sym} 2360 160 0 0 {name=lb78 lab=vss}
C {devices/lab_pin.sym} 2560 160 0 0 {name=lb83 lab=vss}
C {devices/lab_pin.sym} 2760 160 0 0 {name=lb88 lab=vss}
C {devices/lab_wire.sym} 580 250 0 0 {name=lwn0 lab=s1}
C {devices/lab_wire.sym} 1290 250 0 0 {name=lwn1 lab=s2}
C {devices/lab_wire.sym} 2000 250 0 0 {name=lwn2 lab=s3}
C {devices/lab_wire.sym} 2220 250 0 0 {name=lwn3 lab=sc}
C {devices/lab_wire.sym} 2420 250 0 0 {name=lwn4 lab=ss}
C {devices/lab_wire.sym} 2620 250 0 0 {name=lwn5 lab=sr}
C {devices/lab_wire.sym} 2820 250 0 0 {name=lwn6 lab=sn}
