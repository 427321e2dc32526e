# Convert reads zero at tt after the stage lost its wire loads

## Symptom

In the clean-clone CI run of commit d8ae176, `convert` failed 14 cases at tt and also failed at ff_hot, while ss_cold passed with rising codes 7, 10, 14 and 19. At tt the first window read `code_raw` 9 with `valid` 1 for a 90 ps interval, and every later window read `code_raw` 0 with `valid` 0, although the transient ran to its end (6101 samples). `staircase` at ss_cold found fewer than three codes inside the range in the same run.

## Cause

Not found. Two changes since the last passing `convert` at tt (CI run of commit 1cabe58) are candidates. The new sizes of commit 8ed5db2 (lighter cell switch, four fast units, smaller arbiter) were run through `convert` only at ss_cold, where they passed. The merge of the drawn stage then removed the estimated wire loads from the delay cells, selects and arbiter, so the schematic now simulates without them.

## Fix

Not fixed. The next step is `signoff sim signoff/kurri_vernier.toml convert --corner tt --samples 0` on commit 8ed5db2, to decide between the two causes. function_tt, function and staircase stand in `signoff/pending` meanwhile.
