* The cells of bench brownout
* threshold_core, extracted by Magic
.subckt threshold_core vdd vss
.ends
* qualify
.subckt qualify vdd vss
.ends
