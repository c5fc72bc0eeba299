Leoset power-up on a 10 us ramp

.include whole.spice

* Slow ramp finds the rising threshold, back to 0 V, then 0 to vdd in 10 us
* Fall back to 0 V over 50 us: a 10 us fall leaves inner nodes 0.2 V below ground, and at
* ss, -40 C ngspice then loses its time step where the supply reaches 0 V
vsup sup 0 PWL(0 0 20u 1.40 80u 1.40 300u 1.62 350u 0 400u 0 410u {vdd} 520u {vdd})
ren sup en 10k
vsclk sclk_drive 0 0
vsdin sdin_drive 0 0
vload load_drive 0 0

.control
save vdd rst_n i(vmon) xdut.above
tran 20n 520u 0 500n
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
