Bench of a leaf alone

xleaf vdd 0 out demo_leaf
vsup vdd 0 1.8
.end
