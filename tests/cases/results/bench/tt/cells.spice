* The cells of bench bench
* demo_core, extracted by Magic
.subckt demo_core vdd vss out
X0 out vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
