# Macro power above 1 mW after the cell redesign

## Symptom

`staircase` at tt gives 1.22 mW against the 1 mW row in the CI runs of commits fd5ce2a and cfee1fe. The first-cut circuit gave 0.57 mW (CI run of commit 97126e4). A first version of the parallel reset, with one header for each stage, gave 1.48 mW (`signoff sim signoff/kurri_vernier.toml staircase --corner tt`).

## Cause

A chain of five stages at tt drew about 270 fC a stage and cycle from the supply, bias excluded (a chain deck with an ideal clear source, not committed). The largest parts are:
- the current-set cells, whose ramp node (mostly the 6 um restoring pull-up's gate) and tap (the next cell's 8 um switch) hold about 40 fF each,
- the reworked arbiter, which returns `q` low in every reset, about 144 fJ a decision (`arb` testbench),
- with headers in every stage, the clear net's 62 headers of 16 um, about 80 fC a stage. Moving to one header per line removed most of this and gave 1.22 mW.

## Breakdown

An eight-stage deck with separate supplies for the delay cells, their gated rails, the selects and the arbiters, run for one 100 MHz cycle at tt with an 8 LSB interval (not committed), gave per stage and cycle, bias excluded:

| Part | Before (fJ) | After (fJ) |
|---|---|---|
| Delay cells, ramp nodes and reset (vdd) | 73 | 44 |
| Gated rails, taps and the restoring inverters' crowbar current (vrs, vrf) | 81 | 54 |
| Two selects | 62 | 52 |
| Arbiter | 80 | 60 |

The clear net, the conditioners and the bias (about 105 uA, 0.13 mW) make up the rest of the macro's figure.

## Fix

- The delay cells' switch M3 went from 8 to 4 um and the restoring inverter from 6/1 to 4/0.4 um. The switch's gate was most of the tap load, and the weaker pull-down cuts the crowbar current while the ramp is slow. The smaller ramp capacitance lowered the LSB, so the bias diode was widened, which lowers the unit current (see the delay-cell note for the change to four fast units).
- The select's output inverter went from 1.4/0.7 to 1.0/0.5 um.
- The arbiter was scaled to about two thirds (input pair and latch 0.8 um, tail 2 um), and its `done` driver, which only stage 31 uses as `hit`, went from 1.6/0.8 to 0.6/0.3 um. At ss_cold the `arb` testbench gives 764 ps from `ck` to `q` 2 ps from the aperture and 492 ps 50 ps from it, as before the change (`signoff sim signoff/kurri_vernier.toml arb --corner ss_cold --samples 0`).

`signoff sim signoff/kurri_vernier.toml staircase --corner tt --samples 0` now gives 0.93 mW and a staircase error of 0.74 LSB.

## Extracted stage

With the drawn stage in the whole circuit the power at tt rose again: 1.36 mW with the tap risers between vss shields (`signoff run` on the merge of the layout branch), 1.24 mW with unshielded risers in their first places (`signoff sim signoff/kurri_vernier.toml staircase --corner tt` on the drawing of commit efa9cd4 without shields) and 1.28 mW with the risers as drawn now (`signoff run` of commit a7d54ec), against 0.86 mW on the schematic of commit efa9cd4 (`signoff sim`, same bench). Extraction gives 206 fF of wiring a stage. About 140 fF of it switches in every run-mode conversion on the main line: the two main taps (9.0 and 9.4 fF) and the inputs of the next stage, the two select muxes (10.9 and 10.7 fF), the Start and Stop taps into the arbiter (3.9 and 8.5 fF), the arbiter's own nets (about 49 fF), the tap buffers and the cells' inner nodes, and `clear` (8.1 fF). Shorter taps alone cannot recover the 0.28 mW, so the row stays open until the band rows are drawn tighter and the stage's switched energy comes down.

## Main pair in the middle rows (tried, not kept)

### Breakdown on the extracted stage

A scratch deck (not committed) runs the whole macro with the extracted stage at tt and gives each part its own supply: the delay cells, the vrs and vrf headers, the two selects, the arbiter, the conditioners, the bias with its 10 uA reference, and the clear driver. It makes five conversions at 100 MHz with Start and Stop on the pins and the main line enabled, and averages from 10 to 60 ns. On the drawing of commit 988ce7b it gives 1.25 mW in all, against 1.28 mW from `staircase`, and on the drawing with the main pair in the middle rows (below) it gives 1.22 mW. The five conversions read codes 9 to 31 before the change and 7 to 29 after it, because the LSB grew, so the arbiter's share after the change is slightly low.

| Part | Before (fJ a stage and cycle) | After (fJ a stage and cycle) |
|---|---|---|
| Delay cells (vdd) | 33 | 34 |
| Slow line rail, taps and crowbar current (vrs) | 53 | 53 |
| Fast line rail, taps and crowbar current (vrf) | 52 | 51 |
| Two selects | 94 | 94 |
| Arbiter | 87 | 81 |

| Macro part | Before (fJ a cycle) | After (fJ a cycle) |
|---|---|---|
| Bias with its reference | 1292 | 1295 |
| Clear driver and net | 958 | 881 |
| Two conditioners | 323 | 327 |

The 31 stages take 9.9 pJ of the 12.5 pJ a cycle. Each gated rail falls to 0.63 V in every reset and is charged again when the window opens. On the main path of that drawing the extracted wiring that switches in a conversion is about 150 fF a stage: 47 fF of arbiter nets, 26 fF of select nets (the two mux nodes alone 20 fF), 24 fF of rails, 20 fF of main taps and inputs, 13 fF of cell nodes, 13 fF of Start and Stop taps and 8 fF of `clear`.

### Change tried

In the drawing that was tried, the delay rows are stacked s1 f2 s0 f0 s2 f1 from the band up, so every pair is still centred on the column, and the main pair takes the two middle rows. The main taps now run up to the fourth delay row instead of the sixth. The f0 riser moved to the slot beside s2 and vbp, and f1 took its old slot beside the clear strap. `clear` rises while the main Stop tap falls, so the 2.1 fF between them was charged twice in every reset. Replica taps are longer now, but they switch only during trim.

Extraction (`signoff run signoff/tdc_stage.toml`) gives:

| Net | Before (fF) | After (fF) |
|---|---|---|
| s_out0 | 9.0 | 8.4 |
| f_out0 | 9.4 | 8.0 |
| f_out0 to clear | 2.1 | 0 |
| Replica taps | 8.8 to 11.5 | 10.0 to 12.1 |
| Select mux nodes | 10.9 and 10.7 | 10.2 and 9.7 |
| Stage in all | 206.5 | 206.6 |

The Stop tap of each pair against its Start tap is 0.35, 0.83 and 2.08 fF heavier on main, A and B before the change, and -0.38, -0.41 and 2.09 fF after it, so main now sits at the median of the three lines in tap balance.

### Results

| Figure | Before | After |
|---|---|---|
| Power at tt (`staircase`) | 1.283 mW | 1.248 mW |
| Staircase error at tt | 0.73 LSB | 1.27 LSB |
| Stage LSB, tt, ss_cold, ff_hot (`stage`) | 12.90, 13.52, 12.10 ps | 13.87, 15.06, 12.74 ps |
| Cycle at ss_cold | 11.54 ns (conversion 4.67 ns) | 11.37 ns (conversion 4.58 ns) |
| Line LSB, tt, ss_cold, ff_hot (`line`) | 12.0, 12.9, 11.3 ps | 13.03, 14.51, 11.96 ps |
| tau_f, tt, ss_cold, ff_hot (`line`) | 57.5, 89.5, 39.9 ps | 55.4, 86.1, 38.4 ps |
| Stage area | 794.6 um2 | 794.6 um2 |

The before column of power, staircase error and stage LSB comes from `signoff sim signoff/kurri_vernier.toml staircase --corner tt --samples 0` and `signoff run signoff/tdc_stage.toml` on commit 988ce7b, its cycle from the CI run of commit ad44fc0, and its line figures from the run given in "tdc_stage layout: coupled tap risers cancel the LSB" (section Shields removed). The after column comes from the same commands and `signoff sim signoff/kurri_vernier.toml cycle --corner ss_cold --samples 0` and `signoff sim signoff/kurri_vernier.toml line --corner tt,ss_cold,ff_hot --samples 0` on that drawing, which was commit 3bf3119 of a side branch. `signoff run signoff/tdc_stage.toml` passes DRC, LVS and the LSB row on both. The lighter main Stop tap speeds the fast line more than the slow one, so the LSB grew by about 1 ps.

The larger staircase error is the first conversion that reads 31 (conversion 16 at 326 ps). Its fit value is 29.7, so the codes jump from 28 to 31 across one step of 26.5 ps. Inside the range the codes lie within 0.54 LSB of the fit, against 0.73 LSB before. The run before the change also reached 31 one step after 29, but its 16 intervals fell so that the fit there was 30.6.

### Outcome

The drawing was not kept, so the stage stays as in the layout section of the README. It lowered the power by 3% without closing the row, and the staircase error at tt rose from 0.73 to 1.27 LSB. That rise looks like the sampling of the top code, but it was not confirmed, and the other corners of `staircase`, `convert` and the mismatch seeds of `line` were not run on it.

### Still open

The row stays open at 1.28 mW. Reaching 1 mW needs about 2.5 pJ a cycle less, or 80 fJ a stage. The parts that are left, and what would move them, are:
- The selects (94 fJ). The mux node joins the three transmission gates in three band rows to the output inverter in a fourth, so it switches 10 fF in every conversion. A select that combines each line in its own row (a NAND of tap and enable per line and a three-input NAND at the arbiter) would leave the long nets on the replica lines, which are idle in run mode. This changes the select's circuit and the band floorplan.
- The arbiter (81 to 87 fJ). Its q driver, sn inverter and done gate sit in the three upper band rows, so sn, s and dp run across the band (5 to 6 fF each). The two lower rows have no room for them. The done gate switches in every stage but only stage 31 uses it.
- The gated rails (104 fJ). Each rail falls to 0.63 V in the reset. A rail that falls less, or less rail wiring (about 12 fF a stage a rail), would cut the charge drawn when the window opens.
- The bias (1.3 pJ a cycle, 0.13 mW). Halving the 40 uA output branches would save 48 uW, but the settling time scales with the branch current, so start-up would take about twice today's 319 to 348 ns, over the 500 ns target. This was not tried.
