* Whole monitor with its register

* Supply through the source resistance of the ramp benches
rsup sup vdd 10

* Monitor, with its own supply pin behind an ammeter
vmon vdd vdd_mon 0
xdut vdd_mon 0 en rst_n vref leoset
cvref vref 0 1p

* Routing from the output stage to the register's reset pins: about 600 um of met1 at 0.15 fF/um
cwire_rst_n rst_n 0 90f

* Register inputs through their pads' resistance and the chip's buffers
rsclk sclk_drive sclk_pad 1k
rsdin sdin_drive sdin_pad 1k
rload load_drive load_pad 1k
xsclk_buffer sclk_pad 0 0 vdd vdd sclk sky130_fd_sc_hd__clkbuf_16
xsdin_buffer sdin_pad 0 0 vdd vdd sdin sky130_fd_sc_hd__buf_2
xload_buffer load_pad 0 0 vdd vdd load sky130_fd_sc_hd__buf_4
xreg vdd 0 sclk sdin load rst_n
+ command_31 command_30 command_29 command_28 command_27 command_26 command_25 command_24
+ command_23 command_22 command_21 command_20 command_19 command_18 command_17 command_16
+ command_15 command_14 command_13 command_12 command_11 command_10 command_9 command_8
+ command_7 command_6 command_5 command_4 command_3 command_2 command_1 command_0
+ parity_error command_register

.include $ROOT/spice/leoset.spice
.include $ROOT/build/synth/command_register.spice
