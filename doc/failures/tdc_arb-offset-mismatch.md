# tdc_arb aperture mismatch above target

## Symptom

Six mismatch samples of the `arb` testbench at tt (`signoff sim signoff/kurri_vernier.toml arb --corner tt --samples 6`) give an aperture offset of -23.4 to -21.0 ps with a sigma of 0.97 ps. The target is a sigma of at most 0.5 ps. Six samples give only a rough figure.

## Cause

The StrongARM stays sensitive to its inputs for about 20 ps after `ck` rises, until its outputs have separated. Over that window the input pair, the cross-coupled pair and the `d bar` inverter all add to the offset, and the slow regeneration described in `tdc_arb-slow-resolution.md` makes the decision sensitive to small current differences.

## Fix

Not fixed yet. A shorter integration window (a faster StrongARM) and larger input and cross-coupled devices should both lower the sigma, at the cost of `d` load and power. The figure must be measured again with more samples once the resolution problem is solved.
