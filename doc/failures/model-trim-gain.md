# Trim gain of the model stays below zero

## Symptom

The row trim_gain needs the 99th-percentile maximum INL of the main line to fall by at least 20% through the median replica trim. In the model testbench at tt (`signoff sim signoff/kurri_vernier.toml model --corner tt --samples 2`, commit f90813c) the trim makes it worse instead, and the row inl_trimmed is missed too.

| Mismatch seed | INL before trim (LSB) | INL after trim (LSB) | Reduction (%) | Missing codes after trim, mean |
|---|---|---|---|---|
| 1 | 1.30 | 1.68 | -29.2 | 6.7 |
| 2 | 1.51 | 1.87 | -23.9 | 7.3 |

All figures on this page come from the model over 1000 dies with seed 1, run on the parameter file that the testbench writes for each mismatch seed (`parameters.json` in its run folder). The sweep is the engine's, with R = 1 and a step of LSB/8, placed on the main line's nominal levels.

## Cause

The table moves a main code by whole LSB, so every entry that is not zero leaves a missing code next to a double-width one (DNL of -1 and +1). The median of three lines is a good estimate of the ideal code only while the lines agree apart from independent errors. Here two errors break that:

- The select offsets dominate the stage mismatch (sigma 4.5 and 5.5 ps, 0.37 and 0.47 LSB, against 0.6 to 0.9 ps for the cells). They are independent for each line and do not accumulate, so each replica's level sits a fraction of an LSB away from the main one at random, and the rounded mean of median minus main crosses 0.5 often enough to set entries.
- Replica B is slower than main in the drawn stage. At seed 1 its fast cells are 3.4 ps slower than main's and its select offset is 13 ps lower, and a chain run without mismatch models shows the same, so its LSB is about 8.6 ps against 12.3 ps on main. A gain difference between main and the median puts whole-LSB steps into the table.

A run of the model with the cells alone at a stage sigma of 0.05 LSB gives 0.27 LSB before trim and 0.90 after (tests/test_model_review.py), beside 0.29 and 0.89 in the design review, so the model reproduces the review's finding on its budget die.

## Attempts

Each attempt keeps the engine's algorithm and changes one thing that the tester or the layout can change. The command is `python3 -m model.montecarlo PARAMETERS` with the options given, on the two tt parameter files of commit f90813c.

| Attempt | Options | Seed 1: after trim (LSB), reduction (%) | Seed 2: after trim (LSB), reduction (%) |
|---|---|---|---|
| As specified | none | 1.68, -29.2 | 1.87, -23.9 |
| 1. Eight repeats of the sweep | `--repeats 8` | 1.68, -29.2 | 1.86, -23.3 |
| 2. Sweep step of LSB/64 | `--step 0.015625` | 1.63, -25.9 | 1.82, -20.2 |
| 3a. Replica cell sigma halved (four times the starving area) | `--replica-scale 0.5` | 1.65, -27.2 | 1.82, -20.5 |
| 3b. Replicas given the main line's means | `--matched-replicas` | 1.51, -16.2 | 1.71, -13.2 |
| 3c. Both 3a and 3b | `--matched-replicas --replica-scale 0.5` | 1.41, -8.7 | 1.63, -7.6 |

1. The model has no noise, so every repeat converts each interval to the same codes, and the rounded means do not move. Only a code whose count reaches 255 stops accumulating earlier. Code 0 is hit about 24 times a sweep, more on a die whose first level is late, and that changed a few tables at seed 2. Repeats would matter only against noise that the model does not have.
2. A finer step measures each code's mean offset more exactly, but the error is in the median itself, so the gain is 3 to 4 points.
3. Halving the replicas' cell sigma leaves the select offsets, which dominate, untouched. Matching the replicas' means to main (a layout change to line B) removes the gain step and halves the missing codes after trim. With both, the trim still adds 8% to the INL.

The best figure is a reduction of -7.6% (seed 2, attempt 3c), and -23.9% as specified. The row stays unmet, as the design review expects, and the engine's algorithm is kept.

## Placing the sweep

The levels of the main line sit 69 ps (5.6 LSB) below k LSB at tt, from a select offset of -26.7 ps and an arbiter aperture of -42.6 ps. A sweep that starts 2 LSB below a zero interval (`--from-zero`) then never reaches codes 1 to 3, and the same spread for the INL leaves them with no width. That gives 2.50 and 2.62 LSB before trim, 2.82 and 2.91 after. The testbench places both the sweep and the spread on the nominal levels, so you must do the same on the tester and take the offset from the characterised part.

## The model beside the architecture's budget runs

The budget Monte Carlo runs in the Risks section of the architecture gave by code density 0.20 and 0.68 LSB before and after trim at a stage sigma of 0.03 LSB, 0.29 and 0.89 at 0.05, and 0.55 and 1.26 at 0.1. The model, on the budget die of `tests/test_model_review.py` (cells only, no select or arbiter offset) with 1000 dies at each of seeds 1 to 4, gives:

| Stage sigma (LSB) | Before trim (LSB) | After trim (LSB) | Architecture's runs, before and after (LSB) |
|---|---|---|---|
| 0.03 | 0.168 (spread 0.005) | 0.58 (spread 0.04) | 0.20, 0.68 |
| 0.05 | 0.280 (spread 0.008) | 0.91 (spread 0.010) | 0.29, 0.89 |
| 0.1 | 0.556 (spread 0.013) | 1.25 (spread 0.034) | 0.55, 1.26 |

At 0.05 and 0.1 the two agree within two spreads. At 0.03 the model is about 16% lower, beyond sampling error. The model's raw INL scales with the stage sigma (5.6 times it at all three), as a sum of independent stage errors must, while the 0.20 of those runs at 0.03 lies above that line. The model takes each code's width from the exact transition levels. An INL read from a histogram of a finite sweep adds a quantization and counting error to every width that does not shrink with the sigma, so it weighs most at the smallest sigma, and that is the likely cause. The architecture does not state the runs' method in enough detail to check this, so the difference is recorded here and nothing in the model was changed for it.
