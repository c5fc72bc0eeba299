Leoset wake from sleep

.include whole.spice

* Released at 1.62 V, en low for 200 us, en high, brown-out 25 us later
vsup sup 0 PWL(0 0 20u 1.62 345u 1.62 346u 1.30 395u 1.30)
ven en_drive 0 PWL(0 0 20u 1.62 120u 1.62 120.1u 0 320u 0 320.1u 1.62)
ren en_drive en 1k
vsclk sclk_drive 0 0
vsdin sdin_drive 0 0
vload load_drive 0 0

.control
save vdd rst_n vref i(vmon) en xdut.sdone xdut.refok
tran 10n 395u 0 200n
set wr_singlescale
set wr_vecnames
let sdone = v(xdut.sdone)
let refok = v(xdut.refok)
let imon = i(vmon)
wrdata wave.txt vdd rst_n vref imon en sdone refok
echo sleep_start 119e-6 > checks.txt
echo sleep_end 320e-6 >> checks.txt
echo step_start 344e-6 >> checks.txt
echo hold_end 390e-6 >> checks.txt
.endc
.end
