# tdc_stage layout: line wiring slows the stage

## Symptom

On the first drawn stage, `signoff run signoff/tdc_stage.toml -j 2` gives an extracted LSB of 22.0, 26.6 and 20.2 ps at tt, ss_cold and ff_hot in the `stage` testbench, against 17 ps on the schematic at tt. The row is met, but `signoff sim signoff/kurri_vernier.toml cycle --corner tt --out build/signoff/cycle_tt` gives a cycle of 10.58 ns at tt (conversion 4.19 ns, reset 1.62 ns), against 8.59 ns on the schematic, so the cycle row is missed at tt too.

## Cause

Extraction finds 298 fF of wiring in one stage. The stage is 57.4 um long because the select and arbiter band is drawn as one row, and every line output runs on Metal4 from its cell to the right edge, so each tap carries up to 50 um of wire and its coupling to the straps it crosses. The slow cells see more of it than the fast ones, which widens the LSB and slows every edge of the full-scale conversion and of the reset.

## Fix

Open. The stage must shrink to the 800 um2 budget, with the selects and arbiter folded under the delay row so that no tap runs more than one column, before the cycle and LSB can return to the schematic figures.
