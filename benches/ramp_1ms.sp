Leoset power-up on a 1 ms ramp

.include whole.spice

* Slow ramp finds the rising threshold, back to 0 V, then 0 to vdd in 1 ms
vsup sup 0 PWL(0 0 20u 1.40 80u 1.40 300u 1.62 350u 0 400u 0 1400u {vdd} 1450u {vdd})
ren sup en 10k
vsclk sclk_drive 0 0
vsdin sdin_drive 0 0
vload load_drive 0 0

.control
save vdd rst_n i(vmon) xdut.above
tran 20n 1450u 0 1u
set wr_singlescale
set wr_vecnames
let above = v(xdut.above)
let imon = i(vmon)
wrdata wave.txt vdd rst_n imon above
echo slow_start 80e-6 > checks.txt
echo slow_end 300e-6 >> checks.txt
echo fast_start 395e-6 >> checks.txt
.endc
.end
