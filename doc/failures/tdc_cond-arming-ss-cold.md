# No Stop is seen at ss_cold with Start 0.3 ns after clk

## Symptom

In the `staircase` testbench at ss_cold every one of the 16 windows reads `code_raw` 31 with `valid` 0, and neither line's first tap rises in the zero-interval window. Start comes 0.3 ns after the rising edge of `clk` and Stop follows within 0.5 ns. At tt and ff_hot the same testbench converts every window.

The `cond` testbench shows the same on the first-cut conditioner (`signoff sim signoff/kurri_vernier.toml cond --corner ss_cold`, then `--corner tt` and `--corner ff_hot`). It sweeps Start from 0.1 to 0.5 ns after `clk` and gives the extra delay of `out0` against the delay at 0.5 ns.

| Start after clk (ns) | ss_cold | tt | ff_hot |
|---|---|---|---|
| 0.10 | not seen | not seen | not seen |
| 0.15 | not seen | not seen | 9.8 ps |
| 0.20 | not seen | 44.3 ps | 0.66 ps |
| 0.25 | not seen | 3.3 ps | 0.09 ps |
| 0.30 | not seen | 0.52 ps | 0.01 ps |
| 0.40 | 6.5 ps | 0.03 ps | 0.00 ps |

## Cause

The flip-flop left its clear state only when `armd` rose, which is `clk` through the `sg13g2_buf_4` driver and two small inverters, and its master latch then had to pass `armd` through a transmission gate and a NAND before the input edge clocked it. At ss_cold `arm` crosses mid-supply 129 ps after the `clk` pin, and the flip-flop was ready about 0.35 ns after `clk`, which is later than a Start 0.3 ns after `clk` reaches the flip-flop clock through two inverters.

## Fix

The clear is now the OR of `arm` and `armd`, built into the two gates that it acts on (an OAI21 each), so `arm` releases it directly and `armd` only holds it after `arm` falls. The seen latch still closes on `arm` before `armd` falls, so the falling edge of `clk` never clears `seen`. The master latch takes a constant high in place of `arm`, so the arming path is one gate from `arm`, and a level that is still high when the window opens still sets nothing, because the master keeper holds its node low for as long as the clear lasts. Two further faults were found on the way, see the note on the late `armd` edge.

The same three commands on the fixed cell give:

| Start after clk (ns) | ss_cold | tt | ff_hot |
|---|---|---|---|
| 0.10 | 34.6 ps | -2.12 ps | 0.30 ps |
| 0.15 | 2.54 ps | -0.76 ps | 0.07 ps |
| 0.20 | 0.25 ps | -0.25 ps | 0.02 ps |
| 0.25 | 0.15 ps | -0.10 ps | 0.01 ps |
| 0.30 | 0.06 ps | -0.04 ps | 0.01 ps |
| 0.40 | 0.01 ps | 0.00 ps | 0.00 ps |

`seen` is set at every Start time and every corner, and a Start held high across the window opening sets neither `seen` nor `out0`. The conditioner delay from the Start pin to `out0` also fell, from 465 to 428 ps at ss_cold, 291 to 269 ps at tt and 206 to 191 ps at ff_hot. The `staircase` and `function` rows at ss_cold have not been rerun, and the line speed still fails them.
