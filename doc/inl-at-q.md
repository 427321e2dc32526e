# Transition levels at the arbiter outputs

The `line` testbench takes each transition level as the Start-minus-Stop tap arrival at an arbiter's inputs, so its `inl_raw` leaves out the arbiter's own aperture and its spread. The `inl_q` testbench reads the levels where the engine reads them, at the arbiter outputs `q`. It sweeps the Stop delay against a fixed Start, one conversion in each window with the lines reset in between, and notes which arbiters' `q` went high. The INL is then computed from these levels exactly as `scripts/line_metrics.py` computes it from the tap arrivals, as the residual of each level from the best-fit line, in that line's LSB.

## How the sweep runs

The circuit is `tdc_macro` (both conditioners, `tdc_bias` and the whole `tdc_core` with its replica lines), driven and loaded as in the `line` testbench. It is run at tt with the kit's mismatch models at seed 1, the same draw as sample 1 of `line`. Each window opens with `clk`, Start arrives 1.0 ns later and Stop one delay after it, and `q` is read 50 ps before `clk` falls. A stage's reading counts only if its `done` is high by then. `clk` is held low for 4.7 ns between windows, which leaves the close delay and the reset of the lines their time at every corner.

A uniform sweep in 2 ps steps (LSB/8) over the full scale would take about 270 windows, and a window costs 30 to 37 s of CPU with about 400 time points. That is near 2.7 hours, so the sweep only steps where a level can lie. It runs in rounds, each one transient of several windows:

| Round | Windows | Purpose |
|---|---|---|
| 0 | 1 | Zero interval, which gives the tap levels of this run and the operating point |
| calibration | up to 12 | 4 ps steps on the first stage that read 0, which give the common shift between the tap levels and the levels at `q` |
| 1 to 6 | one for each stage not yet bracketed | 2 ps steps outwards from each stage's tap level less that shift |

Every window reads all 31 arbiters, and each stage keeps the largest delay at which it read 0 and the smallest at which it read 1. A stage is bracketed once the two lie within 2 ps, and its level is taken at the middle. A window stops 1.2 ns after the later of its target stage's two tap arrivals, because near its aperture the arbiter takes up to 0.78 ns at the ss crossings (`arb` testbench), and the lines beyond that stage do not need to finish. The later rounds start from the operating point of round 0 through `.nodeset`, which saves the minute of source stepping that each operating point otherwise takes. The run uses trapezoidal integration at `trtol` 20, as `staircase` does.

Note that the levels have a numerical spread of their own. Against a run at `trtol` 2, the settings of the whole-circuit testbenches move the levels of a zero-interval conversion by 2.4 to 2.8 ps rms, which is larger than the arbiter's aperture sigma of about 1 ps at tt. The tap-level INL of this run is therefore printed beside the one from `line`, so that the two can be told apart.

## Results

The sweep did not finish. It ran into the 60 minute limit of its bench during round 4, after 53 min of CPU (round 0 148 s, calibration 186 s, rounds 1 to 3 1132 s, about 1060 s and 629 s of analysis), far over the 30 min that was budgeted from the first trial. A window cost 31 to 37 s, twice the trial's estimate, and the levels at `q` do not sit one common shift from the tap levels, so many stages needed three or more steps. No INL at `q` could be computed, because it needs all 31 levels.

After round 3 (85 windows), 19 of the 31 stages were bracketed within 2 ps. For these, the tap level minus the level at `q` (the shift, in ps) was:

| Stage | 1 | 2 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 18 | 21 | 22 | 28 | 29 | 30 | 31 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Shift (ps) | 44.0 | 40.6 | 48.3 | 46.3 | 45.9 | 46.3 | 44.3 | 46.3 | 48.3 | 46.3 | 42.3 | 44.3 | 42.7 | 42.3 | 41.5 | 44.3 | 42.3 | 46.3 | 42.3 |

The shift is 44.5 ps on average with a spread of 2.3 ps rms, which is about twice the arbiter's aperture sigma from the `arb` testbench and includes the 1 ps quantization of the 2 ps bracket. Stages 3, 14 to 17, 19, 20 and 23 to 27 were still open, with brackets of 5 to 30 ps. Stage 3 read 1 at a delay 20 ps below where stages 1 and 2 changed, which suggests a decision that was not settled when it was read.

| Figure | `line`, seed 1 | `inl_q` round 0, seed 1 |
|---|---|---|
| LSB at the taps (ps) | 15.54 | 15.47 |
| Maximum INL at the taps (LSB) | 1.224 | 1.222 |
| Maximum INL at `q` (LSB) | | not reached |

The tap levels of round 0 agree with those of `line` sample 1 within 2.6 ps, which confirms the same mismatch draw under the other integration settings.

To finish the sweep inside the budget, the window must get cheaper or fewer windows must be spent. Starting each stage from a shift fitted as a line over the stages already bracketed, instead of one median, would have saved most of rounds 2 and 3, and a window that stops 0.8 ns after the target stage's taps at tt would cost less.

## Command

    make inl-at-q

which runs

    signoff sim signoff/kurri_vernier.toml line inl_q --corner tt --samples 2 -j 2 --out build/inl-at-q/run

`signoff sim` takes no fewer than two samples, so `inl_q` runs its sweep at seed 1 and leaves seed 2 out. The figures above come from `signoff sim signoff/kurri_vernier.toml inl_q --corner tt --samples 2 -j 1` and, for the `line` figures of seed 1, `signoff sim signoff/kurri_vernier.toml line --corner tt --samples 2 -j 1`, both on the schematics of commit 809d3b7, which are those of the current branch.
