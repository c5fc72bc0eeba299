* Parts of the bench
xdut vdd 0 out demo_core
