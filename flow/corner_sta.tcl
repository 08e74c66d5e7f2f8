# Timing of the routed block at one corner

# read one corner's Liberty, the routed block and its parasitics
read_liberty $::env(HUBEAM_LIBERTY)
read_db $::env(HUBEAM_ODB)
set ::clock_tree_built 1
source $::env(HUBEAM_SDC)
read_spef $::env(HUBEAM_SPEF)

# report paths for the reader, then the worst slacks
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
