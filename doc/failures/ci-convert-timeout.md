# convert timed out in the CI run

## Symptom

The clean-clone CI run of commit 6bfe6d5 ended SIGNOFF FAIL because `convert` had not finished after its 40-minute bench limit at tt, ss_cold and ff_hot. Every other row ran, and the run took 77 min in all.

## Cause

`convert` takes 1142 to 1229 s a corner on an idle machine (README) and about 30 min a corner with three corners and two other simulations beside it (`signoff sim` on commit 9453bd6). During the CI run the `arb`, `cond` and `staircase` testbenches of the lead and two crossings runs shared the 8 cores with the eight CI benches, so the whole-circuit benches ran at about half speed.

## Fix

Not fixed in the circuit or the testbench. The CI run must have the machine to itself, and `convert` needs to become shorter (the CI time of the next issue), because its idle run time already uses half of the bench limit. The function rows were taken from `signoff sim` on commit 9453bd6, whose circuit is the one that CI ran.
