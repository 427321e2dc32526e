# tdc_arb aperture depended on the stored bit

## Symptom

With the first latch wiring, the aperture found by the `arb` testbench (`signoff sim signoff/kurri_vernier.toml arb --corner tt`) moved by 1.7 ps between a run that started with `q` low and one that started with `q` high. A conversion therefore depended on the code of the previous one.

## Cause

Each NAND gate of the set-reset latch had the transistor gated by the StrongARM output (`sb` or `rb`) at the top of its series pull-down, next to the output. Its source then sat either at ground or near `vdd` minus a threshold, depending on the stored state, so the gate capacitance that `sb` and `rb` saw during the decision depended on `q`.

## Fix

The transistors gated by `sb` and `rb` (M17, M21) are placed at the ground end of the series stack, and the feedback transistors (M18, M22) are placed above them. Their source is then at ground in both states. The remaining difference is 0.3 ps at tt.

## Later change

The set-reset latch has since been removed (see the note on the starting state), so no stored bit is left to load `sb` and `rb`. The `arb` testbench bisects the aperture once after a reset decision and once after a set decision and prints the difference as `hysteresis_ps`. It is within the 0.06 ps step of that second bisection at every corner.
