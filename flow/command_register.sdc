# Command register constraints

create_clock -name sclk -period 100 [get_ports sclk]
set_clock_uncertainty -setup 0.2 [get_clocks sclk]
set_clock_uncertainty -hold 0.05 [get_clocks sclk]

# Serial interface budgets
# The logic of the chip on either side of the register takes up to 40 ns of the period.
# The release of rst_n is given the same budget as sdin and load, so that recovery and
# removal are timed at every register although rst_n is asynchronous.
set inputs [get_ports {sdin load rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -clock sclk -max 40 $inputs
set_input_delay -clock sclk -min 2 $inputs
set_load 0.01 [all_outputs]
set_output_delay -clock sclk -max 40 [all_outputs]
set_output_delay -clock sclk -min 0 [all_outputs]

# Derate every path by 5%
set_timing_derate -late 1.05
set_timing_derate -early 0.95
