# Head-of-line INL of the extracted line

## Symptom

Without mismatch the `line` testbench on the extracted stage gives 0.65 LSB of INL at tt, nearly all in stages 1 to 7. Their transition levels step by 12.8 to 15.3 ps against about 11.7 ps from stage 9 on. On the stage schematic the same testbench gives 0.17 LSB with no such steps (`signoff sim signoff/kurri_vernier.toml line --corner tt --samples 0`, with and without `--schematic`, commit 2ed25b6).

## Runs

Each run below is a variant of the `line` deck at tt on the extracted stage of commit 2ed25b6, run once and not kept.

| Variant | INL (LSB) | What it shows |
|---|---|---|
| Start and Stop 4.0 ns after the window opens instead of 1.0 ns | 0.65 | not the settling of the rails or the bias after the reset |
| Rail headers ten times wider (rail droop 6 mV instead of 40 mV) | 0.58 | the rails add little |
| `vbn` and `vbp` held by ideal sources at their operating point | 0.64 | not the bias |
| Stop 4 ns after Start, and Start 4 ns after Stop | not taken; tap steps of each line flat within 0.3 ps from stage 3 | each line alone has no head error |
| Arrivals probed on the line nodes between the stages as well as at the arbiter inputs | line steps flat within 0.5 ps from stage 3 | the error is not in the lines |

The `clear` net moved by at most 10 mV during the conversion.

## Cause

The head error is an interaction between the Start and Stop paths at the arbiter input, not in the delay lines. The delay from a slow cell's output to the Start input of its arbiter is 231 ps at stage 1 and grows to 246.5 ps at stages 6 and 7, then settles near 240 ps. The Stop path grows by 5 ps over the same stages. In a zero-interval run the Stop edge overtakes the Start edge between stages 2 and 3 and reaches the arbiter 0 to 70 ps ahead of it in stages 3 to 7. The StrongARM has then fired before its `d` input rises, so the input device's channel is formed and the select output drives a larger load than when `d` rises before `ck`. The extracted select output is slow (about 160 ps from the tap to the arbiter input), so the extra load moves its edge by up to 15 ps. With the two lines apart in time the load is the same at every stage, and the steps are flat.

A decision is made while Start and Stop reach the arbiter together, so a real transition level sees the same load at every stage. The zero-interval reading takes stages 3 to 7 in the state where Stop came first, and so reports an INL that the conversion does not have. The testbench still reads it, and the row counts it.

## Fix

Not fixed yet. A select output that is strong against the arbiter's input, or an input stage whose load does not change once the arbiter has fired, shrinks the error in proportion. The stage is being redrawn with its selects beside the lines, and this note is to be read again against that drawing.

## After the Start offset delay

Start now waits two minimum inverters ahead of its conditioner (`doc/failures/tdc_macro-start-offset.md`). In the zero-interval run of `line` the Stop edge therefore reaches every arbiter first, so every Start select drives the same fired arbiter and the head steps are gone. Without mismatch the INL is 0.21, 0.27 and 0.10 LSB at tt, ss_cold and ff_hot, with an LSB of 12.28, 13.53 and 11.35 ps (`signoff sim signoff/kurri_vernier.toml line --corner tt,ss_cold,ff_hot --samples 0` on commit 9453bd6). The select output is as weak as before, so a decision in which Start and Stop arrive together still sees a lighter load than the measured levels assume, and ss_cold stays over 0.25 LSB.
