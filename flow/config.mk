# Command register in the stock flow
export DESIGN_NAME = command_register
export DESIGN_NICKNAME = command_register
export PLATFORM = sky130hd

export VERILOG_FILES = $(LEOSET_ROOT)/rtl/command_register.sv
export SDC_FILE = $(LEOSET_ROOT)/flow/command_register.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both corners of the timing check
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v35.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and router seed
export CORE_UTILIZATION = 40
export OR_SEED = 1
