# Routed timing at one corner

# Load the routed design with its extracted parasitics
read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)
set sta_recovery_removal_checks_enabled 1

# Report constraints and the worst paths
report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_delay -min_delay -recovery -removal -verbose -digits 3

# Worst setup and hold slack, recovery and removal included
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
