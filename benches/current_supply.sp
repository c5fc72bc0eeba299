Leoset supply current against the supply

.include whole.spice

* Staircase from 0.9 V to 1.98 V, each level held 400 us. At 0.8 V the reference was still
* starting 150 us after en, so the current there has no settled value.
vsup sup 0 PWL(0 0 20u 0.9 419u 0.9 420u 1 819u 1 820u 1.1 1219u 1.1 1220u 1.2 1619u 1.2 1620u 1.3
+ 2019u 1.3 2020u 1.4 2419u 1.4 2420u 1.48 2819u 1.48 2820u 1.55 3219u 1.55 3220u 1.62 3619u 1.62 3620u 1.7 4019u 1.7 4020u 1.8
+ 4419u 1.8 4420u 1.9 4819u 1.9 4820u 1.98 5220u 1.98)

* en at the supply's level, high for the first 150 us of each level and low for the rest.
* At 0.9 V the reference takes about 90 us to start, and with en low the current creeps down
* for about 150 us, so each window is the last 50 us of its part.
von on 0 PWL(0 1 170u 1 170.1u 0 420u 0 420.1u 1 570u 1 570.1u 0 820u 0 820.1u 1 970u 1 970.1u 0 1220u 0 1220.1u 1
+ 1370u 1 1370.1u 0 1620u 0 1620.1u 1 1770u 1 1770.1u 0 2020u 0 2020.1u 1 2170u 1 2170.1u 0 2420u 0 2420.1u 1 2570u 1 2570.1u 0 2820u 0 2820.1u 1
+ 2970u 1 2970.1u 0 3220u 0 3220.1u 1 3370u 1 3370.1u 0 3620u 0 3620.1u 1 3770u 1 3770.1u 0 4020u 0 4020.1u 1 4170u 1 4170.1u 0 4420u 0 4420.1u 1
+ 4570u 1 4570.1u 0 4820u 0 4820.1u 1 4970u 1 4970.1u 0)
ben en_drive 0 v=v(sup)*v(on)
ren en_drive en 1k
vsclk sclk_drive 0 0
vsdin sdin_drive 0 0
vload load_drive 0 0

.control
save vdd rst_n en i(vmon)
tran 20n 5220u 0 1u
set wr_singlescale
set wr_vecnames
let imon = i(vmon)
wrdata wave.txt vdd rst_n en imon

* Write the averaging windows
echo on 0.90 120e-6 170e-6 > checks.txt
echo off 0.90 370e-6 419e-6 >> checks.txt
echo on 1.00 520e-6 570e-6 >> checks.txt
echo off 1.00 770e-6 819e-6 >> checks.txt
echo on 1.10 920e-6 970e-6 >> checks.txt
echo off 1.10 1170e-6 1219e-6 >> checks.txt
echo on 1.20 1320e-6 1370e-6 >> checks.txt
echo off 1.20 1570e-6 1619e-6 >> checks.txt
echo on 1.30 1720e-6 1770e-6 >> checks.txt
echo off 1.30 1970e-6 2019e-6 >> checks.txt
echo on 1.40 2120e-6 2170e-6 >> checks.txt
echo off 1.40 2370e-6 2419e-6 >> checks.txt
echo on 1.48 2520e-6 2570e-6 >> checks.txt
echo off 1.48 2770e-6 2819e-6 >> checks.txt
echo on 1.55 2920e-6 2970e-6 >> checks.txt
echo off 1.55 3170e-6 3219e-6 >> checks.txt
echo on 1.62 3320e-6 3370e-6 >> checks.txt
echo off 1.62 3570e-6 3619e-6 >> checks.txt
echo on 1.70 3720e-6 3770e-6 >> checks.txt
echo off 1.70 3970e-6 4019e-6 >> checks.txt
echo on 1.80 4120e-6 4170e-6 >> checks.txt
echo off 1.80 4370e-6 4419e-6 >> checks.txt
echo on 1.90 4520e-6 4570e-6 >> checks.txt
echo off 1.90 4770e-6 4819e-6 >> checks.txt
echo on 1.98 4920e-6 4970e-6 >> checks.txt
echo off 1.98 5170e-6 5219e-6 >> checks.txt
.endc
.end
