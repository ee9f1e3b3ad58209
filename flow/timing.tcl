# Final timing at one corner

read_liberty $::env(CAL_SAR_LIB)
read_db $::env(CAL_SAR_ODB)

# constraints as after the tree, with extracted wires
set ::clock_tree_built 1
read_sdc $::env(CAL_SAR_SDC)
read_spef $::env(CAL_SAR_SPEF)

# report what is unconstrained, the worst paths and limit violators
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
