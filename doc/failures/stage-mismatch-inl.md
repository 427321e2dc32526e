# Raw INL with mismatch is well above the budget

## Symptom

The `line` testbench with the kit's mismatch models gives a maximum raw INL of 2.5 to 3.8 LSB over seeds 1 to 5, 7 and 8 at tt, against the specification's 2 LSB (CI run of commit 97126e4). Without mismatch the same testbench gives 0.46 LSB. The budget for the stage mismatch, sigma of (tau_s - tau_f), is 0.05 LSB, which would give a raw INL of about 0.3 LSB.

## Cause

Not separated by simulation yet. The likely contributors, largest first:
- The tap buffers that `tdc_sel3` gained to unload the taps are minimum inverters (0.3/0.15 um). Their threshold mismatch is some 30 mV, and the starved tap edge they see rises at only about 15 mV/ps, so each buffer moves its tap by about 2 ps, a sixth of an LSB.
- The arbiter's aperture has a mismatch sigma near 1 ps (see the arbiter note).
- The switch devices of the delay cells (0.5 to 1 um) are small, and their mismatch adds to that of the starving units.

## Fix

Not fixed in the first cut. The tap buffers need area for matching (or a steeper tap edge), and the arbiter needs the offset work in its own note. The row inl_raw stays on the pending list with these figures.

## Operating point

In the same run, mismatch seed 6 found no DC operating point: gmin stepping and source stepping both failed under KLU, with singular-matrix warnings on PSP internal nodes and on a select node. With the SPARSE solver seed 6 converged and seed 8 failed instead (a `signoff sim` of `line` with eight seeds). The arbiter's tail and internal nodes float while `ck` is low, and its latch and the conditioner latches are bistable, which leaves the operating point poorly conditioned. Precharging the arbiter's internal nodes or giving the testbench a defined starting state are the candidates. The row stays on the pending list meanwhile.

## Current-set cells

On the current-set cells with one gated rail per line (`signoff sim signoff/kurri_vernier.toml line --corner tt`, seeds 1 to 8, commit fd5ce2a) every seed reaches its operating point, and the maximum raw INL is 1.22 to 2.08 LSB, with seed 6 above 2 LSB. The INL without mismatch is 0.35 LSB. The `cell` testbench puts the stage sigma of the delay cells alone near 0.06 LSB, which accounts for about 0.4 LSB of INL, so the larger part still comes from the taps' path to the arbiter inputs. The minimum tap inverters of `tdc_sel3` remain the first candidate. The row stays on the pending list.

## Cause found

A 31-stage chain deck at tt with the kit's mismatch models (main lines, idle replicas, both selects and the arbiters of every stage, not committed) separates the parts. At seed 6 the stage sigma of the delay cells was 1.30 ps (0.072 LSB), but the sigma of the select offset, the difference between the Start and the Stop select delays of a stage, was 10.7 ps (0.59 LSB). The INL of the tap arrivals at the cells' outputs was 0.21 LSB, and at the selects' outputs 1.37 LSB. The rising tap edge is inverted by the select's tap buffer, whose 0.15 um NMOS then pulls the select node and the output inverter's gate down through a transmission gate. That minimum device sets both the delay and its spread.

## Fix

The tap buffers' NMOS went from 0.15 to 0.8 um (the PMOS, used only by the reset edge, stays at 0.3 um). In the same chain deck the select offset sigma fell to 2.7 ps (0.15 LSB) and the INL at the selects' outputs to 0.47 LSB at seed 6 and 0.29 LSB at seed 3. Widening the transmission gates as well gave no further gain and cost select energy.

`signoff sim signoff/kurri_vernier.toml line --corner tt -j 2` (seeds 1 to 8) now gives a maximum raw INL of 0.39 to 0.68 LSB, and every seed reaches its operating point.
