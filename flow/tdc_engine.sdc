# tdc_engine timing constraints

set clk_period 10.0
set close_delay 1.55

# Clocks
# The macro raises close close_delay after clk falls and drops it as clk rises again.
# Its delay is 0.66, 0.95 and 1.55 ns at ff_hot, tt and ss_cold (cycle testbench), and
# the longest is taken, because it leaves the least time to the decode and the least
# hold on the macro outputs.
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name close -period $clk_period \
  -waveform [list [expr {$clk_period / 2 + $close_delay}] $clk_period] [get_ports close]
set_clock_uncertainty -setup 0.2 [get_clocks {clk close}]
set_clock_uncertainty -hold 0.05 [get_clocks {clk close}]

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
set macro_in [get_ports {therm[*] hit seen seen_start}]
set tester_in [get_ports {rst_n trim_en line_sel[*] tbl_shift tbl_din}]
set_input_delay  -max [expr {2.0 + $late_arrival}]  -clock clk $tester_in
set_input_delay  -min [expr {0.1 + $early_arrival}] -clock clk $tester_in
set_output_delay -max [expr {2.0 - $early_arrival}] -clock clk [all_outputs]
set_output_delay -min [expr {0.0 - $late_arrival}]  -clock clk [all_outputs]

# Macro outputs, launched by close
# They settle 0.5 ns before close rises. In run mode they hold until clr, after the
# next rising edge of clk, but in a trim window the line enabled on the falling edge
# fires before close, and the first decision that changes after close moves therm
# 0.218 ns after it at tt (0.363 at ff_hot, 0.627 at ss_cold, signoff sim convert on
# commit fa23087), so the hold window is that, rounded down. They reach the engine
# beside close, so they are timed from the close port and not from the mean arrival
# of its tree.
set macro_hold 0.2
set_input_delay -max [expr {$clk_period - 0.5}] -clock close $macro_in
set_input_delay -min $macro_hold -clock close $macro_in
