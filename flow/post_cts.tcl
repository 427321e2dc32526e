# Timing repair after the clock tree

# The flow has unset SDC_FILE by now, so the constraints come in as TDC_ENGINE_SDC.
set ::clock_tree_built 1
source $::env(TDC_ENGINE_SDC)
set_propagated_clock [all_clocks]

# Repair setup and hold on the built tree
estimate_parasitics -placement
repair_timing_helper

# Legalise the repaired cells
detailed_placement
check_placement -verbose
