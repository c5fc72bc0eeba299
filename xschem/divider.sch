v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -60 200 -60 {}
N 200 -60 320 -60 {}
N 320 -60 720 -60 {}
N 720 -60 2280 -60 {}
N 0 1170 200 1170 {}
N 200 1170 320 1170 {}
N 320 1170 440 1170 {}
N 440 1170 1340 1170 {}
N 1340 1170 1620 1170 {}
N 1620 1170 1740 1170 {}
N 1740 1170 1980 1170 {}
N 1980 1170 2180 1170 {}
N 720 -60 720 90 {}
N 700 120 440 120 {}
N 720 150 720 180 {}
N 720 150 540 150 {}
N 700 210 540 210 {}
N 540 210 440 210 {}
N 720 240 720 270 {}
N 720 240 540 240 {}
N 700 300 540 300 {}
N 540 300 440 300 {}
N 720 330 720 360 {}
N 720 330 540 330 {}
N 700 390 540 390 {}
N 540 390 440 390 {}
N 720 420 720 450 {}
N 720 420 540 420 {}
N 700 480 540 480 {}
N 540 480 440 480 {}
N 720 510 720 540 {}
N 720 510 540 510 {}
N 700 570 540 570 {}
N 540 570 440 570 {}
N 720 600 720 630 {}
N 720 600 540 600 {}
N 700 660 540 660 {}
N 540 660 440 660 {}
N 720 690 720 720 {}
N 720 690 540 690 {}
N 700 750 540 750 {}
N 540 750 440 750 {}
N 720 780 720 810 {}
N 720 780 540 780 {}
N 700 840 540 840 {}
N 540 840 440 840 {}
N 720 870 720 900 {}
N 720 870 540 870 {}
N 700 930 540 930 {}
N 540 930 440 930 {}
N 720 960 720 990 {}
N 720 960 540 960 {}
N 700 1020 540 1020 {}
N 540 1020 440 1020 {}
N 720 1050 540 1050 {}
N 540 1110 440 1110 {}
N 440 120 440 210 {}
N 440 210 440 300 {}
N 440 300 440 390 {}
N 440 390 440 480 {}
N 440 480 440 570 {}
N 440 570 440 660 {}
N 440 660 440 750 {}
N 440 750 440 840 {}
N 440 840 440 930 {}
N 440 930 440 1020 {}
N 440 1020 440 1110 {}
N 440 1110 440 1170 {}
N 720 1050 1000 1050 {}
N 1020 1020 1180 1020 {}
N 1180 1020 1340 1020 {}
N 1000 990 1000 960 {}
N 1000 960 1180 960 {}
N 1020 930 1180 930 {}
N 1180 930 1340 930 {}
N 1000 900 1000 870 {}
N 1000 870 1180 870 {}
N 1020 840 1180 840 {}
N 1180 840 1340 840 {}
N 1000 810 1000 780 {}
N 1000 780 1180 780 {}
N 1020 750 1180 750 {}
N 1180 750 1340 750 {}
N 1000 720 1000 690 {}
N 1000 690 1180 690 {}
N 1020 660 1180 660 {}
N 1180 660 1340 660 {}
N 1000 630 1000 600 {}
N 1000 600 1180 600 {}
N 1020 570 1180 570 {}
N 1180 570 1340 570 {}
N 1000 540 1000 510 {}
N 1000 510 1180 510 {}
N 1020 480 1180 480 {}
N 1180 480 1340 480 {}
N 1000 450 1000 420 {}
N 1000 420 1180 420 {}
N 1020 390 1180 390 {}
N 1180 390 1340 390 {}
N 1000 360 1000 330 {}
N 1000 330 1180 330 {}
N 1020 300 1180 300 {}
N 1180 300 1340 300 {}
N 1000 270 1000 240 {}
N 1000 240 1180 240 {}
N 1020 210 1180 210 {}
N 1180 210 1340 210 {}
N 1000 180 1000 150 {}
N 1000 150 1180 150 {}
N 1020 120 1180 120 {}
N 1180 120 1340 120 {}
N 1000 90 1000 60 {}
N 1000 60 1180 60 {}
N 1180 60 1620 60 {}
N 1620 60 1620 130 {}
N 1600 160 1340 160 {}
N 1620 190 1620 205 {}
N 1620 205 1620 220 {}
N 1620 190 1440 190 {}
N 1600 250 1440 250 {}
N 1440 250 1340 250 {}
N 1620 280 1620 295 {}
N 1620 295 1620 310 {}
N 1620 280 1440 280 {}
N 1600 340 1440 340 {}
N 1440 340 1340 340 {}
N 1620 370 1620 400 {}
N 1620 370 1440 370 {}
N 1600 430 1440 430 {}
N 1440 430 1340 430 {}
N 1620 460 1620 490 {}
N 1620 460 1440 460 {}
N 1600 520 1440 520 {}
N 1440 520 1340 520 {}
N 1620 550 1620 580 {}
N 1620 550 1440 550 {}
N 1600 610 1440 610 {}
N 1440 610 1340 610 {}
N 1620 640 1620 670 {}
N 1620 640 1440 640 {}
N 1600 700 1440 700 {}
N 1440 700 1340 700 {}
N 1620 730 1620 760 {}
N 1620 730 1440 730 {}
N 1600 790 1440 790 {}
N 1440 790 1340 790 {}
N 1620 820 1620 850 {}
N 1620 820 1440 820 {}
N 1600 880 1440 880 {}
N 1440 880 1340 880 {}
N 1620 910 1440 910 {}
N 1440 970 1340 970 {}
N 1340 120 1340 160 {}
N 1340 160 1340 210 {}
N 1340 210 1340 250 {}
N 1340 250 1340 300 {}
N 1340 300 1340 340 {}
N 1340 340 1340 390 {}
N 1340 390 1340 430 {}
N 1340 430 1340 480 {}
N 1340 480 1340 520 {}
N 1340 520 1340 570 {}
N 1340 570 1340 610 {}
N 1340 610 1340 660 {}
N 1340 660 1340 700 {}
N 1340 700 1340 750 {}
N 1340 750 1340 790 {}
N 1340 790 1340 840 {}
N 1340 840 1340 880 {}
N 1340 880 1340 930 {}
N 1340 930 1340 970 {}
N 1340 970 1340 1020 {}
N 1340 1020 1340 1170 {}
N 1620 910 1620 1000 {}
N 1620 1060 1620 1170 {}
N 1620 1030 1740 1030 {}
N 60 1140 1560 1140 {}
N 1560 1140 1560 1030 {}
N 1560 1030 1580 1030 {}
N 1740 1030 1740 1170 {}
N 1620 295 1880 295 {}
N 1880 295 1880 325 {}
N 1880 355 1980 355 {}
N 1980 355 1980 1170 {}
N 1620 205 2080 205 {}
N 2080 205 2080 235 {}
N 2080 265 2180 265 {}
N 2180 265 2180 1170 {}
N 1880 385 1880 440 {}
N 1880 440 2080 440 {}
N 2080 295 2080 440 {}
N 2080 440 2280 440 {}
N 2280 440 2360 440 {}
N 2280 -60 2280 190 {}
N 2280 250 2280 440 {}
N 200 -60 200 490 {}
N 200 520 320 520 {}
N 320 520 320 -60 {}
N 200 550 200 590 {}
N 200 590 200 630 {}
N 200 660 320 660 {}
N 320 660 320 1170 {}
N 200 690 200 1170 {}
N 200 590 340 590 {}
N 340 590 340 20 {}
N 340 20 1820 20 {}
N 1820 20 1820 355 {}
N 1820 355 1840 355 {}
N 160 520 160 590 {}
N 160 590 160 660 {}
N 60 590 130 590 {}
N 130 590 160 590 {}
N 130 590 130 -20 {}
N 130 -20 2020 -20 {}
N 2020 -20 2020 265 {}
N 2020 265 2040 265 {}
T {Supply divider with switched tap} 0 -220 0 0 0.4 0.4 {}
T {RT1-RT22, RB1-RB7: 1p41 units, L 94
matched, R of 0p69/46 at four times the area} 600 -110 0 0 0.25 0.25 {}
T {RTP 28.8, RM 19.4:
trims for the two tap ratios} 1560 -110 0 0 0.25 0.25 {}
T {MSF, MSR 1/0.5: no DC
current, set the lag only} 1820 -110 0 0 0.25 0.25 {}
T {CT 20x20: compensates the tap against
the comparator's input, so a supply step
reaches it at once; no larger, or a 1 us
step overshoots into a false reset} 2340 -170 0 0 0.25 0.25 {}
T {junctions: minimum n+,
bound each node
for the solver} 1360 1060 0 0 0.25 0.25 {}
T {MEN 8/0.5: wide, as its
on-resistance is in the ratio} 1780 1000 0 0 0.25 0.25 {}
T {MPI: L 0.5,
low leakage hot} 20 400 0 0 0.25 0.25 {}
T {MNI: minimum,
logic} 20 730 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -60 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 1170 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 60 1140 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 60 590 0 0 {name=p4 lab=fall}
C {devices/opin.sym} 2360 440 0 0 {name=p5 lab=tap}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 720 120 0 0 {name=RT1 L=94 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 720 210 0 0 {name=RT2 L=94 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 720 300 0 0 {name=RT3 L=94 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 720 390 0 0 {name=RT4 L=94 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 720 480 0 0 {name=RT5 L=94 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 720 570 0 0 {name=RT6 L=94 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 720 660 0 0 {name=RT7 L=94 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 720 750 0 0 {name=RT8 L=94 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 720 840 0 0 {name=RT9 L=94 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 720 930 0 0 {name=RT10 L=94 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 720 1020 0 0 {name=RT11 L=94 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1000 1020 2 0 {name=RT12 L=94 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1000 930 2 0 {name=RT13 L=94 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1000 840 2 0 {name=RT14 L=94 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1000 750 2 0 {name=RT15 L=94 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1000 660 2 0 {name=RT16 L=94 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1000 570 2 0 {name=RT17 L=94 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1000 480 2 0 {name=RT18 L=94 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1000 390 2 0 {name=RT19 L=94 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1000 300 2 0 {name=RT20 L=94 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1000 210 2 0 {name=RT21 L=94 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1000 120 2 0 {name=RT22 L=94 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1620 160 0 0 {name=RTP L=28.8 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1620 250 0 0 {name=RM L=19.4 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1620 340 0 0 {name=RB1 L=94 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1620 430 0 0 {name=RB2 L=94 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1620 520 0 0 {name=RB3 L=94 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1620 610 0 0 {name=RB4 L=94 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1620 700 0 0 {name=RB5 L=94 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1620 790 0 0 {name=RB6 L=94 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1620 880 0 0 {name=RB7 L=94 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1030 0 0 {name=MEN W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2060 265 0 0 {name=MSF W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1860 355 0 0 {name=MSR W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 520 0 0 {name=MPI W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 660 0 0 {name=MNI W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 540 180 0 0 {name=DT1 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 540 270 0 0 {name=DT2 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 540 360 0 0 {name=DT3 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 540 450 0 0 {name=DT4 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 540 540 0 0 {name=DT5 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 540 630 0 0 {name=DT6 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 540 720 0 0 {name=DT7 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 540 810 0 0 {name=DT8 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 540 900 0 0 {name=DT9 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 540 990 0 0 {name=DT10 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 540 1080 0 0 {name=DT11 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 1180 990 0 0 {name=DT12 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 1180 900 0 0 {name=DT13 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 1180 810 0 0 {name=DT14 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 1180 720 0 0 {name=DT15 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 1180 630 0 0 {name=DT16 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 1180 540 0 0 {name=DT17 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 1180 450 0 0 {name=DT18 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 1180 360 0 0 {name=DT19 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 1180 270 0 0 {name=DT20 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 1180 180 0 0 {name=DT21 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 1180 90 0 0 {name=DT22 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 1440 400 0 0 {name=DB1 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 1440 490 0 0 {name=DB2 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 1440 580 0 0 {name=DB3 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 1440 670 0 0 {name=DB4 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 1440 760 0 0 {name=DB5 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 1440 850 0 0 {name=DB6 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 1440 220 0 0 {name=DTF model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 1440 310 0 0 {name=DTR model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 1440 940 0 0 {name=DF model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 220 0 0 {name=CT model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 690 150 0 0 {name=lw1 lab=top1}
C {devices/lab_wire.sym} 690 240 0 0 {name=lw2 lab=top2}
C {devices/lab_wire.sym} 690 330 0 0 {name=lw3 lab=top3}
C {devices/lab_wire.sym} 690 420 0 0 {name=lw4 lab=top4}
C {devices/lab_wire.sym} 690 510 0 0 {name=lw5 lab=top5}
C {devices/lab_wire.sym} 690 600 0 0 {name=lw6 lab=top6}
C {devices/lab_wire.sym} 690 690 0 0 {name=lw7 lab=top7}
C {devices/lab_wire.sym} 690 780 0 0 {name=lw8 lab=top8}
C {devices/lab_wire.sym} 690 870 0 0 {name=lw9 lab=top9}
C {devices/lab_wire.sym} 690 960 0 0 {name=lw10 lab=top10}
C {devices/lab_wire.sym} 690 1050 0 0 {name=lw11 lab=top11}
C {devices/lab_wire.sym} 1170 960 0 0 {name=lw12 lab=top12}
C {devices/lab_wire.sym} 1170 870 0 0 {name=lw13 lab=top13}
C {devices/lab_wire.sym} 1170 780 0 0 {name=lw14 lab=top14}
C {devices/lab_wire.sym} 1170 690 0 0 {name=lw15 lab=top15}
C {devices/lab_wire.sym} 1170 600 0 0 {name=lw16 lab=top16}
C {devices/lab_wire.sym} 1170 510 0 0 {name=lw17 lab=top17}
C {devices/lab_wire.sym} 1170 420 0 0 {name=lw18 lab=top18}
C {devices/lab_wire.sym} 1170 330 0 0 {name=lw19 lab=top19}
C {devices/lab_wire.sym} 1170 240 0 0 {name=lw20 lab=top20}
C {devices/lab_wire.sym} 1170 150 0 0 {name=lw21 lab=top21}
C {devices/lab_wire.sym} 1170 60 0 0 {name=lw22 lab=top22}
C {devices/lab_wire.sym} 1590 190 0 0 {name=lw23 lab=tap_fall}
C {devices/lab_wire.sym} 1590 280 0 0 {name=lw24 lab=tap_rise}
C {devices/lab_wire.sym} 1590 370 0 0 {name=lw25 lab=bot1}
C {devices/lab_wire.sym} 1590 460 0 0 {name=lw26 lab=bot2}
C {devices/lab_wire.sym} 1590 550 0 0 {name=lw27 lab=bot3}
C {devices/lab_wire.sym} 1590 640 0 0 {name=lw28 lab=bot4}
C {devices/lab_wire.sym} 1590 730 0 0 {name=lw29 lab=bot5}
C {devices/lab_wire.sym} 1590 820 0 0 {name=lw30 lab=bot6}
C {devices/lab_wire.sym} 1590 910 0 0 {name=lw31 lab=foot}
C {devices/lab_wire.sym} 270 590 0 0 {name=lw32 lab=fall_n}
