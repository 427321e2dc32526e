# Operating points that do not converge

## Symptom

With the current-set cells and the parallel reset, the operating point of `line` failed at mismatch seeds 4 and 8 at tt, and that of `cycle` at tt and ss_cold, with "Transient op failed, timestep too small" (`signoff sim` runs). At the first run the gated rails of the restoring inverters also floated while their headers were off.

## Cause

The rails had no DC path while `clear` was high. After the keepers were added, the remaining failures came from gmin and source stepping giving up on the larger netlist, with singular-matrix warnings spread over select and cell nodes.

## Fix

Weak keepers hold both rails at vdd. Every run shunts each node with 1 TOhm (`rshunt` in the simulator options). That rescued seed 4 and the tt `cycle` run. A 10 GOhm shunt rescued the ss_cold `cycle` run too, but in the CI run of commit fd5ce2a it made `convert` fail 14 cases at ff_hot and `staircase` read 5 conversions as invalid at tt, so it was dropped. With 1 TOhm, one mismatch seed of `line` and the ss_cold `cycle` run still stop at the operating point (CI run of commit cfee1fe). Both rows stay on the pending list.
