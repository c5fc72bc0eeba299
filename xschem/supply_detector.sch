v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Supply detector, PMOS diode against resistor} 0 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -280 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -260 0 0 {name=p2 lab=vss}
C {devices/opin.sym} 0 -240 0 0 {name=p3 lab=ok}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MP1 W=0.75 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l2 lab=sense}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 lab=sense}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {diode: sets the trip} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 0 0 0 {name=RMAIN L=1049.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l5 lab=sense}
C {devices/lab_pin.sym} 0 30 0 1 {name=l6 lab=foot}
C {devices/lab_pin.sym} -20 0 0 0 {name=l7 lab=vss}
T {load: current and trip} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 200 0 0 {name=RHYST L=349.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 1 {name=l8 lab=foot}
C {devices/lab_pin.sym} 0 230 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=vss}
T {shorted below trip: hysteresis} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=MNH W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l11 lab=foot}
C {devices/lab_pin.sym} 320 230 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 280 200 0 0 {name=l13 lab=low}
C {devices/lab_pin.sym} 320 200 0 1 {name=l14 lab=vss}
T {switch: no precision needed} 360 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=MP3 W=0.42 L=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l16 lab=low}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l17 lab=sense}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l18 lab=vdd}
T {0.28 of MP1: current threshold} 360 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN3 W=0.42 L=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l19 lab=low}
C {devices/lab_pin.sym} 320 30 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l21 lab=sense}
C {devices/lab_pin.sym} 320 0 0 1 {name=l22 lab=vss}
T {trips near its threshold voltage} 360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MP5 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l24 lab=ok}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l25 lab=low}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l26 lab=vdd}
T {L 0.5: low leakage hot} 660 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MN5 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l27 lab=ok}
C {devices/lab_pin.sym} 620 30 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 580 0 0 0 {name=l29 lab=low}
C {devices/lab_pin.sym} 620 0 0 1 {name=l30 lab=vss}
T {LVT: ok low from 0.5 V} 660 -10 0 0 0.2 0.2 {}
