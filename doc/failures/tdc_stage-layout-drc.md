# tdc_stage layout: first DRC runs

## Symptom

`signoff run signoff/tdc_stage.toml -j 1 --only drc` on the first drawn stage reported pSD.b, M1.b, M1.d, M2.b, M2.d, M3.b, M3.d and V2.a. LVS (`signoff extract signoff/tdc_stage.toml tdc_stage`) already matched.

## Cause

- pSD.b: every pmos PCell draws its own pSD 0.18 um beside and 0.3 um above and below its active, so pmos placed 0.4 um apart leave pSD gaps under 0.31 um.
- M1.d, M2.d, M3.d: a via on a 0.3 um or dogbone strip, a gate contact with one via, or a via stack in the middle of nothing leaves less than the minimum area (0.09 um2 on Metal1, 0.144 um2 above).
- M1.b, M2.b, M3.b: landing pads next to a wire of the same net leave notches under the spacing rule, for example a widened via pad hanging below the 0.29 um out bar of the delay cell, or a 0.2 um Metal3 run between two 0.29 um pads.
- V2.a: dogbone strips sit 0.06 um off the common 0.51 um pitch, so the vias of a pmos and nmos on the same net overlapped into a cut that is not square.

## Fix

One pSD box covers each pmos row. Gate contacts carry a 0.36 by 0.26 um Metal1 pad, strip vias a 0.21 by 0.45 um pad, and the middle pads of a stack are 0.29 by 0.5 um. Vias on a contact or on the out bar get no extra Metal1. Metal3 runs shorter than 0.8 um are drawn at pad width, the band's upper Metal2 tracks moved up by 0.05 um, and vias on dogbone strips keep to the 0.51 um pitch. The stage then passed DRC with zero errors.
