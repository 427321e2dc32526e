# tdc_arb resolves too slowly near the aperture

## Symptom

The `arb` testbench (`signoff sim signoff/kurri_vernier.toml arb`, one run at each corner) times the arbiter 2 ps either side of its aperture. At tt the worst delay from the rising `ck` to `done` is 331 ps and to `q` is 402 ps, against a goal of well under 300 ps. Far from the aperture the same paths take 193 ps and 297 ps. At ss_cold the near-aperture figures grow to 659 ps and 785 ps.

## Cause

When the input is close to the aperture, both StrongARM outputs (`sb`, `rb`) settle together near 0.6 V before they split. The internal nodes `xs` and `xr` are then near ground, so the cross-coupled NMOS and PMOS both see about 0.6 V of gate drive. With the lv threshold near 0.5 V, both work close to weak inversion at that point, and the regeneration time constant is about 50 to 60 ps. Resizing the cross-coupled pair (PMOS 0.5u to 2.4u, NMOS 0.8u to 2u, tail 3u to 4u) moved the near-aperture delay by less than 10%, because gain and self-loading scale together.

The `q` path adds about 100 ps after `done`, because a set decision passes through both NAND gates of the latch and the `q` inverter.

## Fix

Not fixed yet. These options remain open:
- Raise the common level at which the StrongARM outputs meet, for example by precharging `xs` and `xr` only part of the way, so that the NMOS pair regenerates with more gate drive.
- Take `q` from a driver that the set and reset outputs control directly, as in the improved latch of Nikolic et al., which removes one gate from the set path.
- Relax the resolution budget for inputs within a few ps of the aperture, if the engine samples `therm` late enough in the window.

## Later change

The set-reset latch is gone, and `q` now comes two stages after a low-threshold detector on `sb` (see the note on `done`), so `q` no longer trails `done`. The regeneration itself is unchanged and still sets the delay near the aperture. The `arb` testbench prints `ck` to `q` for a set decision and `ck` to `done` for the worse of the two decisions, 2 ps (`ck_q_ps`, `ck_done_ps`) and 50 ps (`ck_q_far_ps`, `ck_done_far_ps`) from the aperture. A reset decision leaves `q` low, and the testbench checks that it never rises above a tenth of `vdd`.

| Figure (ps), seeds 1 and 2 | tt | ss_cold | ff_hot |
|---|---|---|---|
| `ck` to `q`, 2 ps from the aperture | 389, 402 | 752, 786 | 254, 262 |
| `ck` to `done`, 2 ps from the aperture | 428, 452 | 838, 899 | 282, 297 |
| `ck` to `q`, 50 ps from the aperture | 290, 300 | 496, 516 | 196, 201 |
| `ck` to `done`, 50 ps from the aperture | 317, 327 | 570, 592 | 206, 212 |
| `done` after `q`, set decision 2 ps from the aperture | 9, 13 | 16, 20 | 7, 10 |

The first circuit gave 395 ps from `ck` to `q` 2 ps from the aperture and 298 ps 50 ps from it, in the same testbench at tt with nominal models. The new circuit gives 402 and 301 ps there.
