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
