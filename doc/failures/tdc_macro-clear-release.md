# Lines still in reset when an early edge arrives

## Symptom

The clean-clone CI run of commit 99eeed3 failed start_0p3ns in `convert` at tt (code 16 where interval_90ps read 18) and at ss_cold, stop_before_start at ss_cold (code 13 instead of 0), and `staircase` at ss_cold (2.53 LSB, with a fitted LSB of 31 ps against 14 ps on the line). All of them launch an edge 0.3 ns after the rising edge of `clk`.

## Cause

The lines are held in reset by `clear`, which now follows `close` and falls only once `close` has fallen. `clear` was driven by an 8/4 um inverter from a NAND of 2 um devices, and it carries about 0.8 pF (31 rail headers, 186 clear devices and the extracted wiring). At ss_cold a 4 um pull-down on that load takes several hundred picoseconds, so an edge 0.3 ns after `clk` enters cells whose outputs are still pulled low and whose rails are still recovering, and the first stages run slow.

## Fix

`clear` is driven by a 16/24 um inverter, the `clkb` side of the close NAND by a 6 um pull-up and 4 um pull-downs, and the `clk` inverter is 4/2 um. With it (`signoff sim` on the working tree that became commit 6b4aa9d): `convert` fails nothing at tt, `staircase` at ss_cold is 1.86 LSB with a fitted LSB of 13.9 ps, and `cycle` at ss_cold is 7.18 ns. At ss_cold `convert` still fails three cases: stop_before_start reads 1, start_0p3ns reads 21 against 23 plus or minus 1, and interval_220ps reads 31, because the levels there now start about 230 ps below a zero interval. The release is faster but the early stages are still not free of it at ss_cold, and `function` stays on the pending list. A release of the lines from `clk` itself, ahead of `close`, or rails that do not fall in the reset (see the power note) are the next candidates.
