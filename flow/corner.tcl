# Routed timing at one corner

# Load the corner's Liberty and extraction
read_liberty $::env(CORNER_LIB)
read_db $::env(ODB)
read_spef $::env(SPEF)
report_parasitic_annotation

# Read the SDC on the built tree
# The port budgets count from the mean clock arrival only once this flag is set.
set ::clock_tree_built 1
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# Derate cells and nets by 5%
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Report the worst slacks
puts "corner $::env(CORNER_NAME)"
puts [format "mean clock arrival %.3f" [mean_clock_arrival clk]]
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_tns -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators \
  > $::env(OUT)/$::env(CORNER_NAME)_electrical.rpt
report_checks -path_delay max -format full_clock_expanded -digits 3 \
  > $::env(OUT)/$::env(CORNER_NAME)_setup.rpt
report_checks -path_delay min -format full_clock_expanded -digits 3 \
  > $::env(OUT)/$::env(CORNER_NAME)_hold.rpt
