v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage comparator, PMOS input} 0 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -280 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -260 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -240 0 0 {name=p3 lab=en}
C {devices/iopin.sym} 0 -220 0 0 {name=p4 lab=ib}
C {devices/ipin.sym} 0 -200 0 0 {name=p5 lab=vref}
C {devices/ipin.sym} 0 -180 0 0 {name=p6 lab=tap}
C {devices/opin.sym} 0 -160 0 0 {name=p7 lab=above}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN0 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=ib}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {diode: terminates ib} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MN1 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=pbias}
C {devices/lab_pin.sym} 320 30 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=ib}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {half of ib: saves current} 360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNOFF W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=ib}
C {devices/lab_pin.sym} 620 30 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=en_n}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {off: bias to vss, low leakage} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MP0 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l14 lab=pbias}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l15 lab=pbias}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l16 lab=vdd}
T {long L: mirror accuracy} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MPOFF W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l18 lab=pbias}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l19 lab=en}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l20 lab=vdd}
T {L 0.5: low leakage hot} 360 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=MPT W=6 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l22 lab=tail}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l23 lab=pbias}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l24 lab=vdd}
T {3x: tail 0.3 uA, low Vdsat} 660 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -200 0 0 {name=MPA W=20 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l25 lab=tail}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l26 lab=o1}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l27 lab=tap}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l28 lab=tail}
T {area: offset, body tied: headroom} 960 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -200 0 0 {name=MPB W=20 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l29 lab=tail}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l30 lab=x}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l31 lab=vref}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l32 lab=tail}
T {area: offset, body tied: headroom} 1260 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=MNA W=4 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l33 lab=x}
C {devices/lab_pin.sym} 920 30 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 880 0 0 0 {name=l35 lab=x}
C {devices/lab_pin.sym} 920 0 0 1 {name=l36 lab=vss}
T {area: offset, low Vgs for o1 range} 960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MNB W=4 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l37 lab=o1}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l39 lab=x}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l40 lab=vss}
T {area: offset, low Vgs for o1 range} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -200 0 0 {name=MPL W=6 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l42 lab=o2}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l43 lab=pbias}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l44 lab=vdd}
T {3x: 0.3 uA load} 1560 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=MN4 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l45 lab=o2}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l47 lab=o1}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l48 lab=vss}
T {density of MNB, small gate} 1560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 0 0 0 {name=RPD L=1400 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l49 lab=o2}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l51 lab=vss}
T {8 Mohm: o2 low when load current starved} 1840 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -200 0 0 {name=MPN1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -230 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 2120 -170 0 1 {name=l53 lab=nb}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l54 lab=o2}
C {devices/lab_pin.sym} 2120 -200 0 1 {name=l55 lab=vdd}
T {L 0.5: low leakage hot} 2160 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -200 0 0 {name=MPN2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -230 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 2420 -170 0 1 {name=l57 lab=nb}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l58 lab=en}
C {devices/lab_pin.sym} 2420 -200 0 1 {name=l59 lab=vdd}
T {L 0.5: low leakage hot} 2460 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MNN1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l60 lab=nb}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l61 lab=mid}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l62 lab=o2}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l63 lab=vss}
T {min size: logic} 2160 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MNN2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l64 lab=mid}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l66 lab=en}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l67 lab=vss}
T {min size: logic} 2460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -200 0 0 {name=MPO W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -230 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 2720 -170 0 1 {name=l69 lab=above}
C {devices/lab_pin.sym} 2680 -200 0 0 {name=l70 lab=nb}
C {devices/lab_pin.sym} 2720 -200 0 1 {name=l71 lab=vdd}
T {drives a gate, low leakage} 2760 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=MNO W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l72 lab=above}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l74 lab=nb}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l75 lab=vss}
T {min size: logic} 2760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -200 0 0 {name=MPE W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -230 0 1 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 3020 -170 0 1 {name=l77 lab=en_n}
C {devices/lab_pin.sym} 2980 -200 0 0 {name=l78 lab=en}
C {devices/lab_pin.sym} 3020 -200 0 1 {name=l79 lab=vdd}
T {L 0.5: low leakage hot} 3060 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MNE W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l80 lab=en_n}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l82 lab=en}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l83 lab=vss}
T {min size: logic} 3060 -10 0 0 0.2 0.2 {}
