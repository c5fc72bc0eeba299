Leoset wake from sleep

.include whole.spice

* Released at 1.62 V, en low for 200 us, en high for 100 us, so a reset that the wake asserts is released again in view, then a brown-out
vsup sup 0 PWL(0 0 20u 1.62 420u 1.62 421u 1.30 470u 1.30)
ven en_drive 0 PWL(0 0 20u 1.62 120u 1.62 120.1u 0 320u 0 320.1u 1.62)
ren en_drive en 1k
vsclk sclk_drive 0 0
vsdin sdin_drive 0 0
vload load_drive 0 0

.control
save vdd rst_n vref i(vmon) en xdut.sdone xdut.refok
tran 10n 470u 0 200n
set wr_singlescale
set wr_vecnames
let sdone = v(xdut.sdone)
let refok = v(xdut.refok)
let imon = i(vmon)
wrdata wave.txt vdd rst_n vref imon en sdone refok
echo sleep_start 119e-6 > checks.txt
echo sleep_end 320e-6 >> checks.txt
echo step_start 419e-6 >> checks.txt
echo hold_end 465e-6 >> checks.txt
.endc
.end
