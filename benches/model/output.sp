Model: output stage at low supply

* Supply from 0 to 1 V in 100 us through 10 ohm, hold left to the stage's own default
vramp ramp 0 pwl(0 0 100u 1.0)
rsource ramp vdd 10
xdut vdd 0 hold rst_n output_stage
chold hold 0 10f
cload rst_n 0 0.5p

* Pull rst_n up by 10 nA, the leakage of the register's reset pins when hot
ileak vdd rst_n 10n

* Share of the supply on rst_n
bshare share 0 v=v(rst_n)/max(v(vdd), 1m)

.control
save vdd rst_n share
tran 20n 100u
meas tran t_held when v(share)=0.1 cross=last from=1u
meas tran vdd_held find v(vdd) at=$&t_held
echo "vdd_out_min = $&vdd_held"
.endc
.end
