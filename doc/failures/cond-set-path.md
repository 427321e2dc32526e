# Six gates between the Start pin and the line head

## Symptom

The `cycle` row was met at ss_cold with 0.34 ns to spare (9.66 ns against 10 ns). Its conversion runs from the Start pin to the stage-31 `q`, and a conditioner deck at ss_cold (not committed) put 439 ps of it between the Start pin and `out0`. The `cond` testbench gives the same on the flip-flop conditioner (`signoff sim signoff/kurri_vernier.toml cond --corner C --samples 0` on commit efa9cd4, C being ss_cold, tt and ff_hot):

| Corner | Start pin to `out0`, Start 0.5 ns after `clk` (ps) |
|---|---|
| ss_cold | 439.61 |
| tt | 277.73 |
| ff_hot | 197.52 |

## Cause

The set path had six gates: the input inverter, the clock inverter, the slave transmission gate, `q`, the enable NAND and the output inverter. Upsizing them saved only 120 ps in that deck.

## Two-gate set path (commit ea58b15, reverted)

In the cell of commit ea58b15 the Start edge reaches `out0` in two gates. The node `fire_b` is precharged while `arm` and `armd` are both low, and a stack of three NMOS pulls it low: Start on top, `arm` in the middle and `was_low` at the bottom. Once `fire_b` is low a keeper holds it there through `arm` until `arm` falls. Each output is a NOR of `fire_b` and the inverse of its enable, with the enable PMOS at the rail, so only the 3 um PMOS on `fire_b` switches on the set path and a disabled line is held low. The seen latch is unchanged and takes `fire`, the inverse of `fire_b`. That cell has 48 devices in place of 62.

`was_low` is Start through three inverters, about 0.22 ns at ss_cold. The stack therefore conducts for only that long after a rising edge. A Start that is already high when the window opens sets nothing, and a Start that falls and rises again in the window finds `fire_b` already low. The Start pin now sees about 5.5 um of gate in place of 3 um, and `arm` about 8 um per conditioner in place of 4 um, so `arm` crosses mid-supply 136 ps after `clk` at ss_cold in place of 127 ps.

The `cond` testbench on the new cell (`signoff sim signoff/kurri_vernier.toml cond --corner ss_cold --samples 0 --out build/signoff/cond_ss`, and the same with `--corner tt` and `--corner ff_hot`) gives:

| Figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| Start pin to `out0`, before (ps) | 439.61 | 277.73 | 197.52 |
| Start pin to `out0`, after (ps) | 104.77 | 70.59 | 52.68 |
| Extra delay, Start 0.10 ns after `clk` (ps) | 67.77 | 9.95 | 1.70 |
| Extra delay at 0.15 ns (ps) | 21.32 | 1.15 | 0.48 |
| Extra delay at 0.20 ns (ps) | 3.62 | 0.48 | 0.27 |
| Extra delay at 0.25 ns (ps) | 1.00 | 0.28 | 0.17 |
| Extra delay at 0.30 ns (ps) | 0.42 | 0.17 | 0.10 |
| Extra delay at 0.40 ns (ps) | 0.14 | 0.06 | 0.03 |

`seen` is set for every Start time from 0.1 to 0.5 ns at all three corners, and a Start held high across the window opening sets neither `seen` nor `out0`. With three mismatch samples at ss_cold (`signoff sim signoff/kurri_vernier.toml cond --corner ss_cold --samples 3 -j 1 --out build/signoff/cond_ss_mc`) every case behaves the same, the delay is 104.34 to 104.75 ps and the extra delay at 0.2 ns is 2.40 to 3.54 ps.

Note that the extra delay at 0.2 ns is larger than the 0.26 ps of the flip-flop conditioner. `arm` now acts in the stack itself, and at 0.2 ns it has not finished its rise from the `sg13g2_buf_4` driver. The old cell delayed Start by two inverters before it met the arming, which hid the slope of `arm`. With `arm` from an ideal 20 ps ramp that crosses mid-supply at the same time (a copy of the testbench, not committed), the extra delay at 0.2 ns is 0.86 ps at ss_cold.

The `cycle` testbench at ss_cold (`signoff sim signoff/kurri_vernier.toml cycle --corner ss_cold --samples 0 --out build/signoff/cycle_ss`) gives:

| Figure | Before (commit efa9cd4) | After |
|---|---|---|
| `conversion_ns` | 3.73 | 3.39 |
| `reset_ns` | 1.48 | 1.48 |
| `cycle_ns` | 9.66 | 8.99 |

`signoff sim signoff/kurri_vernier.toml convert --corner tt --samples 0 --out build/signoff/conv_tt` reports `failures` = 0.

## Window opening

A copy of the testbench (not committed) swept the Start time around the rising edge of `clk` to find the earliest Start that still fires. Before it, a Start sets nothing. After it and until `arm` has risen, a Start fires when `arm` rises and is timed by `arm`.

| Cell | ss_cold | tt | ff_hot |
|---|---|---|---|
| Flip-flop conditioner | 0.05 to 0.1 ns after `clk` | not swept | not swept |
| This cell | 0 to 0.0125 ns after `clk` | 0.025 to 0.0125 ns before `clk` | 0.025 to 0.0125 ns before `clk` |

At the boundary at ss_cold `out0` showed a runt of 0.28 V with `seen` low. The same copy of the testbench showed that `out0` falls 0.98 ns after `arm` at ss_cold (0.9 ns on the old cell), that a disabled output rises by at most 49 mV at ff_hot when `fire_b` falls, and that a second Start pulse in the window leaves `out0` and `seen` high.

The seen latch still holds whatever state it powers up in until `arm` first rises, as it did before. The Stop twin of the testbench starts with `seen` high from the operating point at tt on both cells, and at ff_hot on this one.

## Attempts

1. The "armed and Start was low" latch of the scratch deck, set two gates after `arm` and feeding a stack of two: 106.7 ps at ss_cold, but `out0` was 58 ps late for a Start 0.2 ns after `clk` and 11.5 ps late at 0.25 ns, because the latch output rose 86 ps after `arm`.
2. `arm` in the stack with a latch that remembered a Start seen high while `arm` was low. Its first sizing failed the held case at every corner (`seen_held` 1 and `out_held` 1), because the two series PMOS that set it lost to a minimum keeper. With a longer keeper it passed the `cond` testbench at every corner (104.75 ps at ss_cold), gave `cycle_ns` 8.99 ns at ss_cold and no `convert` failures at tt. The sweep above then showed that a Start up to 0.25 ns before `clk` still fired when `arm` rose, which would give a wrong code with `valid` 1. A single inverter in the delay chain moved that only to about 0.1 ns before `clk`, because the latch needed three gates to block the stack while `arm` needed none. The pulse from `was_low` replaced the latch.
3. An 8 um `arm` device in the stack slowed `arm` itself and raised the extra delay at 0.2 ns, so the `arm` device is 5 um.

## Whole circuit

Merged into the extracted-stage circuit, the cell shortened the ss_cold cycle from 11.54 to 10.87 ns and cut the `convert` failures at ss_cold from 7 to 4, but it compressed the transfer curve at tt. `signoff sim signoff/kurri_vernier.toml staircase --corner tt --samples 0` gave a slope of 18.66 ps a code and an error of 1.904 LSB, against 11.95 ps and 0.73 LSB with the flip-flop conditioner on the same drawing, while the zero-interval window gave the same line delays (stage 31 at 2.098 against 2.091 ns after stage 1). A copy of the `cond` testbench with both conditioners, Start 0.3 ns after `clk` and Stop 0 to 300 ps later (not committed), kept every interval within 0.3 ps, so the compression arises only in the whole circuit. Its cause was not found in this session, so the merge was reverted and the flip-flop conditioner stays in the product. The next step is to save the stage-1 Start and Stop taps in every staircase window and compare them with the applied interval.
