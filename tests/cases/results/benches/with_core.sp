Bench that reaches the drawn cell through an include

.include parts.spice
vsup vdd 0 1.8
.end
