# Delay cell redesigned as a current-set ramp

## Symptom

The first-cut cells (a starved inverter driving a second starved inverter) had a delay set by the device thresholds rather than by the starving current. Their LSB moved by only -0.35 per unit of relative iref, spread from 6.6 to 29.9 ps over the corners, and tau_f reached 189 ps at ss_cold (CI run of commit 97126e4, see the vernier budget note).

## Cause

Each starved ramp drove a stage that was itself starved, and the starving NMOS sat in triode with 0.1 to 0.18 V across it during the edge.

## Attempts

All three attempts keep one starved stage, whose ramp node n1 is discharged through a switch and a starving NMOS M4, followed by a restoring inverter. The first two were run on chains of 31 slow and 31 fast cells biased by a diode fed from an ideal current, in decks that are not committed.

1. Switch at the rail, M4's drain on n1, units of 2/2 um and 2/1 um. M4 turns on from off at every edge, because its source floats up to vbn minus a threshold while the switch is open. Its channel charge then pushes n1 up by about 0.4 V through the drain (n1 overshoots to 1.63 V) and draws some 45 fC per stage from vbn. With 2/2 um units tau_s was about 520 ps. With 2/1 um units and 10 pF on vbn, tau_s was still 215 ps, and the droop along the line raised the LSB from 10.5 ps (first five stages) to 17.8 ps (last five), a systematic INL of 1.6 LSB. The channel charge grows as L squared over the overdrive, so a long starving device cannot be switched this way.
2. Switch between n1 and M4, units of 2/2 um. M4 now stays in inversion with its source at vss and never kicks vbn, but n1 shares its charge with M4's triode channel as the switch closes. For the fast cell the shared charge took n1 below the restoring trip, so its delay no longer followed the current: the LSB moved by -2.0 per unit of relative iref.
3. Switch between n1 and M4, units of 4.8/0.6 um, a wide switch (8 um) and a strong restoring pull-up (6 um PMOS over a 1 um NMOS). The shared charge scales with the units like the current, so it cancels in the LSB, and the short unit keeps it below the ramp charge. This is the committed cell. The bias diode is 1.2/0.6 um at 40 uA, so a unit carries about 160 uA.

## Figures of the committed cell

From `signoff sim signoff/kurri_vernier.toml cell --corner C` and `line --corner C --samples 0` before the parallel reset was added (the reset added about 5 ps to tau_f, see the reset note):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| LSB, `line` (ps) | 16.7 | 16.1 | 16.4 |
| tau_f, `line` (ps) | 57.2 | 79.5 | 44.4 |
| LSB sensitivity to iref, `cell` | -1.05 | -1.05 | -0.94 |
| M4 saturation margin at n1 = vdd/2, slow / fast cell (mV) | +68 / -55 | -54 / -125 | +189 / +30 |

With the kit's mismatch models (`cell --corner tt --samples 2`, seeds 1 and 2, 30 separate slow and fast cells each) the stage sigma of (tau_s - tau_f) was 1.25 to 1.36 ps, 0.059 to 0.065 LSB, in a variant with a 21 ps LSB.

In the CI run of commit fd5ce2a, with one gated rail per line and the parallel reset, `line` gave an LSB of 15.5, 14.6 and 15.7 ps and tau_f of 64.2, 90.9 and 49.2 ps at tt, ss_cold and ff_hot.

## Two fast units more, a lighter switch

The fast cell now has four units against the slow cell's two. With a unit ratio of 2:3 the fast ramp lasted two LSB; with 2:4 it lasts one, so tau_f falls by about one LSB at every corner while the LSB stays at the unit current and ramp charge. The switch M3 went from 8 to 4 um and the restoring inverter from 6/1 to 4/0.4 um, for power (see the power note), and the bias diode is now 1.7/0.6 um, so a unit carries about 120 uA. The stage sigma also drops, because the fast ramp's share of it halves: 1.24 ps (0.070 LSB) against 1.44 ps (0.081 LSB) for the same cell with three fast units, in a 31-stage chain deck at seed 6 (not committed).

`signoff sim signoff/kurri_vernier.toml cell --corner C --samples 0`:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| LSB (ps) | 16.5 | 17.1 | 15.5 |
| tau_f (ps) | 47.5 | 71.8 | 33.8 |
| LSB sensitivity to iref | -1.16 | -0.96 | -1.09 |
| M4 saturation margin at n1 = vdd/2, slow / fast cell (mV) | -19 / -152 | -90 / -168 | +66 / -139 |

The fast cell's starving device is further from saturation than before, because the 4 um switch now carries about 480 uA. A wider switch helps only a little: with M3 at 6 and 8 um (same bias) the margins at tt were +44 / -125 and +91 / -103 mV, while the larger drain capacitance on n1 raised the LSB to 23 and 29 ps, which a higher current would have to bring back down. The LSB still follows the current within the -0.8 to -1.2 band at every corner.

## Open points

- The starving device of the fast cell is not saturated at the end of the ramp at any corner, and that of the slow cell only at ff_hot, because the switch in series with it drops too much while the previous tap is still rising. The LSB still follows the current (sensitivity within -0.8 to -1.2 at every corner).
- tau_f is above the 70 ps budget at ss_cold in the `cell` testbench (71.8 ps), so the window does not fit the half cycle there (see the cycle note).
- The slow cell's starving device has 5.8 um2 of gate, below the 8 um2 budget; the fast cell's has 11.5 um2. The stage sigma, 0.070 LSB in the chain deck, is above the 0.05 LSB budget.
