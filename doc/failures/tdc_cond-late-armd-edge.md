# Start is late by up to 24 ps just after the window opens

## Symptom

After the clear was first released from `arm`, the `cond` testbench at ss_cold (`signoff sim signoff/kurri_vernier.toml cond --corner ss_cold`) still set `seen` only from a Start 0.2 ns after `clk`, and `out0` came 24.2 ps late there, 2.7 ps at 0.25 ns and 0.34 ps at 0.3 ns. Upsizing the master transmission gate and the NMOS stack of the master NAND brought 0.2 ns to 4.7 ps, but 0.3 ns then read 0.60 ps and 0.4 ns 0.09 ps. Tying the master input high gave 1.8 ps at 0.2 ns and still 0.50 ps at 0.3 ns. The target is under 1 ps from 0.2 ns at every corner.

## Cause

Two effects added up. In that version the master latch still passed `arm` through its transmission gate, so the flip-flop was armed two gates after `arm` (49 ps to the master node and 90 ps more to the NAND output at ss_cold). The slow tail came from `armd`, which rises about 130 ps after `arm`. Its PMOS in each clear gate sat next to the output node, so its gate edge pushed `sf`, and through the slave keeper `s`, about 25 mV above the supply. A Start that came while `s` was still high took longer to pull it down. An ideal `arm` edge changed the figure at 0.2 ns by 0.3 ps, and a 1 nF capacitor on the bench supply changed nothing, so neither the driver nor supply droop was the cause.

## Fix

The master latch takes a constant high, so the arming path is the NMOS stack of one gate driven by `arm`. In both clear gates the PMOS driven by `armd` sits at the rail and the one driven by `arm` at the output, so the late `armd` edge couples only into the inner node. The master transmission gate is 0.5/1 um so that the master node stays at the supply. The results are in the note on arming at ss_cold.
