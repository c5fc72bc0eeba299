Leoset supply current

.include whole.spice

* Power up at 1.8 V enabled, then en low
vsup sup 0 PWL(0 0 20u 1.8 500u 1.8)
ven en_drive 0 PWL(0 0 20u 1.8 300u 1.8 300.1u 0)
ren en_drive en 1k
vsclk sclk_drive 0 0
vsdin sdin_drive 0 0
vload load_drive 0 0

.control
save vdd rst_n i(vmon)
tran 20n 500u 0 1u
meas tran idd_avg avg i(vmon) from=180u to=280u
meas tran sleep_avg avg i(vmon) from=400u to=500u
meas tran rst_n_on find v(rst_n) at=280u
let idd_ua = idd_avg * 1e6
let sleep_ua = sleep_avg * 1e6
print idd_ua sleep_ua rst_n_on
.endc
.end
