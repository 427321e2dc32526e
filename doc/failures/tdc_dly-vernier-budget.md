# Delay cells miss the tau_f budget and the LSB spread

## Symptom

The `line` testbench (zero interval, no mismatch) gives these figures on the first-cut cells in the CI run of commit 97126e4:

| Corner | LSB (ps) | tau_s (ps) | tau_f (ps) | Start-to-hit at zero interval (ns) | Window sum (ns) |
|---|---|---|---|---|---|
| tt | 12.9 | 113.8 | 100.9 | 3.77 | 5.27 |
| ss_cold | 29.9 | 218.6 | 188.7 | 6.93 | 8.96 |
| ff_hot | 6.6 | 70.2 | 63.6 | 2.41 | 3.72 |

The budget asks for tau_f at most 70 ps at every corner and an LSB near 16 ps. LSB at ff_hot is below the specification's 9 ps, and the window sum (Start 1.0 ns after clk, conversion at full scale, 0.1 ns of engine setup) exceeds the 5 ns half cycle at tt and ss_cold.

## Cause

An unloaded inverter in sg13_lv at tt switches in about 27 ps, so each two-inverter cell has some 50 to 70 ps of delay that does not scale with the starving current. Only the starved part differs between the 4-unit and the 5-unit cell, and the LSB is a fifth of that part. An LSB of 13 ps at tt therefore comes with tau_f near 100 ps. The unstarved part also carries the full process spread: it doubles from ff_hot to ss_cold while the starved part follows the bias current, so the LSB moves from 6.6 ps to 29.9 ps.

A larger starving current shortens the line but shrinks the LSB further at ff_hot. A smaller one raises the LSB at ff_hot but pushes ss_cold past 30 ps.

## Fix

Not fixed in the first cut. The bias (8-unit diodes at 40 uA, 5 uA per unit) was chosen so that the LSB at tt is 12.9 ps and ss_cold stays just inside 30 ps. The `convert` and `staircase` testbenches present Start 0.3 ns after clk, where a full-scale conversion fits the window at tt. Candidates for the next attempt are a cell whose unstarved part is smaller (one starved inverter driving a minimum-size restoring stage) and a reference that tracks the unstarved delay across process.
