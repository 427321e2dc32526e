# Slow lines at the ss crossings

## Symptom

At both ss crossings the fast line misses the tau_f budget of 70 ps, and the window sum of the `line` testbench (Start 1.0 ns after `clk`, a full-scale conversion and 0.1 ns of engine setup) no longer fits the 5 ns half cycle. The figures come from `make crossings`, which runs `signoff sim benches/crossings/tdc_stage.toml stage` and `signoff sim benches/crossings/kurri_vernier.toml cell cond arb startup line --samples 0`, both with `--corner ss_hot,ff_hot_low,ss_cold_bcs,ff_hot_wcs`.

| Figure | ss_hot (ss, 1.08 V, 70 C, wcs) | ss_cold_bcs (ss, 1.08 V, -10 C, bcs) | ss_cold in CI |
|---|---|---|---|
| tau_f, `stage` (ps) | 82.5 | 79.9 | |
| tau_f, `cell` (ps) | 82.3 | 79.9 | |
| tau_f, `line` (ps) | 92.9 | 90.2 | 90.9 |
| window sum, `line` (ns) | 5.66 | 5.55 | 5.61 |
| LSB, `line` (ps) | 14.7 | 14.5 | 14.6 |

The LSB stays inside its budget at every crossing (13.4 to 16.7 ps over the three testbenches), and the sensitivity to `iref` stays between -0.92 and -1.05.

The `cell` testbench also shows the starving device of both cells out of saturation when the ramp node crosses half the supply at ss_hot (-106 mV slow, -179 mV fast), ss_cold_bcs (-54 and -126 mV) and ff_hot_low (-14 and -118 mV). Only ff_hot_wcs keeps both positive (+187 and +25 mV).

## Cause

The crossings add nothing new to the ss_cold case. Against ss_cold, the temperature and the passives move tau_f by less than 3 ps, so the miss follows the slow transistors at the low supply. The saturation margin is the open point of the current-set cell, where the switch in series with the starving device drops 0.3 to 0.45 V while the previous tap is still rising, and at 70 C and 1.08 V it is lower than at ss_cold.

## Fix

Not fixed. Both misses stand with the ss_cold case in the notes on the current-set ramp and on the cycle.
