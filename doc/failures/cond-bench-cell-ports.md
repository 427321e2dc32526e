# Conditioner testbench stops on the delay cell ports

## Symptom

The `cond` testbench stops before its first analysis with "Too few parameters for subcircuit type tdc_dly_slow" for each line head, followed by "incomplete or empty netlist". It was seen at all four crossings in `signoff sim benches/crossings/kurri_vernier.toml cond --corner ss_hot,ff_hot_low,ss_cold_bcs,ff_hot_wcs`, and the cause does not depend on the corner.

## Cause

The delay cells gained the `clear` and `vr` ports when the lines were given a parallel reset through gated rails, and the line heads in the testbench still had the six-port instance lines.

## Fix

The heads now have `clear` tied low and `vr` tied to `vdd`, which is their state during the window and the same tie as in the `cell` and `stage` testbenches. The circuit is unchanged.
