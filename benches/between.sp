Leoset held between the thresholds

.include whole.spice

* Supply steady at 1.48 V while en rises, then a 10 us ramp that stops at 1.48 V with en high
vsup sup 0 PWL(0 0 20u 1.48 250u 1.48 290u 0 320u 0 330u 1.48 500u 1.48)
ven en_drive 0 PWL(0 0 70u 0 70.1u 1.48 250u 1.48 290u 0 320u 0 330u 1.48)
ren en_drive en 1k
vsclk sclk_drive 0 0
vsdin sdin_drive 0 0
vload load_drive 0 0

.control
save vdd rst_n i(vmon)
tran 20n 500u 0 1u
set wr_singlescale
set wr_vecnames
let imon = i(vmon)
wrdata wave.txt vdd rst_n imon
echo window 70e-6 250e-6 > checks.txt
echo window 326e-6 500e-6 >> checks.txt
.endc
.end
