# Jerlo sequencer timing at one corner

# Load the routed block and its extracted parasitics
foreach library $::env(JERLO_LIBERTY) {
    read_liberty $library
}
read_db $::env(JERLO_RESULTS)/6_final.odb
read_spef $::env(JERLO_RESULTS)/6_final.spef
read_sdc $::env(JERLO_SDC)
set_propagated_clock [all_clocks]

# Report the worst paths and slacks
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "corner $::env(JERLO_CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "max slew violation count [sta::max_slew_violation_count]"
puts "max cap violation count [sta::max_capacitance_violation_count]"
puts "max fanout violation count [sta::max_fanout_violation_count]"
