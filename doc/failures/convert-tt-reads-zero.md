# Convert read zero in clean clones

## Symptom

In a clean-clone run of `.ci/run` on commit d8ae176, `convert` failed 14 cases at tt and also failed at ff_hot. At tt the first window read `code_raw` 9 with `valid` 1 for a 90 ps interval, and every later window read `code_raw` 0 with `valid` 0, although the transient ran to its end. The project's CI run of commit a00b4cc, on the same circuit, met function_tt and function, and `signoff sim ... convert --corner tt` in the working tree gave 0 failures. A clean-clone run of commit 1b818a0 failed again: 11 cases at tt and 11 to 14 at every corner, where a `signoff run` of the same circuit in the working tree had failed none at tt.

## Cause

`scripts/build_cosim.sh` points ngspice's source path at a patched copy of the Verilator shim, whose bit masks are widened to 64 bits for the engine's 41-bit input vector. It wrote the path with a plain `set`, and ngspice lowers the case of a plain `set`. Both failing clones sat under `mktemp -d`, whose name has capitals, so the lowered path did not exist, and vlnggen quietly compiled the stock shim from the ngspice installation (its log names `/usr/local/share/ngspice/scripts/src/verilator_shim.cpp`). With the stock shim every engine input above bit 31 is lost. The working tree and the project's CI sit under lowercase paths, so they got the patched shim.

## Fix

The path is written with `setcs`, which keeps its case, and the script now fails when the vlnggen log does not show the patched shim being compiled. With the old `set` in a clone under `/tmp/CapsTest` the script stops with "vlnggen did not compile the patched shim"; with `setcs` it builds from the patched copy.
