# tdc_arb raised done before its decision

## Symptom

In the first circuit `done` was a NAND of the StrongARM outputs `sb` and `rb`. At the aperture it rose 532 ps after `ck`, 240 ps before the outputs split, and off the aperture `q` still followed `done` by about 106 ps. `hit`, the `done` of stage 31, therefore led the last decision, and window and cycle figures taken at `hit` understated the conversion. The same circuit in the present `arb` testbench (`signoff sim signoff/kurri_vernier.toml arb --corner tt`) rises `done` while the falling output is still at 0.55 V.

## Cause

Near the aperture both outputs sag together to about 0.6 V and sit there until the cross-coupled pairs separate them. The NAND had wide pull-ups (1 um) over a series pair of 0.5 um NMOS, so its threshold was near 0.6 V and the common sag alone tripped it. `q` came through both gates of the set-reset latch and an inverter, three stages behind the NAND.

## Fix

Each output now drives a low-threshold detector, an inverter with a 1.2 um NMOS under a 0.3 um PMOS (M15 and M17 on `sb`, M19 and M21 on `rb`). Its output (`s` or `r`) rises only once its input is below about 0.4 V, which the common sag never reaches at any corner. `q` is `s` through a predriver and a driver. `done` is a NOR of `s` and `r` through a driver of the same size, so on a set decision `done` and `q` come the same two stages after `s`, with the NOR sized to trail `q`. On a reset decision `q` stays low and `done` follows `r`. The detectors are the only load that `sb` and `rb` see outside the StrongARM, and they are identical.

| Figure (`arb`, tt, nominal) | First circuit | Now |
|---|---|---|
| Falling output when `done` crosses vdd/2, 2 ps from the aperture | 0.55 V | 0.02 V |
| `done` after `q`, set decision 2 ps from the aperture | -106 ps | 9 ps |
| `ck` to `q`, 2 ps from the aperture | 395 ps | 389 ps |
| `ck` to `q`, 50 ps from the aperture | 297 ps | 290 ps |

The testbench prints these as `output_at_done_v`, `done_after_q_ps`, `ck_q_ps` and `ck_q_far_ps`. The figures at every corner are in the arbiter's mismatch note.
