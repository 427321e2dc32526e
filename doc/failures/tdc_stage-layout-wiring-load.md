# tdc_stage layout: line wiring slows the stage

## Symptom

On the first drawn stage, `signoff run signoff/tdc_stage.toml -j 2` gives an extracted LSB of 22.0, 26.6 and 20.2 ps at tt, ss_cold and ff_hot in the `stage` testbench, against 17 ps on the schematic at tt. The row is met, but `signoff sim signoff/kurri_vernier.toml cycle --corner tt --out build/signoff/cycle_tt` gives a cycle of 10.58 ns at tt (conversion 4.19 ns, reset 1.62 ns), against 8.59 ns on the schematic, so the cycle row is missed at tt too.

## Cause

Extraction finds 298 fF of wiring in one stage. The stage is 57.4 um long because the select and arbiter band is drawn as one row, and every line output runs on Metal4 from its cell to the right edge, so each tap carries up to 50 um of wire and its coupling to the straps it crosses. The slow cells see more of it than the fast ones, which widens the LSB and slows every edge of the full-scale conversion and of the reset.

## Fix

The stage is now one column of delay rows, each with its input on the left edge and its output on the right edge at the same height, over five band rows that hold the selects and the arbiter. The stage is 794.6 um2 and its wiring 268 fF. The line output runs one cell width, but each tap still needs a Metal5 riser of up to 40 um down to its select, about 17 fF. The cycle at tt with the extracted stage is now 9.26 ns (conversion 3.53 ns, reset 1.72 ns), inside the 10 ns row, and tau_f is 73.3 ps against 52.6 ps on the schematic. Shorter taps need the selects placed beside their delay rows.
