# Jerlo sequencer repair after the clock tree

# Repair with the built tree's latencies
# The flow has dropped SDC_FILE by this step, so the constraints come in under JERLO_SDC.
set ::clock_tree_built 1
read_sdc $::env(JERLO_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
