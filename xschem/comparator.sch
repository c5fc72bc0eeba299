v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 40 0 240 0 {}
N 240 0 340 0 {}
N 340 0 560 0 {}
N 560 0 1020 0 {}
N 1020 0 1380 0 {}
N 1380 0 1640 0 {}
N 1640 0 2580 0 {}
N 2580 0 2820 0 {}
N 2820 0 3020 0 {}
N 40 1000 140 1000 {}
N 140 1000 340 1000 {}
N 340 1000 420 1000 {}
N 420 1000 560 1000 {}
N 560 1000 660 1000 {}
N 660 1000 800 1000 {}
N 800 1000 900 1000 {}
N 900 1000 1140 1000 {}
N 1140 1000 1240 1000 {}
N 1240 1000 1380 1000 {}
N 1380 1000 1480 1000 {}
N 1480 1000 1620 1000 {}
N 1620 1000 2420 1000 {}
N 2420 1000 2580 1000 {}
N 2580 1000 2660 1000 {}
N 2660 1000 3020 1000 {}
N 3020 1000 3100 1000 {}
N 40 300 180 300 {}
N 180 300 280 300 {}
N 180 180 180 300 {}
N 180 180 200 180 {}
N 180 40 180 180 {}
N 180 40 2480 40 {}
N 2480 40 2760 40 {}
N 2760 40 2760 400 {}
N 2760 400 2780 400 {}
N 2480 40 2480 860 {}
N 2480 860 2540 860 {}
N 280 300 280 330 {}
N 280 330 280 430 {}
N 280 330 300 330 {}
N 280 430 300 430 {}
N 340 0 340 180 {}
N 340 180 340 280 {}
N 340 280 340 300 {}
N 340 330 380 330 {}
N 380 330 380 280 {}
N 380 280 340 280 {}
N 340 360 340 380 {}
N 340 380 340 400 {}
N 340 460 340 480 {}
N 340 480 340 720 {}
N 340 720 340 1000 {}
N 340 430 380 430 {}
N 380 430 380 480 {}
N 380 480 340 480 {}
N 340 380 520 380 {}
N 520 380 520 600 {}
N 520 600 80 600 {}
N 80 600 80 720 {}
N 80 720 100 720 {}
N 40 520 840 520 {}
N 840 520 840 400 {}
N 840 400 860 400 {}
N 40 560 1200 560 {}
N 1200 560 1200 400 {}
N 1200 400 1180 400 {}
N 40 640 140 640 {}
N 140 640 420 640 {}
N 420 640 490 640 {}
N 140 640 140 690 {}
N 420 640 420 690 {}
N 460 720 490 720 {}
N 490 720 520 720 {}
N 490 640 490 720 {}
N 140 750 140 1000 {}
N 420 750 420 1000 {}
N 560 750 560 1000 {}
N 140 720 340 720 {}
N 420 720 340 720 {}
N 560 720 660 720 {}
N 660 720 660 1000 {}
N 240 0 240 150 {}
N 240 180 340 180 {}
N 240 210 240 260 {}
N 240 260 560 260 {}
N 560 0 560 120 {}
N 560 120 560 150 {}
N 560 180 480 180 {}
N 480 180 480 120 {}
N 480 120 560 120 {}
N 560 210 560 260 {}
N 560 260 560 290 {}
N 560 290 560 690 {}
N 600 180 640 180 {}
N 640 180 940 180 {}
N 940 180 980 180 {}
N 640 180 640 290 {}
N 640 290 560 290 {}
N 940 180 940 90 {}
N 940 90 1320 90 {}
N 1320 90 1320 180 {}
N 1320 180 1340 180 {}
N 1320 90 1560 90 {}
N 1560 90 1560 180 {}
N 1560 180 1600 180 {}
N 1020 0 1020 120 {}
N 1020 120 1020 150 {}
N 1020 180 1120 180 {}
N 1120 180 1120 120 {}
N 1120 120 1020 120 {}
N 1020 210 1020 300 {}
N 1020 300 1020 400 {}
N 900 300 1020 300 {}
N 1020 300 1140 300 {}
N 900 300 900 370 {}
N 1140 300 1140 370 {}
N 900 400 1020 400 {}
N 1020 400 1140 400 {}
N 900 430 900 640 {}
N 900 640 900 690 {}
N 900 640 1020 640 {}
N 1020 640 1020 720 {}
N 940 720 1020 720 {}
N 1020 720 1100 720 {}
N 1140 430 1140 600 {}
N 1140 600 1140 690 {}
N 1140 600 1320 600 {}
N 1320 600 1320 720 {}
N 1320 720 1340 720 {}
N 900 750 900 1000 {}
N 1140 750 1140 1000 {}
N 900 720 800 720 {}
N 800 720 800 1000 {}
N 1140 720 1240 720 {}
N 1240 720 1240 1000 {}
N 1380 0 1380 120 {}
N 1380 120 1380 150 {}
N 1380 180 1480 180 {}
N 1480 180 1480 120 {}
N 1480 120 1380 120 {}
N 1380 210 1380 560 {}
N 1380 560 1380 690 {}
N 1380 750 1380 1000 {}
N 1380 720 1480 720 {}
N 1480 720 1480 1000 {}
N 1640 0 1640 120 {}
N 1640 120 1640 150 {}
N 1640 210 1640 270 {}
N 1640 330 1640 560 {}
N 1640 180 1700 180 {}
N 1640 300 1700 300 {}
N 1700 300 1700 180 {}
N 1700 180 1700 120 {}
N 1700 120 1640 120 {}
N 1580 300 1600 300 {}
N 1580 300 1580 480 {}
N 1580 480 2580 480 {}
N 1380 560 1640 560 {}
N 1640 560 1880 560 {}
N 1880 560 2520 560 {}
N 1880 560 1880 590 {}
N 1860 620 1620 620 {}
N 1860 710 1720 710 {}
N 1720 710 1620 710 {}
N 1860 800 1720 800 {}
N 1720 800 1620 800 {}
N 1860 890 1720 890 {}
N 1720 890 1620 890 {}
N 1880 650 1880 680 {}
N 1880 650 1720 650 {}
N 1880 740 1880 770 {}
N 1880 740 1720 740 {}
N 1880 830 1880 860 {}
N 1880 830 1720 830 {}
N 1880 920 2140 920 {}
N 1880 920 1720 920 {}
N 1720 980 1620 980 {}
N 1620 620 1620 710 {}
N 1620 710 1620 800 {}
N 1620 800 1620 890 {}
N 1620 890 1620 980 {}
N 1620 980 1620 1000 {}
N 2160 620 2420 620 {}
N 2160 890 2280 890 {}
N 2280 890 2420 890 {}
N 2160 800 2280 800 {}
N 2280 800 2420 800 {}
N 2160 710 2280 710 {}
N 2280 710 2420 710 {}
N 2140 860 2140 830 {}
N 2140 830 2280 830 {}
N 2140 770 2140 740 {}
N 2140 740 2280 740 {}
N 2140 680 2140 650 {}
N 2140 650 2280 650 {}
N 2140 590 2420 590 {}
N 2420 590 2420 620 {}
N 2420 620 2420 710 {}
N 2420 710 2420 800 {}
N 2420 800 2420 890 {}
N 2420 890 2420 1000 {}
N 2520 400 2520 560 {}
N 2520 560 2520 720 {}
N 2520 400 2540 400 {}
N 2520 720 2540 720 {}
N 2580 0 2580 340 {}
N 2580 340 2580 370 {}
N 2580 400 2660 400 {}
N 2660 400 2660 340 {}
N 2660 340 2580 340 {}
N 2580 430 2580 480 {}
N 2580 480 2580 690 {}
N 2580 480 2820 480 {}
N 2820 480 2960 480 {}
N 2580 750 2580 830 {}
N 2580 890 2580 1000 {}
N 2580 720 2660 720 {}
N 2660 720 2660 860 {}
N 2580 860 2660 860 {}
N 2660 860 2660 1000 {}
N 2820 0 2820 340 {}
N 2820 340 2820 370 {}
N 2820 400 2900 400 {}
N 2900 400 2900 340 {}
N 2900 340 2820 340 {}
N 2820 430 2820 480 {}
N 2960 400 2960 480 {}
N 2960 480 2960 720 {}
N 2960 400 2980 400 {}
N 2960 720 2980 720 {}
N 3020 0 3020 340 {}
N 3020 340 3020 370 {}
N 3020 400 3100 400 {}
N 3100 400 3100 340 {}
N 3100 340 3020 340 {}
N 3020 430 3020 600 {}
N 3020 600 3020 690 {}
N 3020 600 3180 600 {}
N 3020 750 3020 1000 {}
N 3020 720 3100 720 {}
N 3100 720 3100 1000 {}
T {Two-stage comparator, PMOS input} 40 -120 0 0 0.4 0.4 {}
T {MPOFF 0.42/0.5
standard Vt: an
LVT switch
leaked hot} 50 100 0 0 0.25 0.25 {}
T {MPE, MNE: en_n
inverter, L 0.5 on
the PMOS: low
leakage hot} 400 400 0 0 0.25 0.25 {}
T {MP0 2/8 LVT: long L
for mirror accuracy} 660 200 0 0 0.25 0.25 {}
T {MPT 6/8 LVT: 3x MP0
for the tail} 1040 200 0 0 0.25 0.25 {}
T {MPL 6/8 LVT: 3x MP0
load of the second stage} 1400 200 0 0 0.25 0.25 {}
T {MPA, MPB 40/20 LVT
offset, area x4
L 20 is the model limit
bulk on tail: headroom} 920 440 0 0 0.25 0.25 {}
T {MNOFF 0.42/0.5 standard
Vt: ib to vss when off} 160 800 0 0 0.25 0.25 {}
T {MN0, MN1 LVT:
2/4 and 1/4, half
of ib to MP0} 672 800 0 0 0.25 0.25 {}
T {MNA, MNB 8/20 LVT
offset, area x2.5
low Vgs for o1 range} 920 800 0 0 0.25 0.25 {}
T {MN4 1/1.25 LVT:
W/L of MNB x2,
small gate so o1
slews fast at
low overdrive} 1496 760 0 0 0.25 0.25 {}
T {MPN1, MPN2 0.42/0.5
standard Vt: low
leakage hot} 2600 220 0 0 0.25 0.25 {}
T {MNN1, MNN2: minimum,
logic} 2680 900 0 0 0.25 0.25 {}
T {MPO 0.84/0.5:
drives a gate} 3040 220 0 0 0.25 0.25 {}
T {MNO: minimum} 3120 800 0 0 0.25 0.25 {}
T {RPD 8 x 175 um, 8 MOhm: holds o2
low while the bias is starved; a
junction bounds each inner node} 1700 390 0 0 0.25 0.25 {}
T {MPH2 1/8 LVT, MPH1: 0.2 uA
into o2 while above is high,
so o2 snaps and above
does not chatter} 1720 200 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 0 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 1000 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 40 300 0 0 {name=p3 lab=en}
C {devices/iopin.sym} 40 640 0 1 {name=p4 lab=ib}
C {devices/ipin.sym} 40 520 0 0 {name=p5 lab=vref}
C {devices/ipin.sym} 40 560 0 0 {name=p6 lab=tap}
C {devices/opin.sym} 3180 600 0 0 {name=p7 lab=above}
C {sky130_fd_pr/nfet_01v8.sym} 120 720 0 0 {name=MNOFF W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 720 0 1 {name=MN0 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 720 0 0 {name=MN1 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 220 180 0 0 {name=MPOFF W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 180 0 1 {name=MP0 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 180 0 0 {name=MPT W=6 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 400 0 0 {name=MPB W=40 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 400 0 1 {name=MPA W=40 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 720 0 1 {name=MNA W=8 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 720 0 0 {name=MNB W=8 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 180 0 0 {name=MPL W=6 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 720 0 0 {name=MN4 W=1 L=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1880 620 0 0 {name=RPD1 L=175 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1880 710 0 0 {name=RPD2 L=175 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1880 800 0 0 {name=RPD3 L=175 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1880 890 0 0 {name=RPD4 L=175 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2140 890 2 0 {name=RPD5 L=175 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2140 800 2 0 {name=RPD6 L=175 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2140 710 2 0 {name=RPD7 L=175 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2140 620 2 0 {name=RPD8 L=175 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/diode.sym} 1720 680 0 0 {name=DPD1 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 1720 770 0 0 {name=DPD2 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 1720 860 0 0 {name=DPD3 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 1720 950 0 0 {name=DPD4 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 2280 860 0 0 {name=DPD5 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 2280 770 0 0 {name=DPD6 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 2280 680 0 0 {name=DPD7 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {devices/lab_wire.sym} 1850 650 0 0 {name=lw10 lab=pd1}
C {devices/lab_wire.sym} 1850 740 0 0 {name=lw11 lab=pd2}
C {devices/lab_wire.sym} 1850 830 0 0 {name=lw12 lab=pd3}
C {devices/lab_wire.sym} 1850 920 0 0 {name=lw13 lab=pd4}
C {devices/lab_wire.sym} 2270 830 0 0 {name=lw14 lab=pd5}
C {devices/lab_wire.sym} 2270 740 0 0 {name=lw15 lab=pd6}
C {devices/lab_wire.sym} 2270 650 0 0 {name=lw16 lab=pd7}
C {sky130_fd_pr/pfet_01v8.sym} 2560 400 0 0 {name=MPN1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2800 400 0 0 {name=MPN2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2560 720 0 0 {name=MNN1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2560 860 0 0 {name=MNN2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3000 400 0 0 {name=MPO W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3000 720 0 0 {name=MNO W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 320 330 0 0 {name=MPE W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 430 0 0 {name=MNE W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 560 480 0 0 {name=lw1 lab=pbias}
C {devices/lab_wire.sym} 1020 270 0 0 {name=lw2 lab=tail}
C {devices/lab_wire.sym} 900 620 0 0 {name=lw3 lab=x}
C {devices/lab_wire.sym} 1140 620 0 0 {name=lw4 lab=o1}
C {devices/lab_wire.sym} 1380 520 0 0 {name=lw5 lab=o2}
C {devices/lab_wire.sym} 2910 480 0 0 {name=lw6 lab=nb}
C {devices/lab_wire.sym} 2580 800 0 0 {name=lw7 lab=mid}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 180 0 0 {name=MPH2 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1620 300 0 0 {name=MPH1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 1640 240 0 0 {name=lw9 lab=ph}
C {devices/lab_wire.sym} 440 380 0 0 {name=lw8 lab=en_n}
