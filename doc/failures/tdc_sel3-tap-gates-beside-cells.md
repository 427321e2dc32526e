# tdc_sel3 beside the delay cells: select offset still above 2 ps

## Symptom

The first drawing with the tap gates beside their cells (commit 5512328) gave a select offset sigma of 2.65 and 3.41 ps at tt in the chain of the `model` testbench (`signoff sim signoff/kurri_vernier.toml model --corner tt --samples 2`), against 4.5 to 10.5 ps before and a target of 2.0 ps. The wiring on every line tap was already equal (2.38 to 2.39 fF), and the line LSBs of the chain were within 2% of each other.

## Cause

In that drawing the tap gate was a NAND2 of 1.5/0.3 um devices and the output NAND3 had 1/0.13 um pull-ups. A select path of one tap gate and one NAND3 per instance, 40 instances with the kit's mismatch models at tt (a scratch deck, not committed), gave 1.94 ps per path, or 2.74 ps for the Start less Stop difference, which matches the chain. With the NAND3 pull-ups free of mismatch the difference fell to 0.85 ps, so the NAND3 pull-up sets most of it. It sees the nb edge and charges `start_tap` or `stop_tap` (10 to 17 fF with the arbiter's gates), so its current mismatch scales a slow output edge. The same deck gave 1.30, 1.61 and 1.92 ps for 6, 12 and 18 fF on the output.

## Fix

The NAND2 devices went to 2/0.26 um, for a sharper nb edge and a smaller length mismatch, and the NAND3 pull-ups to 1.6/0.2 um, the tallest device that fits a band row and the longest that fits the row's width. Longer pull-ups (0.26 and 0.3 um) gave no further gain in the scratch deck, because the output edge slows as much as the mismatch falls.

With the held arbiter of branch `window` drawn in (commit 9063aa5), the chain gives the figures in the README's "Stage layout" section. The output load is now the limit: the Start and Stop wires into the arbiter are matched at 19.35 um, and `stop_tap` also carries the clock fan-out of the StrongARM.

## Line testbench with the held arbiter

On the merge of commit f81e374 from branch `window`, the line run of the `model` testbench found no operating point at tt with mismatch sample 1 (singular matrix at `xarb_dm` of stage 12), and with sample 2 the operating point had not converged after 8 minutes of CPU. On the merge of commit bedeb74, which brings the macro's own `clr` and the decks with the new ports, both samples at tt were still in the operating point after 8 minutes of CPU, where the run used to take 96 s in all. Both runs were stopped. The chain figures in the README therefore come from the testbench's chain deck (`model.decks.chain_deck`) run alone, with the headers that `signoff sim` wrote for tt and ss_cold, mismatch samples 1 and 2 and no mismatch, on commit 31ed530. The same deck on the first merge, with `clr` tied low in a local copy of the deck, gave the same select sigmas within 0.01 ps. The operating point of the line run belongs to branch `window`.
