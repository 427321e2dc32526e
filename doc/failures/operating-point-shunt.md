# Operating points that do not converge

## Symptom

With the current-set cells and the parallel reset, the operating point of `line` failed at mismatch seeds 4 and 8 at tt, and that of `cycle` at tt and ss_cold, with "Transient op failed, timestep too small" (`signoff sim` runs). At the first run the gated rails of the restoring inverters also floated while their headers were off.

## Cause

The rails had no DC path while `clear` was high. After the keepers were added, the remaining failures came from gmin and source stepping giving up on the larger netlist, with singular-matrix warnings spread over select and cell nodes.

## Fix

Weak keepers hold both rails at vdd. Every run shunts each node with 1 TOhm (`rshunt` in the simulator options). That rescued seed 4 and the tt `cycle` run. A 10 GOhm shunt rescued the ss_cold `cycle` run too, but in the CI run of commit fd5ce2a it made `convert` fail 14 cases at ff_hot and `staircase` read 5 conversions as invalid at tt, so it was dropped. With 1 TOhm, one mismatch seed of `line` and the ss_cold `cycle` run still stop at the operating point (CI run of commit cfee1fe). Both rows stay on the pending list.

## Extracted stage

With the drawn stage in the whole-circuit benches, gmin and source stepping failed for the nominal `line` run at tt and for five of eight mismatch seeds, each after minutes of stepping, and ngspice's own transient fallback (100 ns steps over 10 us) stopped with too small a step. A 1 GOhm shunt let source stepping finish for the nominal runs but not for the seeds. When the fallback was shortened to 20 ns it finished, but the bias had not settled, and seed 1 ran at about 200 ps a stage instead of 70 ps without any warning.

`line` and `cycle` now skip the stepping and find their operating point by a pseudo-transient of 2 us in 1 ns steps (`optran 0 0 0 1n 2u 0`), longer than the bias settling that `startup` measures (319 to 348 ns in the `signoff run` of commit a7d54ec). On the nominal tt line it gives the same figures as the stepped operating point (LSB 11.957 against 11.955 ps, tau_f 57.541 against 57.543 ps), and with it all eight seeds converge (`signoff sim signoff/kurri_vernier.toml line --corner tt --samples 8`). The pseudo-transient was later cut to 1 us (`optran 0 0 0 1n 1u 0`), which gave an LSB within 0.01% of the 2 us run at tt and ss_cold (`signoff sim` on commit 2e0992e with the change) in about 100 s less a run, and all eight seeds converged with it in the CI run of commit 2156c77. Every run now shunts each node with 1 GOhm, with which `staircase`, `convert` and `startup` found their operating points at every corner in the `signoff run` of commit a7d54ec, and `convert` had no failure at tt and ff_hot, unlike the 10 GOhm shunt of commit fd5ce2a.
