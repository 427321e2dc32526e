# tdc_engine timing constraints

set clk_period 10.0

# Clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Derate cells and nets by 5%
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Budget the ports from the mean clock arrival
# Every register is a rising-edge flop behind an inverter or a clock gate, and
# at_mean_arrival stops when it finds no upright register. The mean goes in as a number.
# The flow loads both corners, so each bound takes the corner that makes it stricter.
# A one-corner session ignores the name.
source /opt/signoff/sdc.tcl
set late_arrival  [mean_clock_arrival clk slow]
set early_arrival [mean_clock_arrival clk fast]
set data_in [all_inputs -no_clocks]
set_input_delay  -max [expr {2.0 + $late_arrival}]  -clock clk $data_in
set_input_delay  -min [expr {0.1 + $early_arrival}] -clock clk $data_in
set_output_delay -max [expr {2.0 - $early_arrival}] -clock clk [all_outputs]
set_output_delay -min [expr {0.0 - $late_arrival}]  -clock clk [all_outputs]
