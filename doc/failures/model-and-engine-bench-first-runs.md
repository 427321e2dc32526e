# Model and engine testbenches: first runs

## Model LSB error read as negative

Symptom: with the core fault applied, `signoff sim signoff/kurri_vernier.toml model --corner tt --samples 2` printed `lsb_error_pct = -188.7`, and signoff reported the row model_lsb as not measured, because a lone maximum was met only by a negative figure.

Cause: the testbench divided the magnitude of the difference by the line's LSB itself, which is negative when the fast line is slower than the slow one.

Fix: `model.bench.lsb_error_pct` divides by the size of the line's LSB and rejects a zero LSB, with a test in both orders and with a negative line LSB (`tests/test_model_blocks.py`). The faults stage of the CI run of commit 2156c77 then caught the core fault on model_lsb.

## Trim pattern swept from a zero interval

Symptom: `scripts/trim_pattern.py` swept from 2 LSB below a zero interval, while the main line's levels sit about 69 ps (5.6 LSB) below k LSB at tt (`model` testbench), so the pattern for a tester never reached codes 1 to 3.

Cause: the script called the model's sweep without the levels' offset, which the model testbench already applied.

Fix: the script passes `offset_ps` of the die's parameters to the sweep and writes it into the pattern, with a test that the sweep follows an offset (`tests/test_trim_pattern.py`). The `engine` testbench gave 0 failures with it (`signoff sim signoff/kurri_vernier.toml engine`, commit f92106e).

## Engine flow on one thread

Symptom: a clean-clone CI run of commit 77f0a30, which ran the flow with `NUM_CORES=$(nproc)` to shorten it, ran its detailed routing on one thread (`Using 1 thread(s)` in the route log) and was slower than on two. The run was stopped after 58 min.

Cause: inside a signoff bench `nproc` reports one core.

Fix: the flow runs on two threads again (commit 234a465), as in the CI run of commit 2156c77.
