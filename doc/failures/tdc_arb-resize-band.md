# StrongARM resized for its aperture sigma does not fit the drawn band

## Symptom

The `arb` testbench gave an aperture sigma of 1.00 and 1.23 ps at tt for mismatch samples 1 and 2 (`signoff sim` on the window branch before commit 81a9f73), against a design budget of 1.0 ps. Commit 81a9f73 widened the StrongARM inputs and cross-coupled NMOS from 0.8/0.13 to 1.2/0.2 um, the tail from 2 to 3 um and the d bar inverter from 0.5 and 0.3 to 0.8 and 0.5 um.

## Cause

The drawn stage holds the arbiter in three band rows 12.9 um wide. With the new sizes the third band row ends at 12.81 um, beyond its 12.8 um limit, and the shorter arbiter input riser would have to run below the stage edge to match the longer. Starting the row 0.02 um further left made it fit, but DRC then found 18 markers (pSD.j, Gat.b, Gat.d and M1.b), because the 1.2 um NMOS reach the substrate taps of the vss rail. Drawing those devices as two fingers of 0.6 um made the second band row 14.5 um long.

## Fix

Not fixed. The arbiter keeps the sizes of the drawn stage (0.8/0.13 um inputs and latch, 2 um tail), so the drawn stage, its LVS and the whole-circuit testbenches agree, and the aperture sigma stays at 1.00 and 1.23 ps at tt. A wider band or a fourth band row is needed for the larger devices, and the stage area (785 of 800 um2) leaves about one band row's worth of room.
