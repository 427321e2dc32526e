# tdc_arb aperture mismatch above target

## Symptom

The aperture of the arbiter has a mismatch sigma of about 1 ps at tt against a target of 0.5 ps (0.03 LSB in the architecture's budget). Six mismatch samples of the first circuit gave 0.97 ps. The present `arb` testbench measures 21 arbiters in each run, and the figures below come from `signoff sim signoff/kurri_vernier.toml arb --corner CORNER --samples 2`, which runs seeds 1 and 2.

| Corner | aperture_sigma_ps, seed 1 | seed 2 | aperture_count |
|---|---|---|---|
| tt | 0.93 | 1.19 | 21, 21 |
| ss_cold | 1.74 | 1.76 | 21, 21 |
| ff_hot | 0.66 | 0.90 | 21, 21 |

## How it is measured

With `--samples N`, signoff loads the `_mismatch` sections of the kit's model libraries and runs sample i with `.option seed=i`. The kit's MOS subcircuits draw threshold, mobility, width and length offsets with `agauss` for every instance when the deck is read, and a `reset` keeps the draw, so each arbiter has its own. All 21 arbiters hang on one pair of tap drivers, each through its own wire (100 ohm and 1 fF on `d` and on `ck`), so only the arbiters differ. After the reference arbiter's aperture is bisected, one transient sweeps the group across it, with `d` leading `ck` by 0.5 ps more in each 2 ns cycle over 33 cycles (plus and minus 8 ps). An arbiter's aperture is taken from the number of cycles in which it reads 1, which stays correct if a decision near the step flickers. The quantization adds 0.14 ps in quadrature. The testbench prints `aperture_count`, the arbiters whose step lies inside the sweep, and gives the sigma only when all 21 do. Without mismatch models (no `--samples`) the sweep is left out, because it would repeat one arbiter 21 times.

## Cause

A 10 mV source in series with the gate of one device at a time, in a one-arbiter variant of the `arb` testbench at tt with nominal models, moves the aperture as follows. The sigma column takes the kit's threshold mismatch for the device's area.

| Device | Aperture shift for 10 mV (ps) | Threshold sigma (mV) | Aperture sigma (ps) |
|---|---|---|---|
| M2, input on `d` | -0.07 | 9.9 | 0.07 |
| M3, input on `db` | 0.64 | 9.9 | 0.64 |
| M4, cross-coupled NMOS | -0.57 | 9.9 | 0.56 |
| M5, cross-coupled NMOS | 0.71 | 9.9 | 0.70 |
| M6, M7, cross-coupled PMOS | -0.08, 0.12 | 6.8 | 0.05, 0.08 |
| M13, d bar pull-down | -0.21 | 12.1 | 0.26 |
| M1, tail | 0.50 | 6.2 | 0.31 |

Their sum in quadrature is 1.2 ps. The aperture sits about 40 ps after `ck` at tt, so for most of the integration only the `db` side conducts, and the decision is a race between the head start of `xr` and the later, stronger pull on `xs`. The currents of M3, M4, M5 and the tail set that race, while the `d` input itself matters little. At ss_cold the aperture moves to about 64 ps after `ck` and the sigma grows with it.

## Fix

Not fixed. Scaling M1 to M5 and the d bar inverter up by four would halve the sigma, at four times the load on `d` and `ck`, which the select and the line cells would then have to drive. A shorter integration window (an aperture close to `ck`) would attack the cause. Both change the loads of neighbouring blocks and are left open, so the arbiter's share of the stage mismatch stays at about 1 ps.
