# Codes offset by 10 to 16 LSB at a zero interval

## Symptom

At ss_cold `convert` read 1 for a Stop 200 ps before Start (stop_before_start) and 31 for a 220 ps interval (interval_220ps), and the pending list gave the late release of the lines' reset as the cause (`signoff sim` on commit 6b4aa9d). In the clean-clone CI run of commit 99eeed3 the four rising intervals of 40, 90, 150 and 220 ps read 14, 18, 23 and 29 at tt and 14, 20, 24 and 27 at ss_cold, so a 40 ps interval already read 14.

## Cause

A scratch deck (not committed) ran the macro with the extracted stage for four windows at 100 MHz: a full-scale conversion, a 90 ps interval with Start 0.36 ns after `clk`, the same interval with Start 0.86 ns after `clk`, and Stop 200 ps before Start. It saved the line nodes of the main pair and the arbiter outputs. The early and the late 90 ps windows gave the same line edges within 2 ps and the same code (18 at tt, 22 at ss_cold), so the reset is released in time. The line nodes cross between stages 7 and 8, as a 90 ps interval should at an LSB of 12.5 ps, but the arbiters read Start first up to stage 18 at tt and 22 at ss_cold. From the LSB of the line nodes, the selects and StrongARMs read Start first until Stop leads by about 134 ps at tt and 209 ps at ss_cold. That offset is common to all stages. At ss_cold it is larger than the 200 ps lead of stop_before_start and it leaves about 15 LSB of the range for positive intervals, so the 220 ps interval saturates.

The standalone `arb` testbench, with 60 ps edges on both inputs, gives -21 to -51 ps of aperture offset over the corners. The rest comes from the extracted selects, whose outputs take about 160 ps to rise, and from the Stop tap's heavier load (the StrongARM's clock devices and 12.8 fF of wire against 7.7 fF on the Start tap).

## Fix

Start now waits two minimum inverters (0.3/0.15 um) ahead of its conditioner. The conditioners stay the same cell with the same load. A first try with four inverters added 165, 280 and 110 ps at tt, ss_cold and ff_hot, against offsets of 126, 214 and 90 ps (same scratch deck on the working tree after commit e628b0a). Both follow the gate delay over the corners (ratio to tt 1.70 and 0.67 for the inverters, 1.70 and 0.71 for the offset), so two inverters, which add about 105 ps at tt, leave about 2 LSB of offset at every corner.

The better repair is a select and arbiter pair whose Start and Stop inputs carry the same load and edge, which changes the drawn stage and is left open with `stage_tap_wires`.

## Result

`signoff sim signoff/kurri_vernier.toml convert --corner ss_cold,tt,ff_hot --samples 0` on the commit that added the delay fails no case at any corner. The four rising intervals read 5, 9, 13 and 19 at tt, 3, 8, 12 and 17 at ss_cold and 4, 9, 14 and 20 at ff_hot, stop_before_start reads 0, and start_0p3ns reads the same code as interval_90ps within 1 at every corner. The same commit gives `cycle_ns` of 5.94, 7.59 and 4.98 ns at tt, ss_cold and ff_hot (`cycle`, same options), against 5.69, 7.18 and 4.82 ns before, because the window need grows by the delay.
