Leoset brown-out step

.include whole.spice

* Power up, release, then 1.8 V to 1.30 V in 1 us, held for 80 us
vsup sup 0 PWL(0 0 20u 1.8 150u 1.8 151u 1.30 235u 1.30)
ren sup en 10k
vsclk sclk_drive 0 0
vsdin sdin_drive 0 0
vload load_drive 0 0

.control
save vdd rst_n i(vmon)
tran 10n 235u 0 200n
set wr_singlescale
set wr_vecnames
let imon = i(vmon)
wrdata wave.txt vdd rst_n imon
echo step_start 149e-6 > checks.txt
echo hold_end 231e-6 >> checks.txt
.endc
.end
