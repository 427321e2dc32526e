# Convert read zero at tt in one clean-clone run

## Symptom

In a clean-clone run of `.ci/run` on commit d8ae176, `convert` failed 14 cases at tt and also failed at ff_hot, while ss_cold passed with rising codes 7, 10, 14 and 19. At tt the first window read `code_raw` 9 with `valid` 1 for a 90 ps interval, and every later window read `code_raw` 0 with `valid` 0, although the transient ran to its end (6101 samples). `staircase` at ss_cold found fewer than three codes inside the range in the same run.

## Cause

Not found, and not reproduced. The project's CI run of commit a00b4cc, whose circuit, benches and logic are those of d8ae176, met function_tt, function and staircase at every corner. On the same tree, `signoff sim signoff/kurri_vernier.toml convert --corner tt --samples 0` gave 0 failures, and the same command on commit 8ed5db2 (the stage with its estimated wire loads) also gave 0 failures. The failing run was made while other worktrees on the machine were building and simulating, so a library or netlist built beside it is the most likely cause, but no file of that run was kept to show it.

## Fix

None in the design. function_tt, function and staircase left `signoff/pending`. If the symptom comes back, keep the run folder and compare `build/cosim/vlnggen.log` and `build/tdc_macro.spice` with those of a passing run first.
