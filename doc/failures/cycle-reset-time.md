# Reset takes most of the low half

## Symptom

In the CI run of commit 97126e4 the `cycle` testbench at tt times a full-scale conversion (Start 1.0 ns after clk) at 4.16 ns from Start to `hit`, and the reset at 3.53 ns from `arm` falling until both line ends are below 10% of vdd and `hit` is low. The cycle figure, twice the larger of the window half (1.1 ns plus the conversion) and the reset, is 10.52 ns against the 10 ns row. The plain sum of conversion and reset is 7.69 ns. At ss_cold the figures are 7.85 ns, 5.81 ns and 17.89 ns, at ff_hot 2.61 ns, 2.42 ns and 7.43 ns.

## Cause

The window half is set by the line delay described in the delay-cell note. The reset edge runs unstarved, but the reset devices were kept small (0.7/0.5 um) to keep the tap load light, so each cell resets in about 100 ps and the 31-stage line in about 3 ns at tt.

## Fix

Not fixed in the first cut. The row stands on the pending list with its figure.
