# Extracted stage too slow for the window at ss_cold

## Symptom

With the drawn stage in every whole-circuit bench, the full-scale conversion no longer fits the window half at ss_cold. A `signoff run signoff/kurri_vernier.toml -j 5` on commit a7d54ec gave a staircase error of 12.75 LSB at ss_cold (slope 21.0 ps a code, against a line LSB of 12.9 ps), 7 failed `convert` cases at ss_cold and none at tt or ff_hot, and its ss_cold `cycle` run spent its 30 minutes in gmin and source stepping. On its own (`signoff sim signoff/kurri_vernier.toml cycle --corner ss_cold --samples 0`) the cycle was 11.54 ns, with 4.67 ns from the Start pin to the stage-31 `q`, where 3.9 ns fit the 10 ns row.

## Cause

The extracted line is slower than the schematic at every corner, most at ss_cold. `line` on the extracted stage gives tau_s of 69.5, 102.4 and 51.2 ps at tt, ss_cold and ff_hot, against 63.9 ps at tt on the schematic. Each delay cell's restoring pull-up charges its tap wire (8.8 to 11.5 fF after extraction) beside the next cell's switch, and at ss_cold that pull-up is weak and turns on only as the ramp falls. In a chain of bare cells (a scratch deck, not committed) 7 fF more on each tap added 16 ps to tau_s at ss_cold and 11 ps at tt. Of the 4.33 ns conversion in the third attempt below, about 3.55 ns are the Start pin to the stage-31 Start tap and about 0.79 ns the stage-31 arbiter deciding half an LSB from its aperture.

## Attempts

| Attempt | Run | cycle at ss_cold | Conversion |
|---|---|---|---|
| 1. Tap risers between vss shields, about 17 fF a tap | `signoff run` on the merge of the layout branch | 13.1 ns | |
| 2. Unshielded tap risers, 8.8 to 11.5 fF a tap | `signoff sim ... cycle --corner ss_cold` on the drawing of commit 03e9978, flip-flop conditioner | 11.54 ns | 4.67 ns |
| 3. Two-gate conditioner set path, 335 ps less to the line head (reverted, see the conditioner note) | `signoff sim ... cycle --corner ss_cold` on commit 075c8ff with the pseudo-transient operating point | 10.87 ns | 4.33 ns |

## Not fixed

The cycle row and the rows that need the ss_cold conversion inside the window (staircase and function) stay on the pending list. Three changes are left, each of which moves the layout: a 6 um restoring pull-up (5 ps less a stage at ss_cold in the scratch deck, but it does not fit the drawn row), selects beside their delay rows so that the tap risers are short, and a stronger arbiter latch to shorten the 0.79 ns decision.
