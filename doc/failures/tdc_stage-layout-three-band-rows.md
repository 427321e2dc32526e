# tdc_stage layout: three band rows with the held arbiter

## Symptom

Packing the output NAND3s and the held arbiter of branch `window` into three band rows failed in several ways before the stage passed `signoff run signoff/tdc_stage.toml`:
- The script found no track for the NAND3 output or its gate nets, and later no riser place for the done latch's nets.
- DRC reported M2.b under the band's upper Metal2 track, Gat.d, Cnt.g1 and pSD.e beside a 1.9 um NAND3 pull-up, M1.b between a split column's east gate contact and the next column, and M3.b and V3.a at the long pull-ups of the latches.
- LVS found the source and drain strips of the 0.15/0.5 um latch pull-ups open.

## Cause

- A shared gate contact sits on the first strip of its column, so a NAND3 column with signals on both strips of both devices left no room for the gate's Metal3. The nb and NAND3 nets also took every Metal4 track when the NAND3 columns lay far from their risers.
- A strip terminal on the nmos below the upper Metal2 track was 0.195 um from it.
- A 1.9 um pmos in a band row reaches within 0.22 um of the vdd rail's tap.
- With the column gap cut to 0.21 um, a split column's east gate contact came within 0.15 um of the next column's gate contact.
- The band placed every strip via at the common 0.51 um pitch, which misses the strips of a 0.5 um long device (0.94 um pitch). Where such a strip carries the same net as the nmos strip beside it, the two Metal3 runs were 0.19 um apart.

## Fix

The NAND3 columns put the output on a strip away from the gate contact, the arbiter's core stays in the middle row with the d bar inverter, and the NAND3 row also holds the rest of the StrongARM and the done latch. The upper Metal2 track moved up to 4.8 um, the NAND3 pull-up is 1.6 um, a split column keeps the 0.25 um gap, strips with a pitch of 0.6 um or more get their vias on the strip, and such a strip's nmos partner is carried over on Metal1 to share one Metal3 run. `signoff run signoff/tdc_stage.toml` then passed DRC, LVS, the LSB row and the layout fault on commit 9063aa5.
