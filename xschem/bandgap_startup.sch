v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bandgap start-up} 0 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -280 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -260 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 0 -240 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} 0 -220 0 0 {name=p5 lab=vb}
C {devices/ipin.sym} 0 -200 0 0 {name=p6 lab=vq}
C {devices/iopin.sym} 0 -180 0 0 {name=p7 lab=pull}
C {devices/iopin.sym} 0 -160 0 0 {name=p8 lab=sink}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=M1 W=0.42 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l1 lab=ts}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=vbn}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 lab=vss}
T {sense tail, about 20 nA} 260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 100 0 0 {name=M2 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 1 {name=l5 lab=det}
C {devices/lab_pin.sym} 680 100 0 0 {name=l6 lab=vb}
C {devices/lab_pin.sym} 720 130 0 1 {name=l7 lab=ts}
C {devices/lab_pin.sym} 720 100 0 1 {name=l8 lab=vss}
T {senses R1 top} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 100 0 0 {name=M3 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l9 lab=dy}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l10 lab=vq}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l11 lab=ts}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l12 lab=vss}
T {2x wide: built-in PTAT offset, about a quarter of the R1 drop} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 100 0 0 {name=M4 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 70 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l14 lab=dy}
C {devices/lab_pin.sym} 1720 130 0 1 {name=l15 lab=dy}
C {devices/lab_pin.sym} 1720 100 0 1 {name=l16 lab=vdd}
T {sense load} 1760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 100 0 0 {name=M5 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 70 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l18 lab=dy}
C {devices/lab_pin.sym} 2220 130 0 1 {name=l19 lab=det}
C {devices/lab_pin.sym} 2220 100 0 1 {name=l20 lab=vdd}
T {sense load} 2260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 100 0 0 {name=M6 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 70 0 1 {name=l21 lab=pb}
C {devices/lab_pin.sym} 2680 100 0 0 {name=l22 lab=vbn}
C {devices/lab_pin.sym} 2720 130 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2720 100 0 1 {name=l24 lab=vss}
T {local pull-up bias} 2760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 350 0 0 {name=M7 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 320 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 180 350 0 0 {name=l26 lab=pb}
C {devices/lab_pin.sym} 220 380 0 1 {name=l27 lab=pb}
C {devices/lab_pin.sym} 220 350 0 1 {name=l28 lab=vdd}
T {pull-up bias diode, follows vdd} 260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 350 0 0 {name=M8 W=1.26 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 320 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 680 350 0 0 {name=l30 lab=pb}
C {devices/lab_pin.sym} 720 380 0 1 {name=l31 lab=det}
C {devices/lab_pin.sym} 720 350 0 1 {name=l32 lab=vdd}
T {pulls det up while the core is at zero} 760 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 350 0 0 {name=M9 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1180 350 0 0 {name=l34 lab=en}
C {devices/lab_pin.sym} 1220 380 0 1 {name=l35 lab=det}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l36 lab=vdd}
T {det high while disabled, standard Vth: an LVT one leaks at ff, 125 C} 1260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 350 0 0 {name=M10 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 320 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1680 350 0 0 {name=l38 lab=sink}
C {devices/lab_pin.sym} 1720 380 0 1 {name=l39 lab=nc}
C {devices/lab_pin.sym} 1720 350 0 1 {name=l40 lab=vdd}
T {copy of the core current, L of the core mirror} 1760 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 350 0 0 {name=M11 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 320 0 1 {name=l41 lab=nc}
C {devices/lab_pin.sym} 2180 350 0 0 {name=l42 lab=nc}
C {devices/lab_pin.sym} 2220 380 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 2220 350 0 1 {name=l44 lab=vss}
T {core copy diode} 2260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 350 0 0 {name=M12 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 320 0 1 {name=l45 lab=det}
C {devices/lab_pin.sym} 2680 350 0 0 {name=l46 lab=nc}
C {devices/lab_pin.sym} 2720 380 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2720 350 0 1 {name=l48 lab=vss}
T {holds det low while the core carries current} 2760 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M13 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 180 600 0 0 {name=l50 lab=det}
C {devices/lab_pin.sym} 220 630 0 1 {name=l51 lab=detb}
C {devices/lab_pin.sym} 220 600 0 1 {name=l52 lab=vdd}
T {weak pull-up: low trip point} 260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=M14 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 1 {name=l53 lab=detb}
C {devices/lab_pin.sym} 680 600 0 0 {name=l54 lab=det}
C {devices/lab_pin.sym} 720 630 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 720 600 0 1 {name=l56 lab=vss}
T {squares det, off at its low level} 760 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M15 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l58 lab=detb}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l59 lab=kick}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l60 lab=vdd}
T {kick driver} 1260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 600 0 0 {name=M16 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 570 0 1 {name=l61 lab=kick}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l62 lab=detb}
C {devices/lab_pin.sym} 1720 630 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1720 600 0 1 {name=l64 lab=vss}
T {kick driver} 1760 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 600 0 0 {name=M17 W=30 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 570 0 1 {name=l65 lab=sink}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l66 lab=vbn}
C {devices/lab_pin.sym} 2220 630 0 1 {name=l67 lab=ks}
C {devices/lab_pin.sym} 2220 600 0 1 {name=l68 lab=vss}
T {kick sink from the mirror gates} 2260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 600 0 0 {name=M18 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 570 0 1 {name=l69 lab=ks}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l70 lab=kick}
C {devices/lab_pin.sym} 2720 630 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2720 600 0 1 {name=l72 lab=vss}
T {sink switch} 2760 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 850 0 0 {name=M20 W=6 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 820 0 1 {name=l73 lab=pull}
C {devices/lab_pin.sym} 180 850 0 0 {name=l74 lab=vbn}
C {devices/lab_pin.sym} 220 880 0 1 {name=l75 lab=ks}
C {devices/lab_pin.sym} 220 850 0 1 {name=l76 lab=vss}
T {pulls the amplifier diode node down during the kick} 260 790 0 0 0.2 0.2 {}
