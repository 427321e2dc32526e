# Staircase intervals placed on the tap levels

## Symptom

The staircase plot drawn from the CI run of commit 6bfe6d5 starts at code 10 to 12 and spends half of its 16 intervals at code 31. At tt the first interval was about 130 ps, where a 40 ps interval already reads 5 in `convert`.

## Cause

`staircase` found the range from the Start and Stop taps of stages 1 and 31 in a zero-interval conversion and spread its 16 intervals from there. The taps do not carry the offset of the selects and StrongARMs, which read Start first until Stop leads by 125 to 210 ps over the corners. Before the Start delay the intervals began near a zero interval and the codes began near 10. With the Start delay the tap levels moved about 105 ps later and the codes start near 1, so the sweep began at code 10 to 12 and ran far past code 31. In both cases the fit saw only part of the range.

## Fix

The testbench still takes the LSB from the taps, but it reads the code of the zero-interval conversion from the held decisions and places level k at (k - code - 1/2) LSB, so the 16 intervals run from half an LSB below level 1 to half an LSB above level 31.

## Result

`signoff sim signoff/kurri_vernier.toml staircase --corner tt,ss_cold,ff_hot --samples 0` on the working tree that became the commit of this note reads zero-interval codes of 1, 0 and 1 and sweeps from about -12 ps to 353 ps at tt, 0 to 420 ps at ss_cold and -11 to 340 ps at ff_hot, so the codes run from 0 to 30 or 31 at every corner. The staircase error is 0.876, 2.000014 and 0.640 LSB at tt, ss_cold and ff_hot, against 0.873, 1.622 and 0.613 LSB with the old sweep (CI run of commit 6bfe6d5). At ss_cold the first levels are bunched: a zero interval reads 0 where the fitted line gives 2.0, and 28 ps already reads 4. The post script printed that error to four digits as 2, which the row takes as met, so it now prints six decimals and staircase is listed as open at ss_cold.
