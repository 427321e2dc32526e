# Level sweep at the arbiter outputs over its CPU budget

## Symptom

`signoff sim signoff/kurri_vernier.toml inl_q --corner tt --samples 2 -j 1` stopped at the bench's 60 minute limit during round 4, after 53 min of CPU, with 19 of 31 stages bracketed. No INL at `q` was produced. The budget was 30 min of one thread.

## Cause

A conversion window of the whole macro costs 31 to 37 s of CPU (about 400 time points with trapezoidal integration at `trtol` 20), about twice what the first trial suggested, and a bracket of 2 ps needs at least two windows for each stage. The levels at `q` also move from the tap levels by 40.6 to 48.3 ps over the stages, so a single common shift left many stages three or more 2 ps steps away from their first window.

## Fix

Not fixed. The next attempt should predict each stage's level from a line fitted through the stages already bracketed, and shorten the windows. See the results and figures in the record of the levels at the arbiter outputs.
