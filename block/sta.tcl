# setup and hold of the routed block at tt, with the parasitics the flow extracted
read_db $::env(BLOCK_ODB)
read_liberty $::env(BLOCK_LIB)
read_sdc $::env(BLOCK_SDC)
read_spef $::env(BLOCK_SPEF)
set_propagated_clock [all_clocks]

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
