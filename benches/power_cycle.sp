Leoset power cycle with the command register

.include whole.spice

* Power up, shift a frame, brown-out to 1.30 V, recover
vsup sup 0 PWL(0 0 20u {vdd} 180u {vdd} 181u 1.30 260u 1.30 270u {vdd} 345u {vdd})
ren sup en 10k

* Frame 0xA360034B, msb first, 1 MHz; the 33rd edge carries load
vsclk sclk_drive 0 PULSE(0 {vdd} 130.5u 1n 1n 499n 1u 33)
vsdin sdin_drive 0 PWL(0 0 130u 0 130.001u {vdd} 131u {vdd} 131.001u 0 132u 0 132.001u {vdd} 133u {vdd} 133.001u 0
+ 136u 0 136.001u {vdd} 138u {vdd} 138.001u 0 139u 0 139.001u {vdd} 141u {vdd} 141.001u 0
+ 152u 0 152.001u {vdd} 154u {vdd} 154.001u 0 155u 0 155.001u {vdd} 156u {vdd} 156.001u 0
+ 158u 0 158.001u {vdd} 159u {vdd} 159.001u 0 160u 0 160.001u {vdd} 162u {vdd} 162.001u 0)
vload load_drive 0 PWL(0 0 162u 0 162.001u {vdd} 163u {vdd} 163.001u 0)

* Time-step limit while the register is clocked: without it the flip-flops miscount on
* multi-bit carries at the 0.5 us steps used elsewhere. Its source drives only its load.
.include $ROOT/build/benches/step_limit.spice

.control
save vdd rst_n i(vmon) command_31 command_30 command_29 command_28 command_27 command_26 command_25 command_24
+ command_23 command_22 command_21 command_20 command_19 command_18 command_17 command_16
+ command_15 command_14 command_13 command_12 command_11 command_10 command_9 command_8
+ command_7 command_6 command_5 command_4 command_3 command_2 command_1 command_0
tran 10n 345u 0 500n
set wr_singlescale
set wr_vecnames
let imon = i(vmon)
wrdata wave.txt vdd rst_n imon command_31 command_30 command_29 command_28 command_27 command_26 command_25 command_24
+ command_23 command_22 command_21 command_20 command_19 command_18 command_17 command_16
+ command_15 command_14 command_13 command_12 command_11 command_10 command_9 command_8
+ command_7 command_6 command_5 command_4 command_3 command_2 command_1 command_0
echo frame 15e-6 A0000000 > checks.txt
echo held 12e-6 16e-6 >> checks.txt
echo release 20e-6 120e-6 >> checks.txt
echo frame 125e-6 A0000000 >> checks.txt
echo frame 170e-6 A360034B >> checks.txt
echo assert 180e-6 184e-6 >> checks.txt
echo held 184e-6 260e-6 >> checks.txt
echo frame 200e-6 A0000000 >> checks.txt
echo frame 255e-6 A0000000 >> checks.txt
echo release 270e-6 340e-6 >> checks.txt
echo frame 342e-6 A0000000 >> checks.txt
.endc
.end
