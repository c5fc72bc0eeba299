# Command register synthesis
yosys -import

set lib $::env(LIB_TT)

read_slang rtl/command_register.sv
synth -top command_register -flatten

# Map to kit cells
dfflibmap -liberty $lib
abc -liberty $lib -dont_use sky130_fd_sc_hd__lpflow_*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge
stat -liberty $lib

write_json build/synth/command_register.json
write_verilog -noattr build/synth/command_register.v
