# Run-mode power at the typical corner

# Load the typical corner with the nominal extraction
read_liberty $::env(CORNER_LIB)
read_db $::env(ODB)
read_spef $::env(SPEF)

# Read the SDC on the built tree
set ::clock_tree_built 1
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# Annotate the ports from the run-mode simulation
# Only the ports match the routed netlist by name. The timer propagates their activity
# through the logic and the clock gates, so the trim and table registers see no clock.
read_vcd -scope $::env(VCD_SCOPE) $::env(VCD)
puts "ports [llength [concat [all_inputs] [all_outputs]]]"
report_activity_annotation

# Count the cells without fill
set cells 0
set fill 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getType] eq "CORE_SPACER"} {
    incr fill
  } else {
    incr cells
  }
}
puts "cells $cells"
puts "fill cells $fill"
report_design_area

# Report power by group
report_power -digits 6
