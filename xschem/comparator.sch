v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 40 0 240 0 {}
N 240 0 560 0 {}
N 560 0 1020 0 {}
N 1020 0 1380 0 {}
N 1380 0 1640 0 {}
N 1640 0 1820 0 {}
N 1640 0 1640 150 {}
N 1640 210 1640 270 {}
N 1640 330 1640 560 {}
N 1640 180 1700 180 {}
N 1640 300 1700 300 {}
N 1580 180 1600 180 {}
N 1580 300 1600 300 {}
N 1820 0 2060 0 {}
N 2060 0 2260 0 {}
N 2260 0 2620 0 {}
N 2620 0 2780 0 {}
N 40 1000 140 1000 {}
N 140 1000 420 1000 {}
N 420 1000 560 1000 {}
N 560 1000 900 1000 {}
N 900 1000 1140 1000 {}
N 1140 1000 1380 1000 {}
N 1380 1000 1600 1000 {}
N 1600 1000 1820 1000 {}
N 1820 1000 2260 1000 {}
N 2260 1000 2620 1000 {}
N 2620 1000 2780 1000 {}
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
N 140 720 220 720 {}
N 420 720 320 720 {}
N 560 720 660 720 {}
N 240 0 240 150 {}
N 560 0 560 150 {}
N 240 210 240 260 {}
N 240 260 560 260 {}
N 560 210 560 260 {}
N 560 260 560 290 {}
N 560 290 560 690 {}
N 600 180 640 180 {}
N 640 180 980 180 {}
N 640 180 640 290 {}
N 640 290 560 290 {}
N 240 180 320 180 {}
N 560 180 460 180 {}
N 1020 0 1020 150 {}
N 1020 210 1020 300 {}
N 1020 300 1020 400 {}
N 900 300 1020 300 {}
N 1020 300 1140 300 {}
N 900 300 900 370 {}
N 1140 300 1140 370 {}
N 900 400 1020 400 {}
N 1020 400 1140 400 {}
N 1020 180 1120 180 {}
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
N 1320 720 1360 720 {}
N 900 750 900 1000 {}
N 1140 750 1140 1000 {}
N 900 720 800 720 {}
N 1140 720 1240 720 {}
N 1380 0 1380 150 {}
N 1380 210 1380 560 {}
N 1380 560 1380 690 {}
N 1380 560 1600 560 {}
N 1600 560 1640 560 {}
N 1640 560 1760 560 {}
N 1600 560 1600 690 {}
N 1380 750 1380 1000 {}
N 1600 750 1600 780 {}
N 1600 780 1600 1000 {}
N 1580 720 1560 720 {}
N 1560 720 1560 780 {}
N 1560 780 1600 780 {}
N 1380 180 1480 180 {}
N 1380 720 1480 720 {}
N 1760 400 1760 560 {}
N 1760 560 1760 720 {}
N 1760 400 1780 400 {}
N 1760 720 1780 720 {}
N 1820 0 1820 370 {}
N 2060 0 2060 370 {}
N 1820 430 1820 480 {}
N 1820 480 1820 690 {}
N 2060 430 2060 480 {}
N 1820 480 2060 480 {}
N 2060 480 2200 480 {}
N 1820 750 1820 830 {}
N 1820 890 1820 1000 {}
N 1820 400 1900 400 {}
N 2060 400 2140 400 {}
N 1820 720 1900 720 {}
N 1820 860 1900 860 {}
N 2200 400 2200 480 {}
N 2200 480 2200 720 {}
N 2200 400 2220 400 {}
N 2200 720 2220 720 {}
N 2260 0 2260 370 {}
N 2260 430 2260 600 {}
N 2260 600 2260 690 {}
N 2260 600 2420 600 {}
N 2260 750 2260 1000 {}
N 2260 400 2340 400 {}
N 2260 720 2340 720 {}
N 2540 400 2540 560 {}
N 2540 560 2540 720 {}
N 2540 400 2580 400 {}
N 2540 720 2580 720 {}
N 2500 560 2540 560 {}
N 2620 0 2620 370 {}
N 2620 430 2620 560 {}
N 2620 560 2620 690 {}
N 2620 560 2760 560 {}
N 2620 750 2620 1000 {}
N 2620 400 2700 400 {}
N 2620 720 2700 720 {}
T {Two-stage comparator, PMOS input} 40 -120 0 0 0.4 0.4 {}
T {MPOFF 0.42/0.5 standard Vt:
an LVT switch leaked hot} 260 40 0 0 0.25 0.25 {}
T {MP0 2/8 LVT: long L
for mirror accuracy} 580 40 0 0 0.25 0.25 {}
T {MPT 6/8 LVT: 3x MP0
for the tail} 1040 40 0 0 0.25 0.25 {}
T {MPL 6/8 LVT: 3x MP0
load of the second stage} 1400 40 0 0 0.25 0.25 {}
T {MPA, MPB 40/20 LVT
offset, area x4
L 20 is the model limit
bulk on tail: headroom} 920 440 0 0 0.25 0.25 {}
T {MNOFF 0.42/0.5 standard Vt:
ib to vss when off} 160 800 0 0 0.25 0.25 {}
T {MN0, MN1 2/4, 1/4 LVT:
half of ib to MP0} 580 800 0 0 0.25 0.25 {}
T {MNA, MNB 8/20 LVT
offset, area x2.5
low Vgs for o1 range} 920 800 0 0 0.25 0.25 {}
T {MN4 1/1.25 LVT: W/L of
MNB x2, small gate so o1
slews fast at low overdrive} 1400 800 0 0 0.25 0.25 {}
T {RPD 8 MOhm: holds o2
low when the bias
is starved} 1620 800 0 0 0.25 0.25 {}
T {MPN1, MPN2 0.42/0.5
standard Vt: low
leakage hot} 1840 220 0 0 0.25 0.25 {}
T {MNN1, MNN2: minimum,
logic} 1840 920 0 0 0.25 0.25 {}
T {MPO 0.84/0.5:
drives a gate} 2280 220 0 0 0.25 0.25 {}
T {MNO: minimum} 2280 800 0 0 0.25 0.25 {}
T {MPE, MNE: en_n inverter
L 0.5 on the PMOS: low
leakage hot} 2640 220 0 0 0.25 0.25 {}
C {devices/iopin.sym} 40 0 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 1000 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 120 380 0 0 {name=p3 lab=en}
C {devices/iopin.sym} 40 640 0 1 {name=p4 lab=ib}
C {devices/ipin.sym} 120 420 0 0 {name=p5 lab=vref}
C {devices/ipin.sym} 120 460 0 0 {name=p6 lab=tap}
C {devices/opin.sym} 2420 600 0 0 {name=p7 lab=above}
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
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 720 0 0 {name=RPD L=1400 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MPN1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2040 400 0 0 {name=MPN2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 720 0 0 {name=MNN1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 860 0 0 {name=MNN2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2240 400 0 0 {name=MPO W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2240 720 0 0 {name=MNO W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2600 400 0 0 {name=MPE W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2600 720 0 0 {name=MNE W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 100 720 0 0 {name=l1 lab=en_n}
C {devices/lab_pin.sym} 220 720 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 320 720 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 660 720 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 200 180 0 0 {name=l5 lab=en}
C {devices/lab_pin.sym} 320 180 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 460 180 0 0 {name=l7 lab=vdd}
C {devices/lab_wire.sym} 560 480 0 0 {name=lw1 lab=pbias}
C {devices/lab_pin.sym} 1120 180 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 860 400 0 0 {name=l9 lab=vref}
C {devices/lab_pin.sym} 1180 400 0 1 {name=l10 lab=tap}
C {devices/lab_wire.sym} 1020 270 0 0 {name=lw2 lab=tail}
C {devices/lab_pin.sym} 800 720 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1240 720 0 1 {name=l12 lab=vss}
C {devices/lab_wire.sym} 900 560 0 0 {name=lw3 lab=x}
C {devices/lab_wire.sym} 1140 560 0 0 {name=lw4 lab=o1}
C {devices/lab_pin.sym} 1340 180 0 0 {name=l13 lab=pbias}
C {devices/lab_pin.sym} 1480 180 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 1480 720 0 1 {name=l15 lab=vss}
C {devices/lab_wire.sym} 1380 520 0 0 {name=lw5 lab=o2}
C {devices/lab_pin.sym} 1900 400 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l17 lab=en}
C {devices/lab_pin.sym} 2140 400 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 1900 720 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1780 860 0 0 {name=l20 lab=en}
C {devices/lab_pin.sym} 1900 860 0 1 {name=l21 lab=vss}
C {devices/lab_wire.sym} 2150 480 0 0 {name=lw6 lab=nb}
C {devices/lab_wire.sym} 1820 800 0 0 {name=lw7 lab=mid}
C {devices/lab_pin.sym} 2340 400 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 2340 720 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2500 560 0 0 {name=l24 lab=en}
C {devices/lab_pin.sym} 2760 560 0 1 {name=l25 lab=en_n}
C {devices/lab_pin.sym} 2700 400 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 2700 720 0 1 {name=l27 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 180 0 0 {name=MPH2 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1620 300 0 0 {name=MPH1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 180 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1700 300 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1580 180 0 0 {name=l42 lab=pbias}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l43 lab=nb}
C {devices/lab_wire.sym} 1640 240 0 0 {name=lw9 lab=ph}
T {MPH2 1/8 LVT, MPH1: 0.2 uA
into o2 while above is high,
so o2 snaps and above
does not chatter} 1720 60 0 0 0.2 0.2 {}
