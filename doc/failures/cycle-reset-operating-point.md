# cycle lost its operating point after the reset

## Symptom

On the extracted stage with the new macro, `cycle` at ss_cold stopped with "Transient op failed, timestep too small" before its timed run (`signoff sim` on the merged branches, before commit a71d780). The first, zero-interval run of the same deck had reached its operating point.

## Cause

The deck runs a zero-interval conversion, sets the full scale by `alterparam` and calls `reset`. After the reset ngspice went back to gmin and source stepping before its pseudo-transient, as the log shows, and that pseudo-transient failed at ss_cold. The first run had gone straight to the 1 ns, 1 us pseudo-transient that `optran` sets.

## Fix

The deck gives `optran 0 0 0 1n 1u 0` again after the reset. A copy of the ss_cold run with that line reached both operating points, and the timed run ends at 33 ns so that the clear of the third window is seen.

The model testbench's line deck had a related stall: with the held arbiter its 10 ns pseudo-transient step did not finish at tt within 8 minutes. It now settles with the line testbench's 1 ns step over 1 us, and `signoff sim signoff/kurri_vernier.toml model --corner tt --samples 2` then ran through.
