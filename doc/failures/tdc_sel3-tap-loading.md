# tdc_sel3 doubled the line delay

## Symptom

An exploratory ngspice deck (not kept in the project) of five `tdc_stage` cells at tt, biased by ideal 40 uA sources into the 8-unit diodes, gave tau_s = 223 ps and tau_f = 180 ps. The same delay cells with a plain 2 fF load in a similar deck gave 119 ps and 105 ps.

## Cause

The first `tdc_sel3` hung its transmission gates directly on the delay cell outputs. The enabled gate joins the tap to the select node, which carries three gate diffusions and the restoring inverter, about 4 fF more. The tap rises through a starved pull-up, so the extra charge adds straight to the delay. Smaller gates (0.3/0.4 um) still gave 174 ps and 146 ps.

## Fix

Each tap now drives a minimum inverter (0.3/0.15 um, about 0.4 fF) inside `tdc_sel3`. The gates pass the falling buffered edge, and one output inverter restores a rising edge for the arbiter, so the path still has two inversions and Start and Stop stay matched. The five-stage deck then gave 123 ps and 108 ps, and the `line` testbench at tt gives tau_s = 113.8 ps and tau_f = 100.9 ps in the CI run of commit 97126e4.
