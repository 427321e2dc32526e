# Convert codes compressed at ss_cold

## Symptom

`signoff sim signoff/kurri_vernier.toml convert --corner ss_cold --samples 0`, on the current-set cells with one gated rail for the slow and one for the fast cells of each stage, reported one failure. stop_before_start (-200 ps) read `code_raw` 7 with `valid` 1, and the rising intervals read 9, 10, 11 and 14 for 40, 90, 150 and 220 ps, where the `line` testbench at ss_cold gives an LSB of 14.6 ps. The same testbench gave no failure at tt and ff_hot, and `staircase` at ss_cold reported a slope of 60.6 ps a code.

## Cause

Not found. A `line` run at ss_cold with the whole-circuit benches' trapezoidal integration at trtol 20 gave the same LSB as Gear (15.75 against 15.79 ps on the same netlist), so the integration is not the cause. At ss_cold the full-scale conversion takes 4.6 ns from Start to the stage-31 decision, and the arbiters' outputs now return low about 0.5 ns after their clock falls, so the timing of the engine's sample against the end of the window and the start of reset is the first thing to check.

## Later runs

With the node shunt back at 1 TOhm, the clean-copy run of `signoff run --only faults` on commit e7d6018 gave `staircase` at ss_cold an error of 0.64 LSB and a slope of 14.7 ps, but the CI run of commit cfee1fe, on the same circuit and settings, again found fewer than three codes inside the range at ss_cold. The ss_cold conversion sits at the edge of the window and is not settled. `convert` at ss_cold stopped on a time step too small 4.17 ns into its run, under the trapezoidal integration at trtol 20 that the whole-circuit testbenches use, and the CI run of commit fd5ce2a stopped the same way at 3.95 ns.

## Fix

Not fixed. The row function stands on the pending list with this case.
