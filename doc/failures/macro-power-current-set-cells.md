# Macro power above 1 mW after the cell redesign

## Symptom

`staircase` at tt gives 1.22 mW against the 1 mW row in the CI runs of commits fd5ce2a and cfee1fe. The first-cut circuit gave 0.57 mW (CI run of commit 97126e4). A first version of the parallel reset, with one header for each stage, gave 1.48 mW (`signoff sim signoff/kurri_vernier.toml staircase --corner tt`).

## Cause

A chain of five stages at tt drew about 270 fC a stage and cycle from the supply, bias excluded (a chain deck with an ideal clear source, not committed). The largest parts are:
- the current-set cells, whose ramp node (mostly the 6 um restoring pull-up's gate) and tap (the next cell's 8 um switch) hold about 40 fF each,
- the reworked arbiter, which returns `q` low in every reset, about 144 fJ a decision (`arb` testbench),
- with headers in every stage, the clear net's 62 headers of 16 um, about 80 fC a stage. Moving to one header per line removed most of this and gave 1.22 mW.

## Fix

Not fixed. Smaller restoring inverters and switches with a lower cell current would keep the LSB and cut the cell part, at some cost in tap edge and line speed. The row stands on the pending list.
