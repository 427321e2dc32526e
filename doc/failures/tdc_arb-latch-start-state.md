# tdc_arb latches came up set or metastable

## Symptom

The arbiter now holds its decision in two latches that only `clr` clears, so with `ck`, `d` and `clr` low at the operating point each latch has two stable states. In the first cut (commit ae222b6) the `arb` testbench, with `clr` low at the operating point, found 5 and 2 of its 21 arbiters with `q` and `done` low (`signoff sim signoff/kurri_vernier.toml arb --corner tt --schematic --samples 2`). A deck of 21 mismatched arbiters and an operating point alone (not committed) showed `qn` and `qh` both near 0.58 V in most of them, the metastable solution of the `q` latch. In the same deck a pseudo-transient with a 200 ns supply ramp left all 21 `done` latches set at tt, ss_cold and ff_hot.

## Cause

The `q` latch is a pair of NOR gates, and in the first cut the two sides had pull-ups of similar strength, so nothing chose a state. The `done` latch was an OAI gate set by `dp`, which is active low. `dp` rises with the supply only through its two-high pull-up, so during the ramp it was low long enough to set the latch.

## Fix

Both latches are now NOR pairs set by the active-high detector outputs, which the precharged StrongARM holds low while the supply comes up. The side that is high when clear (`qn`, `dp`) has the stronger pull-up, and the side that is high when set (`qh`, `dh`) has a stack of 0.15/0.5 um PMOS and a 0.5 um pull-down gated by the other side. In the deck above, a pseudo-transient from 0 V and one with a 200 ns supply ramp both left every `q` and `done` low in all 21 arbiters at tt, ss_cold and ff_hot, mismatch seeds 1 to 3.

Newton's own operating point from a zero guess still lands some latches set (between 0 and 21 of 21 over the same corners and seeds), because the solution it reaches depends on the guess and not on the circuit. The macro clears every latch with `clr` when `clk` first rises, so a whole-circuit testbench converts correctly from either state. The `arb` testbench finds its first operating point by a pseudo-transient with a 20 ns supply ramp (`optran`), as the `line` and `cycle` testbenches find theirs by a pseudo-transient, and prints `op_settled`.

| `arb`, tt, `--samples 2`, `clr` low at the operating point | seed 1 | seed 2 |
|---|---|---|
| First cut, Newton operating point (`op_settled` of 21) | 5 | 2 |
| Now, pseudo-transient operating point (commit f81e374) | 21 | 21 |

## Still open

With the StrongARM of commit 81a9f73 (M2 to M5 1.2/0.2 um, tail 3 um) the latches no longer power up clear at ss_cold. The `arb` testbench with the supply ramp gave `op_settled` 1 and 0 for seeds 1 and 2 at ss_cold and 21 for both at ff_hot (`signoff sim signoff/kurri_vernier.toml arb --corner C --schematic --samples 2` on commit fcd90fe), and a pseudo-transient from 0 V without the ramp gave the same 1 and 0 on the commit before. The larger drains on `sb` and `rb` slow their precharge while the supply comes up, so `s` or `r` rises for long enough to set a latch. Every operating point still converged, and `clr` clears every latch at the first rising edge of `clk`, so no testbench is left without an operating point, but the starting state is only defined after that first `clr`. A wider precharge (M8, M9) or a set side that stays off until `sb` and `rb` are up is the next step.
