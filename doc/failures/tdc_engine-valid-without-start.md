# valid is high for a window without a Start or without a line

## Symptom

The engine's Icarus testbench (`tests/engine/run.sh`, part of `make test`) failed five checks on the engine before this change, with 90 passed. In the first window after `rst_n` is released, with both conditioners firing and no line running, the engine reported `code_raw` 31 with `valid` 1 ("first window after release converts on main"). A window whose Start was not seen, with the Stop line running to stage 31, reported `code_raw` 0 with `valid` 1 ("start not seen"), and such a window was accepted into a trim triple ("triple with a missing start is dropped"). The other two failures were the new checks that `line_en` is the main line during reset and that no window without a line reports `valid` 1.

## Cause

`line_en` was reset to 000, and the engine took `valid` from the Stop conditioner's `seen` alone. A conditioner sets `seen` whatever the enables, and a Start that came before the conditioner was armed leaves the Start line idle, so the thermometer reads as Stop before Start.

## Fix

`line_en` resets to the main line, so it is one-hot in every state, and the first window after release converts on main. `seen_start` leaves the macro, and `valid`, the trim triples and the decode need `seen` and `seen_start` together. A window without both reads 31 with `valid` 0. The testbench now passes all 95 checks.
