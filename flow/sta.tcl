# Routed timing at one corner

# Load the routed block with this corner's Liberty alone
read_liberty $::env(CAL_CTRL_LIBERTY)
read_db $::env(CAL_CTRL_RESULTS)/6_final.odb
read_sdc $::env(CAL_CTRL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(CAL_CTRL_RESULTS)/6_final.spef

# Check the constraints
check_setup -verbose

# Report the worst paths
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# Report the worst slacks
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
