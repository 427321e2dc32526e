# clr too weak for the extracted stage

## Symptom

With the held arbiter and the close after the falling edge, `cycle` on the drawn and extracted stage could not find the fall of the stage-31 `q` after the next window opened, at tt and ff_hot (`signoff sim signoff/kurri_vernier.toml cycle` on the merged branches, before commit 1303ebe). The schematic runs of the window branch had cleared it about 0.35 ns after `clr`.

## Cause

A copy of the tt run with the latch probed showed `clr` reaching only about 0.5 V at the macro and `q` and `hit` staying at the supply through the next window. `clr` was driven by a 6/3 um inverter from a NAND of 3 um devices, sized for about 100 fF. The extracted stage puts 5.8 fF of wiring on `clr` in each stage, so the 31 stages and the macro wire load it with about 250 fF, and the pulse ended before the net charged. A held decision that is never cleared would leave a stage that Stop does not reach at its old value, and `hit` set in a window whose Stop came late.

## Fix

The output inverter is 20/10 um and the NAND devices 4 and 6 um. On the extracted stage `cycle` then reads `held` 1 at tt, ss_cold and ff_hot, with `clr` back below half the supply 0.62, 0.95 and 0.47 ns after the rising edge of `clk` (`signoff sim` on the working tree that became commits 1303ebe and a71d780).
