# tdc_arb aperture sigma above 1 ps at tt

## Symptom

With the held latches in place and the StrongARM unchanged, the `arb` testbench gave an aperture sigma over its 21 arbiters of 1.00 ps for mismatch seed 1 and 1.23 ps for seed 2 at tt (`signoff sim signoff/kurri_vernier.toml arb --corner tt --schematic --samples 2` on commit f81e374). The arbiter's budget is 1.0 ps at tt.

## Cause

The latches sit behind the detectors and do not load `sb` or `rb`, so the sigma is the StrongARM's, as in the note on aperture mismatch. A one-arbiter deck (not committed) moved the gate of one device at a time by 10 mV, bisected the aperture at tt with nominal models, and weighted each shift by the threshold sigma of the device's area (3.2 mV um for NMOS, 2.5 mV um for PMOS). The cross-coupled NMOS M4 and M5 and the input M3 gave 0.60, 0.64 and 0.36 ps, the tail 0.26 ps and the d bar inverter 0.22 and 0.18 ps, 1.03 ps in all.

## Attempts

| StrongARM sizes | Estimate from the deck (ps) | `arb` at tt, seeds 1 and 2 (ps) |
|---|---|---|
| M2 to M5 0.8/0.13 um, M13 0.5, M14 0.3, M1 2 um (commit f81e374) | 1.03 | 1.00, 1.23 |
| M2 to M5 0.8/0.2 um | 0.88 | 0.91, 1.15 |
| M2 to M5 0.8/0.25 um, M13 and M14 0.2 um long | 0.99 | |
| M2 to M5 1.2/0.13 um | 0.92 | |
| M2 to M5 1.2/0.2 um, M13 0.8, M14 0.5, M1 3 um (commit 81a9f73) | 0.65 | 0.66, 0.88 |
| M2 to M5 1.6/0.2 um, M13 0.8, M14 0.5, M1 3 um | 0.57 | |

The row of commit 81a9f73 comes from the same command on that commit. A longer channel than 0.2 um slows the regeneration so much that each device's shift grows faster than its threshold sigma falls. The sizes of commit 81a9f73 were kept. They add about 3 um of width to the arbiter, and the gate load on `d` and on `ck` grows by about 1.8 and 1.3 fF.
