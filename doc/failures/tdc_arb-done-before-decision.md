# tdc_arb raised done before its decision

## Symptom

In the first circuit `done` was a NAND of the StrongARM outputs `sb` and `rb`. The design review (case R16) found that at the aperture it rose 532 ps after `ck`, 240 ps before the outputs split. In the `arb` testbench (`signoff sim signoff/kurri_vernier.toml arb --corner tt`, nominal models) it led `q` by 107 ps 2 ps from the aperture and by 105 ps 50 ps from it. `hit`, the `done` of stage 31, therefore led the last decision, and window and cycle figures taken at `hit` understated the conversion.

## Cause

Near the aperture both outputs sag together to about 0.6 V and stay there until the cross-coupled pairs separate them. The NAND had wide pull-ups (1 um) over a series pair of 0.5 um NMOS, so its threshold was near 0.6 V and the common sag could trip it. `q` came through both gates of the set-reset latch and an inverter, three stages behind the NAND.

## Fix

Each output now drives a low-threshold detector, an inverter with a 1.2 um NMOS under a 0.3 um PMOS (M15 and M17 on `sb`, M19 and M21 on `rb`). Its output (`s` or `r`) crosses half of `vdd` only once its input is below 0.49 to 0.52 V over the corners (a DC sweep of the detector alone), below the common sag. By the time `done` crosses half of `vdd`, the falling output is within 0.06 V of ground at every corner (`output_at_done_v`). `q` is `s` through a predriver and a driver. `done` is a NOR of `s` and `r` through a driver of the same size, so on a set decision `done` and `q` come the same two stages after `s`, and the extra drain load of the NOR keeps `done` behind `q`. On a reset decision `q` stays low and `done` follows `r`. The detectors are the only load that `sb` and `rb` see outside the StrongARM, and they are identical.

| Figure (`arb`, tt, nominal models) | First circuit | Now |
|---|---|---|
| Falling output when `done` crosses vdd/2, 2 ps from the aperture | 0.115 V | 0.024 V |
| `done` after `q`, set decision 2 ps from the aperture | -107 ps | 8 ps |
| `done` after `q`, set decision 50 ps from the aperture | -105 ps | 8 ps |
| `ck` to `q`, 2 ps from the aperture | 395 ps | 402 ps |
| `ck` to `q`, 50 ps from the aperture | 298 ps | 301 ps |

The testbench prints these as `output_at_done_v`, `done_after_q_ps`, `done_after_q_far_ps`, `ck_q_ps` and `ck_q_far_ps`. The figures at the three corners are in the note on slow resolution. With mismatch `done` trails `q` by 7 to 20 ps over the corners.

Note that `q` now returns low in every reset, so a stage that reads 1 charges its `q` load in every conversion, where the latch charged it only when the bit changed. One set decision and reset of the reference arbiter with its 23 fF loads takes 144 fJ at tt, against 119 fJ for the first circuit (`energy_fj`).
