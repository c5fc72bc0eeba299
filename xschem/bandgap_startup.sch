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
C {devices/ipin.sym} 0 -240 0 0 {name=p4 lab=vbp}
C {devices/ipin.sym} 0 -220 0 0 {name=p5 lab=vb}
C {devices/ipin.sym} 0 -200 0 0 {name=p6 lab=vq}
C {devices/iopin.sym} 0 -180 0 0 {name=p7 lab=mid}
C {devices/iopin.sym} 0 -160 0 0 {name=p8 lab=sink}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 100 0 0 {name=M1 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 lab=nbn}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 lab=vdd}
T {about 10 nA from the amplifier bias} 260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 100 0 0 {name=M2 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 1 {name=l5 lab=nbn}
C {devices/lab_pin.sym} 680 100 0 0 {name=l6 lab=nbn}
C {devices/lab_pin.sym} 720 130 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 720 100 0 1 {name=l8 lab=vss}
T {tail bias diode} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 100 0 0 {name=M3 W=0.84 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l9 lab=ts}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l10 lab=nbn}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l12 lab=vss}
T {sense tail, 20 nA} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 100 0 0 {name=M4 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 70 0 1 {name=l13 lab=det}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l14 lab=vb}
C {devices/lab_pin.sym} 1720 130 0 1 {name=l15 lab=ts}
C {devices/lab_pin.sym} 1720 100 0 1 {name=l16 lab=vss}
T {senses R1 top} 1760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 100 0 0 {name=M5 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 70 0 1 {name=l17 lab=dy}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l18 lab=vq}
C {devices/lab_pin.sym} 2220 130 0 1 {name=l19 lab=ts}
C {devices/lab_pin.sym} 2220 100 0 1 {name=l20 lab=vss}
T {2x wide: built-in PTAT offset, about a quarter of the R1 drop} 2260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 100 0 0 {name=M6 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 70 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 2680 100 0 0 {name=l22 lab=dy}
C {devices/lab_pin.sym} 2720 130 0 1 {name=l23 lab=dy}
C {devices/lab_pin.sym} 2720 100 0 1 {name=l24 lab=vdd}
T {sense load} 2760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 350 0 0 {name=M7 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 320 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 180 350 0 0 {name=l26 lab=dy}
C {devices/lab_pin.sym} 220 380 0 1 {name=l27 lab=det}
C {devices/lab_pin.sym} 220 350 0 1 {name=l28 lab=vdd}
T {sense load} 260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 350 0 0 {name=M8 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 320 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 680 350 0 0 {name=l30 lab=vbp}
C {devices/lab_pin.sym} 720 380 0 1 {name=l31 lab=det}
C {devices/lab_pin.sym} 720 350 0 1 {name=l32 lab=vdd}
T {pulls det up while the core is at zero} 760 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 350 0 0 {name=M9 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l33 lab=ni}
C {devices/lab_pin.sym} 1180 350 0 0 {name=l34 lab=kick}
C {devices/lab_pin.sym} 1220 380 0 1 {name=l35 lab=nd}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l36 lab=vss}
T {sink switch} 1260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 350 0 0 {name=M10 W=3 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 320 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1680 350 0 0 {name=l38 lab=vbp}
C {devices/lab_pin.sym} 1720 380 0 1 {name=l39 lab=ni}
C {devices/lab_pin.sym} 1720 350 0 1 {name=l40 lab=vdd}
T {limits the sink mirror input} 1760 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 350 0 0 {name=M11 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 320 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 2180 350 0 0 {name=l42 lab=en}
C {devices/lab_pin.sym} 2220 380 0 1 {name=l43 lab=enb}
C {devices/lab_pin.sym} 2220 350 0 1 {name=l44 lab=vdd}
T {enable inverter} 2260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 350 0 0 {name=M12 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 320 0 1 {name=l45 lab=enb}
C {devices/lab_pin.sym} 2680 350 0 0 {name=l46 lab=en}
C {devices/lab_pin.sym} 2720 380 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2720 350 0 1 {name=l48 lab=vss}
T {enable inverter} 2760 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M13 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 180 600 0 0 {name=l50 lab=en}
C {devices/lab_pin.sym} 220 630 0 1 {name=l51 lab=det}
C {devices/lab_pin.sym} 220 600 0 1 {name=l52 lab=vdd}
T {det high while disabled, standard Vth: an LVT one leaks at ff, 125 C} 260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 600 0 0 {name=M14 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 1 {name=l53 lab=nd}
C {devices/lab_pin.sym} 680 600 0 0 {name=l54 lab=nd}
C {devices/lab_pin.sym} 720 630 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 720 600 0 1 {name=l56 lab=vss}
T {sink mirror input} 760 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=M15 W=2.1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l57 lab=sink}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l58 lab=nd}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l60 lab=vss}
T {sink mirror output, pulls the mirror gates down} 1260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 600 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 570 0 1 {name=l61 lab=vbp}
C {devices/lab_pin.sym} 1700 630 0 1 {name=l62 lab=enb}
T {kicks the amplifier bias on at enable} 1760 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 600 0 0 {name=M16 W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 570 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l64 lab=vbp}
C {devices/lab_pin.sym} 2220 630 0 1 {name=l65 lab=nm}
C {devices/lab_pin.sym} 2220 600 0 1 {name=l66 lab=vdd}
T {limits the lift of the first stage output} 2260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 600 0 0 {name=M17 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 570 0 1 {name=l67 lab=nm}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l68 lab=kick}
C {devices/lab_pin.sym} 2720 630 0 1 {name=l69 lab=mid}
C {devices/lab_pin.sym} 2720 600 0 1 {name=l70 lab=vss}
T {follower into the first stage output} 2760 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 850 0 0 {name=M18 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 820 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 180 850 0 0 {name=l72 lab=sink}
C {devices/lab_pin.sym} 220 880 0 1 {name=l73 lab=nc}
C {devices/lab_pin.sym} 220 850 0 1 {name=l74 lab=vdd}
T {copy of the core current, L of the core mirror} 260 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 850 0 0 {name=M19 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 820 0 1 {name=l75 lab=nc}
C {devices/lab_pin.sym} 680 850 0 0 {name=l76 lab=nc}
C {devices/lab_pin.sym} 720 880 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 720 850 0 1 {name=l78 lab=vss}
T {core copy diode} 760 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 850 0 0 {name=M20 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 820 0 1 {name=l79 lab=det}
C {devices/lab_pin.sym} 1180 850 0 0 {name=l80 lab=nc}
C {devices/lab_pin.sym} 1220 880 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1220 850 0 1 {name=l82 lab=vss}
T {holds det low while the core carries current} 1260 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 850 0 0 {name=M21 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 820 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1680 850 0 0 {name=l84 lab=det}
C {devices/lab_pin.sym} 1720 880 0 1 {name=l85 lab=detb}
C {devices/lab_pin.sym} 1720 850 0 1 {name=l86 lab=vdd}
T {weak pull-up: low trip point} 1760 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 850 0 0 {name=M22 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 820 0 1 {name=l87 lab=detb}
C {devices/lab_pin.sym} 2180 850 0 0 {name=l88 lab=det}
C {devices/lab_pin.sym} 2220 880 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 2220 850 0 1 {name=l90 lab=vss}
T {squares det, off at its low level} 2260 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 850 0 0 {name=M23 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 820 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 2680 850 0 0 {name=l92 lab=detb}
C {devices/lab_pin.sym} 2720 880 0 1 {name=l93 lab=kick}
C {devices/lab_pin.sym} 2720 850 0 1 {name=l94 lab=vdd}
T {kick driver} 2760 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=M24 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l95 lab=kick}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l96 lab=detb}
C {devices/lab_pin.sym} 220 1130 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 220 1100 0 1 {name=l98 lab=vss}
T {kick driver} 260 1040 0 0 0.2 0.2 {}
