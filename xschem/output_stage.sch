v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reset output stage} 0 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -280 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -260 0 0 {name=p3 lab=hold}
C {devices/opin.sym} 0 -240 0 0 {name=p4 lab=rst_n}
T {M3 keeps hold high while rst_n is low, and turns off once released} 300 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=M1 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l1 lab=rst_n}
C {devices/lab_pin.sym} 220 130 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 180 100 0 0 {name=l3 lab=hold}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 lab=vss}
T {LVT: holds rst_n low from 0.9 V} 260 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 100 0 0 {name=M2 W=3 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 620 130 0 1 {name=l6 lab=rst_n}
C {devices/lab_pin.sym} 580 100 0 0 {name=l7 lab=hold}
C {devices/lab_pin.sym} 620 100 0 1 {name=l8 lab=vdd}
T {W 3: drives 0.5 pF, L 1 for leakage} 660 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 100 0 0 {name=M3 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l10 lab=hold}
C {devices/lab_pin.sym} 980 100 0 0 {name=l11 lab=rst_n}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l12 lab=vdd}
T {weak keeper: off once released} 1060 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 100 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 70 0 1 {name=l13 lab=hold}
C {devices/lab_pin.sym} 1400 130 0 1 {name=l14 lab=vdd}
T {about 0.2 pF: hold follows a supply ramp} 1460 90 0 0 0.2 0.2 {}
