# tdc_arb had no defined starting state

## Symptom

Mismatch seed 6 of the `line` testbench found no DC operating point with the first arbiter, and a failed operating point in ngspice silently becomes a transient one that leaves latches where they happen to be. An operating point of 24 first-cut arbiters with mismatch (seed 1, tt) converged, but it left `q` at 1.08 to 1.13 V, neither low nor high. The same arbiter also remembered how long `ck` had been low. In a variant of the `arb` testbench with one arbiter and the conditioning cycle removed (tt, nominal models), its aperture after a long idle was 7.4 ps earlier than 1.4 ns after a previous decision.

## Cause

With `ck` low both StrongARM outputs are high, and the NAND set-reset latch that followed them is then a pair of cross-coupled inverters with three DC solutions, one of them metastable. Mismatch moves the solutions, but nothing in the circuit chooses one. The internal nodes `xs`, `xr` and `tail` had no device that drove them while `ck` was low. They were charged through the input and cross-coupled NMOS acting as source followers, so they crept up in subthreshold and their level at the next rising `ck` depended on the length of the reset.

## Fix

The set-reset latch is removed. `q` and `done` are now plain logic of the StrongARM outputs through the low-threshold detectors of the note on `done`, so every node of the arbiter has exactly one DC solution with `ck` low, and `q` holds its decision while `ck` is high because the StrongARM itself holds `sb` or `rb` low. Minimum PMOS precharge devices set `xs`, `xr` and `tail` to `vdd` while `ck` is low. They are far smaller than the devices that discharge these nodes at the rising edge. Against the same circuit without them they cost 4 ps of `ck` to `q` far from the aperture and 19 ps 2 ps from it, and they move the aperture from -24 to -41 ps at the sources (the same one-arbiter variant, tt). The aperture after a long idle now differs from the one 1.4 ns after a decision by 0.05 ps.

| Node | Set while `ck` is low by |
|---|---|
| `sb`, `rb` | M8, M9 to `vdd` |
| `xs`, `xr` | M10, M11 to `vdd` |
| `tail` | M29 to `vdd` (M1 is off) |
| `db` | the d bar inverter, from `d` |
| `s`, `r` | detectors M17, M21 on, so low |
| `sn`, `dp` | predriver and NOR, so high |
| `q`, `done` | drivers M23, M26 on, so low |

Note that `q` is valid from the decision until `ck` falls, plus the detector and driver delay (`ck_fall_q_ps`, about 300 ps at tt and 500 ps at ss_cold). It no longer holds through the reset half, so the engine must sample `therm` before the Stop taps clear. It samples at the falling edge of `clk`. In a copy of the `cycle` testbench at ff_hot, the fastest corner, the Stop tap of stage 1 fell 558 ps and its `q` 720 ps after `clk` fell, which leaves the engine's registers a hold margin of about 0.7 ns less their clock buffer.

## Runs

The `arb` testbench (`signoff sim signoff/kurri_vernier.toml arb --corner CORNER --samples 2`) starts with an operating point of its 21 arbiters with mismatch. It prints `op_settled`, the number of arbiters with `q` and `done` below a tenth of `vdd`, and `op_inner_min_v`, the lowest of `sb`, `rb`, `xs`, `xr` and `tail` over three of them. It then bisects the aperture once after a reset decision and once after a set decision (`hysteresis_ps`). The figures are in the table below. The `line` testbench with all eight seeds has not been rerun with this arbiter.

| Corner, seed | op_settled | op_inner_min_v | hysteresis_ps |
|---|---|---|---|
| tt, 1 | 21 of 21 | 1.20 V | 0.03 |
| tt, 2 | 21 of 21 | 1.20 V | -0.03 |
| ss_cold, 1 | 21 of 21 | 1.08 V | 0.03 |
| ss_cold, 2 | 21 of 21 | 1.08 V | -0.03 |
| ff_hot, 1 | 21 of 21 | 1.32 V | -0.03 |
| ff_hot, 2 | 21 of 21 | 1.32 V | -0.03 |

The first-cut arbiter in the same testbench (tt, nominal models) settles none of the 21, with internal nodes down to 0.97 V and a hysteresis of 0.53 ps.
