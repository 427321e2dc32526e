# tdc_arb hysteresis above 0.1 ps at ss_cold

## Symptom

The `arb` testbench bisects the aperture once after a reset decision and once after a set decision, with no `clr` between, and prints the difference as `hysteresis_ps`. With the held latches and the StrongARM of commit 81a9f73 it gave 0.03 and -0.03 ps at tt for seeds 1 and 2 and 0.03 ps at ff_hot for seed 1, within the 0.06 ps step of the second bisection, but -0.09 and -0.22 ps at ss_cold for seeds 1 and 2 (`signoff sim signoff/kurri_vernier.toml arb --corner C --schematic --samples 2` on commit fcd90fe). The budget is 0.1 ps.

## Cause

Not proven. The `q` latch is set by `s` through M18, whose drain is `qn`, and reset by `r` through M35, whose drain is `qh`. Both drains sit at the stored bit, so the load that `s` and `r` present depends on it once they start to rise. Near the aperture at ss_cold both StrongARM outputs sag together for several hundred ps, the detectors begin to move, and the difference couples back into `sb` and `rb` through the detectors' gate-drain capacitance.

## Not fixed

A second inverter between each detector and the latch would give `s` and `r` a load that does not depend on the bit, at about 30 to 60 ps more from `ck` to `q`. That changes the arbiter's topology, which is fixed for the drawn stage, so it is left open.

## At the drawn sizes

With the StrongARM back at the drawn sizes (commit 0f59339), `signoff sim signoff/kurri_vernier.toml arb --corner tt,ss_cold --schematic --samples 2` on commit 6bfe6d5 gives a hysteresis of 0.03 ps at tt and -0.34 and -0.59 ps at ss_cold for seeds 1 and 2, with an aperture sigma of 1.00 and 1.23 ps at tt and 1.69 and 2.11 ps at ss_cold. After the testbench's 20 ns supply ramp, all 21 arbiters start with `q` and `done` low at tt, but only 1 of 21 at ss_cold. In the macro the first `clr` clears such a latch before the first window, and `cycle` and `convert` at ss_cold read every stage correctly, but the starting state is not the one the testbench expects.
