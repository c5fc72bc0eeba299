* The cells of bench current_supply
* threshold_core, extracted by Magic
.subckt threshold_core vdd vss
.ends
