# No Stop is seen at ss_cold with Start 0.3 ns after clk

## Symptom

In the `staircase` testbench at ss_cold every one of the 16 windows reads `code_raw` 31 with `valid` 0, and neither line's first tap rises in the zero-interval window. Start comes 0.3 ns after the rising edge of `clk` and Stop follows within 0.5 ns. At tt and ff_hot the same testbench converts every window.

## Cause

Not confirmed by a dedicated simulation yet. The likely cause is the arming latency of `tdc_cond`. The flip-flop leaves its clear state only when `armd` rises, which is `clk` through the `sg13g2_buf_4` driver and two inverters, and its master latch must then pass `armd` through a gate and a NAND before the input edge clocks it. The input edge itself passes only two inverters. At ss_cold, 1.08 V and -10 C, the arming path is the longer one, so an edge 0.3 ns after `clk` finds the flip-flop still cleared and sets nothing.

## Fix

Not fixed in the first cut. A clear that is released by `arm` directly and applied through the delayed copy only on the falling edge would shorten the arming path without reopening the race with the `seen` latch. The `staircase` and `function` rows at ss_cold stay on the pending list, where the line speed also fails them.
