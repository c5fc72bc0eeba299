v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Qualification logic and reset latch} 0 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -280 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -260 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 0 -240 0 0 {name=p4 lab=ok}
C {devices/ipin.sym} 0 -220 0 0 {name=p5 lab=sdone}
C {devices/ipin.sym} 0 -200 0 0 {name=p6 lab=rdone}
C {devices/ipin.sym} 0 -180 0 0 {name=p7 lab=above}
C {devices/opin.sym} 0 -160 0 0 {name=p8 lab=sclr}
C {devices/opin.sym} 0 -140 0 0 {name=p9 lab=rclr}
C {devices/opin.sym} 0 -120 0 0 {name=p10 lab=fall}
C {devices/opin.sym} 0 -100 0 0 {name=p11 lab=hold}
T {hold = NAND(ok, trip, released) and released = NAND(setb, hold) form the latch} 300 -340 0 0 0.3 0.3 {}
T {ok low or trip low sets hold directly, so reset dominates} 300 -310 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 100 0 0 {name=MAP1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 220 130 0 1 {name=l2 lab=sclr}
C {devices/lab_pin.sym} 180 100 0 0 {name=l3 lab=en}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 lab=vdd}
T {LVT: works near 1.0 V, L 1 for leakage} 260 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 100 0 0 {name=MAP2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 620 130 0 1 {name=l6 lab=sclr}
C {devices/lab_pin.sym} 580 100 0 0 {name=l7 lab=ok}
C {devices/lab_pin.sym} 620 100 0 1 {name=l8 lab=vdd}
T {LVT: works near 1.0 V, L 1 for leakage} 660 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MAN1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l9 lab=sclr}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l10 lab=ma_1}
C {devices/lab_pin.sym} 980 100 0 0 {name=l11 lab=en}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l12 lab=vss}
T {L 0.5: low leakage} 1060 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MAN2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l13 lab=ma_1}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l15 lab=ok}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l16 lab=vss}
T {L 0.5: low leakage} 1460 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 300 0 0 {name=MBP1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 220 330 0 1 {name=l18 lab=rclr}
C {devices/lab_pin.sym} 180 300 0 0 {name=l19 lab=en}
C {devices/lab_pin.sym} 220 300 0 1 {name=l20 lab=vdd}
T {LVT: works near 1.0 V, L 1 for leakage} 260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 300 0 0 {name=MBP2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 620 330 0 1 {name=l22 lab=rclr}
C {devices/lab_pin.sym} 580 300 0 0 {name=l23 lab=ok}
C {devices/lab_pin.sym} 620 300 0 1 {name=l24 lab=vdd}
T {LVT: works near 1.0 V, L 1 for leakage} 660 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 300 0 0 {name=MBP3 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l26 lab=rclr}
C {devices/lab_pin.sym} 980 300 0 0 {name=l27 lab=above}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l28 lab=vdd}
T {LVT: works near 1.0 V, L 1 for leakage} 1060 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MBN1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l29 lab=rclr}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l30 lab=mb_1}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l31 lab=en}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l32 lab=vss}
T {W 1: three in series} 1460 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MBN2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 1 {name=l33 lab=mb_1}
C {devices/lab_pin.sym} 220 530 0 1 {name=l34 lab=mb_2}
C {devices/lab_pin.sym} 180 500 0 0 {name=l35 lab=ok}
C {devices/lab_pin.sym} 220 500 0 1 {name=l36 lab=vss}
T {W 1: three in series} 260 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MBN3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 1 {name=l37 lab=mb_2}
C {devices/lab_pin.sym} 620 530 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 580 500 0 0 {name=l39 lab=above}
C {devices/lab_pin.sym} 620 500 0 1 {name=l40 lab=vss}
T {W 1: three in series} 660 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 500 0 0 {name=MCP1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l42 lab=armed}
C {devices/lab_pin.sym} 980 500 0 0 {name=l43 lab=rclr}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l44 lab=vdd}
T {LVT: works near 1.0 V, L 1 for leakage} 1060 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=MCN1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 470 0 1 {name=l45 lab=armed}
C {devices/lab_pin.sym} 1420 530 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l47 lab=rclr}
C {devices/lab_pin.sym} 1420 500 0 1 {name=l48 lab=vss}
T {min W, L 0.5: low leakage} 1460 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 700 0 0 {name=MDP1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 220 730 0 1 {name=l50 lab=setb}
C {devices/lab_pin.sym} 180 700 0 0 {name=l51 lab=armed}
C {devices/lab_pin.sym} 220 700 0 1 {name=l52 lab=vdd}
T {LVT: works near 1.0 V, L 1 for leakage} 260 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 700 0 0 {name=MDP2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 670 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 620 730 0 1 {name=l54 lab=setb}
C {devices/lab_pin.sym} 580 700 0 0 {name=l55 lab=sdone}
C {devices/lab_pin.sym} 620 700 0 1 {name=l56 lab=vdd}
T {LVT: works near 1.0 V, L 1 for leakage} 660 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 700 0 0 {name=MDP3 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 670 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1020 730 0 1 {name=l58 lab=setb}
C {devices/lab_pin.sym} 980 700 0 0 {name=l59 lab=rdone}
C {devices/lab_pin.sym} 1020 700 0 1 {name=l60 lab=vdd}
T {LVT: works near 1.0 V, L 1 for leakage} 1060 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=MDN1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 670 0 1 {name=l61 lab=setb}
C {devices/lab_pin.sym} 1420 730 0 1 {name=l62 lab=md_1}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l63 lab=armed}
C {devices/lab_pin.sym} 1420 700 0 1 {name=l64 lab=vss}
T {W 1: three in series} 1460 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=MDN2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 1 {name=l65 lab=md_1}
C {devices/lab_pin.sym} 220 930 0 1 {name=l66 lab=md_2}
C {devices/lab_pin.sym} 180 900 0 0 {name=l67 lab=sdone}
C {devices/lab_pin.sym} 220 900 0 1 {name=l68 lab=vss}
T {W 1: three in series} 260 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MDN3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 1 {name=l69 lab=md_2}
C {devices/lab_pin.sym} 620 930 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 580 900 0 0 {name=l71 lab=rdone}
C {devices/lab_pin.sym} 620 900 0 1 {name=l72 lab=vss}
T {W 1: three in series} 660 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 900 0 0 {name=MEP1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 870 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1020 930 0 1 {name=l74 lab=below}
C {devices/lab_pin.sym} 980 900 0 0 {name=l75 lab=above}
C {devices/lab_pin.sym} 1020 900 0 1 {name=l76 lab=vdd}
T {LVT: works near 1.0 V, L 1 for leakage} 1060 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 900 0 0 {name=MEN1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 870 0 1 {name=l77 lab=below}
C {devices/lab_pin.sym} 1420 930 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l79 lab=above}
C {devices/lab_pin.sym} 1420 900 0 1 {name=l80 lab=vss}
T {min W, L 0.5: low leakage} 1460 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1100 0 0 {name=MFP1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 220 1130 0 1 {name=l82 lab=trip}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l83 lab=en}
C {devices/lab_pin.sym} 220 1100 0 1 {name=l84 lab=vdd}
T {LVT: works near 1.0 V, L 1 for leakage} 260 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1100 0 0 {name=MFP2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 620 1130 0 1 {name=l86 lab=trip}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l87 lab=sdone}
C {devices/lab_pin.sym} 620 1100 0 1 {name=l88 lab=vdd}
T {LVT: works near 1.0 V, L 1 for leakage} 660 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1100 0 0 {name=MFP3 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1070 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1020 1130 0 1 {name=l90 lab=trip}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l91 lab=below}
C {devices/lab_pin.sym} 1020 1100 0 1 {name=l92 lab=vdd}
T {LVT: works near 1.0 V, L 1 for leakage} 1060 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1100 0 0 {name=MFN1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1070 0 1 {name=l93 lab=trip}
C {devices/lab_pin.sym} 1420 1130 0 1 {name=l94 lab=mf_1}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l95 lab=en}
C {devices/lab_pin.sym} 1420 1100 0 1 {name=l96 lab=vss}
T {W 1: three in series} 1460 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1300 0 0 {name=MFN2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1270 0 1 {name=l97 lab=mf_1}
C {devices/lab_pin.sym} 220 1330 0 1 {name=l98 lab=mf_2}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l99 lab=sdone}
C {devices/lab_pin.sym} 220 1300 0 1 {name=l100 lab=vss}
T {W 1: three in series} 260 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=MFN3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l101 lab=mf_2}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l103 lab=below}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l104 lab=vss}
T {W 1: three in series} 660 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1300 0 0 {name=MGP1 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1270 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1020 1330 0 1 {name=l106 lab=hold}
C {devices/lab_pin.sym} 980 1300 0 0 {name=l107 lab=ok}
C {devices/lab_pin.sym} 1020 1300 0 1 {name=l108 lab=vdd}
T {LVT: works near 1.0 V, L 2 for leakage} 1060 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1300 0 0 {name=MGP2 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1270 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1420 1330 0 1 {name=l110 lab=hold}
C {devices/lab_pin.sym} 1380 1300 0 0 {name=l111 lab=trip}
C {devices/lab_pin.sym} 1420 1300 0 1 {name=l112 lab=vdd}
T {LVT: works near 1.0 V, L 2 for leakage} 1460 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1500 0 0 {name=MGP3 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1470 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 220 1530 0 1 {name=l114 lab=hold}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l115 lab=released}
C {devices/lab_pin.sym} 220 1500 0 1 {name=l116 lab=vdd}
T {LVT: works near 1.0 V, L 2 for leakage} 260 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=MGN1 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 1 {name=l117 lab=hold}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l118 lab=mg_1}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l119 lab=ok}
C {devices/lab_pin.sym} 620 1500 0 1 {name=l120 lab=vss}
T {W 3: beats the output stage keeper} 660 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1500 0 0 {name=MGN2 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1470 0 1 {name=l121 lab=mg_1}
C {devices/lab_pin.sym} 1020 1530 0 1 {name=l122 lab=mg_2}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l123 lab=trip}
C {devices/lab_pin.sym} 1020 1500 0 1 {name=l124 lab=vss}
T {W 3: beats the output stage keeper} 1060 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1500 0 0 {name=MGN3 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1470 0 1 {name=l125 lab=mg_2}
C {devices/lab_pin.sym} 1420 1530 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l127 lab=released}
C {devices/lab_pin.sym} 1420 1500 0 1 {name=l128 lab=vss}
T {W 3: beats the output stage keeper} 1460 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1700 0 0 {name=MHP1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1670 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 220 1730 0 1 {name=l130 lab=released}
C {devices/lab_pin.sym} 180 1700 0 0 {name=l131 lab=setb}
C {devices/lab_pin.sym} 220 1700 0 1 {name=l132 lab=vdd}
T {LVT: works near 1.0 V, L 1 for leakage} 260 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1700 0 0 {name=MHP2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1670 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 620 1730 0 1 {name=l134 lab=released}
C {devices/lab_pin.sym} 580 1700 0 0 {name=l135 lab=hold}
C {devices/lab_pin.sym} 620 1700 0 1 {name=l136 lab=vdd}
T {LVT: works near 1.0 V, L 1 for leakage} 660 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1700 0 0 {name=MHN1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1670 0 1 {name=l137 lab=released}
C {devices/lab_pin.sym} 1020 1730 0 1 {name=l138 lab=mh_1}
C {devices/lab_pin.sym} 980 1700 0 0 {name=l139 lab=setb}
C {devices/lab_pin.sym} 1020 1700 0 1 {name=l140 lab=vss}
T {W 1: two in series} 1060 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1700 0 0 {name=MHN2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1670 0 1 {name=l141 lab=mh_1}
C {devices/lab_pin.sym} 1420 1730 0 1 {name=l142 lab=vss}
C {devices/lab_pin.sym} 1380 1700 0 0 {name=l143 lab=hold}
C {devices/lab_pin.sym} 1420 1700 0 1 {name=l144 lab=vss}
T {W 1: two in series} 1460 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1900 0 0 {name=MIP1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1870 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 220 1930 0 1 {name=l146 lab=fall}
C {devices/lab_pin.sym} 180 1900 0 0 {name=l147 lab=hold}
C {devices/lab_pin.sym} 220 1900 0 1 {name=l148 lab=vdd}
T {LVT: works near 1.0 V, L 1 for leakage} 260 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1900 0 0 {name=MIN1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1870 0 1 {name=l149 lab=fall}
C {devices/lab_pin.sym} 620 1930 0 1 {name=l150 lab=vss}
C {devices/lab_pin.sym} 580 1900 0 0 {name=l151 lab=hold}
C {devices/lab_pin.sym} 620 1900 0 1 {name=l152 lab=vss}
T {min W, L 0.5: low leakage} 660 1890 0 0 0.2 0.2 {}
