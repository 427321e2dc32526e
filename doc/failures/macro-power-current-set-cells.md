# Macro power above 1 mW after the cell redesign

## Symptom

`staircase` at tt gives 1.22 mW against the 1 mW row in the CI runs of commits fd5ce2a and cfee1fe. The first-cut circuit gave 0.57 mW (CI run of commit 97126e4). A first version of the parallel reset, with one header for each stage, gave 1.48 mW (`signoff sim signoff/kurri_vernier.toml staircase --corner tt`).

## Cause

A chain of five stages at tt drew about 270 fC a stage and cycle from the supply, bias excluded (a chain deck with an ideal clear source, not committed). The largest parts are:
- the current-set cells, whose ramp node (mostly the 6 um restoring pull-up's gate) and tap (the next cell's 8 um switch) hold about 40 fF each,
- the reworked arbiter, which returns `q` low in every reset, about 144 fJ a decision (`arb` testbench),
- with headers in every stage, the clear net's 62 headers of 16 um, about 80 fC a stage. Moving to one header per line removed most of this and gave 1.22 mW.

## Breakdown

An eight-stage deck with separate supplies for the delay cells, their gated rails, the selects and the arbiters, run for one 100 MHz cycle at tt with an 8 LSB interval (not committed), gave per stage and cycle, bias excluded:

| Part | Before (fJ) | After (fJ) |
|---|---|---|
| Delay cells, ramp nodes and reset (vdd) | 73 | 44 |
| Gated rails, taps and the restoring inverters' crowbar current (vrs, vrf) | 81 | 54 |
| Two selects | 62 | 52 |
| Arbiter | 80 | 60 |

The clear net, the conditioners and the bias (about 105 uA, 0.13 mW) make up the rest of the macro's figure.

## Fix

- The delay cells' switch M3 went from 8 to 4 um and the restoring inverter from 6/1 to 4/0.4 um. The switch's gate was most of the tap load, and the weaker pull-down cuts the crowbar current while the ramp is slow. The smaller ramp capacitance lowered the LSB, so the bias diode was widened, which lowers the unit current (see the delay-cell note for the change to four fast units).
- The select's output inverter went from 1.4/0.7 to 1.0/0.5 um.
- The arbiter was scaled to about two thirds (input pair and latch 0.8 um, tail 2 um), and its `done` driver, which only stage 31 uses as `hit`, went from 1.6/0.8 to 0.6/0.3 um. At ss_cold the `arb` testbench gives 764 ps from `ck` to `q` 2 ps from the aperture and 492 ps 50 ps from it, as before the change (`signoff sim signoff/kurri_vernier.toml arb --corner ss_cold --samples 0`).

`signoff sim signoff/kurri_vernier.toml staircase --corner tt --samples 0` now gives 0.93 mW and a staircase error of 0.74 LSB.

## Extracted stage

With the drawn stage in the whole circuit the power at tt rose again: 1.36 mW with the tap risers between vss shields (`signoff run` on the merge of the layout branch), 1.24 mW with unshielded risers in their first places (`signoff sim signoff/kurri_vernier.toml staircase --corner tt` on the drawing of commit efa9cd4 without shields) and 1.28 mW with the risers as drawn now (`signoff run` of commit a7d54ec), against 0.86 mW on the schematic of commit efa9cd4 (`signoff sim`, same bench). Extraction gives 206 fF of wiring a stage. About 140 fF of it switches in every run-mode conversion on the main line: the two main taps (9.0 and 9.4 fF) and the inputs of the next stage, the two select muxes (10.9 and 10.7 fF), the Start and Stop taps into the arbiter (3.9 and 8.5 fF), the arbiter's own nets (about 49 fF), the tap buffers and the cells' inner nodes, and `clear` (8.1 fF). Shorter taps alone cannot recover the 0.28 mW, so the row stays open until the band rows are drawn tighter and the stage's switched energy comes down.
