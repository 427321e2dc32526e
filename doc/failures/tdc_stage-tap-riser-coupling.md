# tdc_stage layout: coupled tap risers cancel the LSB

## Symptom

On the first column floorplan, `signoff run signoff/tdc_stage.toml -j 2` gave an extracted LSB of 2.0, -3.9 and 4.4 ps at tt, ss_cold and ff_hot in the `stage` testbench (tau_s 83.1 ps and tau_f 87.0 ps at ss_cold), against 15.8 ps on the schematic at tt.

## Cause

Each line tap runs on a Metal5 riser from its delay row down to its select. The main pair s0 and f0 sits at the two ends of the common-centroid column, so the s0 riser was 4.1 fF and the f0 riser 13.5 fF. With the risers then made equal in length, they still sat 0.5 um apart beside the vbn strap, so s_out0 coupled 7.3 fF to f_out0 and 5.9 fF to vbn. The fast line, which leads, drove the slow line's riser as well as its own, and every slow edge kicked the starving bias.

## Fix

Both risers of a pair run up to the higher of the two rows, the risers sit between vss shields or static straps and never beside vbn or vbp, and the Metal4 stubs of a pair start at the same x. Each tap then carries about 17 fF, almost all to vss, and the extracted LSB is 13.5, 13.8 and 13.1 ps at tt, ss_cold and ff_hot.

## Shields removed

The vss shields beside each riser made the taps heavy: extraction (`signoff run signoff/tdc_stage.toml --only pex`) gave 19.9 and 20.5 fF on the main pair, of which 17 fF to vss, and with the drawn stage in the whole circuit tau_f was 73 ps at tt and the power 1.36 mW. Only one line runs in a window, so a tap may sit beside a tap of another line. The risers now run unshielded about 0.7 um from their neighbours, each pair is split across the column (s0, s1, s2 and f1 on the left, f0 and f2 on the right), no tap runs beside its own pair, and the vss strap takes the narrow slot between vrs and vrf. Extraction gives 8.8 to 11.5 fF a tap and 206 fF in all, DRC and LVS stay clean, and `signoff sim signoff/kurri_vernier.toml line --samples 0` on the extracted stage gives tau_f 57.5, 89.5 and 39.9 ps and an LSB of 12.0, 12.9 and 11.3 ps at tt, ss_cold and ff_hot.
