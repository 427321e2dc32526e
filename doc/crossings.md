# Crossings

The corners of the sign-off runs pair slow transistors with the cold end and fast ones with the hot end and high supply. The shortest testbench of each block is also run once at the crossings below, which the specification's ranges allow but the sign-off corners leave out. No row is judged here, so this table is the record. It was collected from the runs listed below, at commit ca535ff, and `make crossings` runs them all again and rewrites it. The `stage` and `line` runs use the drawn and extracted `tdc_stage`. `cell` runs the stage schematic (`--schematic`), because it probes nodes inside the delay cells, and `cond`, `arb` and `startup` hold blocks that are not drawn.

| Crossing | Process | vdd (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.08 | 70 | wcs |
| ff_hot_low | ff | 1.08 | 70 | bcs |
| ss_cold_bcs | ss | 1.08 | -10 | bcs |
| ff_hot_wcs | ff | 1.32 | 70 | wcs |

The runs were:

    signoff sim benches/crossings/tdc_stage.toml stage --corner ss_hot,ff_hot_low,ss_cold_bcs,ff_hot_wcs -j 2 --out build/crossings/stage
    signoff sim benches/crossings/kurri_vernier.toml cell cond arb startup line --samples 0 --corner ss_hot,ff_hot_low,ss_cold_bcs,ff_hot_wcs -j 2 --out build/crossings/blocks
    signoff sim benches/crossings/kurri_vernier.toml cell --schematic --samples 0 --corner ss_hot,ff_hot_low,ss_cold_bcs,ff_hot_wcs -j 2 --out build/crossings/cell

Where two runs give the same testbench at the same crossing, the table shows the later one.

## Results

Each block is held to these budgets: tau_f at most 70 ps, an LSB of 10.5 to 26 ps, the conditioner armed within 0.2 ns of `clk`, and the window sum within the 5 ns half cycle. Each is also held to its own function, which for the delay cells includes a starving device that stays saturated through the edge. The bias is also held to the start-up row of 1000 ns.

These runs failed or missed a limit:

| Bench | Crossing | Miss |
|---|---|---|
| `stage` | ss_hot | tau_f_ps = 80.84 (tau_f budget: at most 70) |
| `stage` | ss_cold_bcs | tau_f_ps = 80.08 (tau_f budget: at most 70) |
| `line` | ss_hot | tau_f_ps = 90.02 (tau_f budget: at most 70) |
| `line` | ss_cold_bcs | tau_f_ps = 89.5 (tau_f budget: at most 70) |
| `cell` | ss_hot | sat_margin_slow_mv = -137.4 (starving device saturated through the edge: at least 0) |
| `cell` | ff_hot_low | sat_margin_slow_mv = -81.59 (starving device saturated through the edge: at least 0) |
| `cell` | ss_cold_bcs | sat_margin_slow_mv = -89.3 (starving device saturated through the edge: at least 0) |
| `cell` | ss_hot | sat_margin_fast_mv = -218 (starving device saturated through the edge: at least 0) |
| `cell` | ff_hot_low | sat_margin_fast_mv = -190.3 (starving device saturated through the edge: at least 0) |
| `cell` | ss_cold_bcs | sat_margin_fast_mv = -167.4 (starving device saturated through the edge: at least 0) |
| `cell` | ff_hot_wcs | sat_margin_fast_mv = -139.3 (starving device saturated through the edge: at least 0) |
| `line` | ss_hot | window_ns = 5.801 (window budget: at most 5) |
| `line` | ss_cold_bcs | window_ns = 5.784 (window budget: at most 5) |

### stage

| Crossing | tau_s (ps) | tau_f (ps) | LSB (ps) |
|---|---|---|---|
| ss_hot | 94.75 | 80.84 | 13.91 |
| ff_hot_low | 61.94 | 50.42 | 11.51 |
| ss_cold_bcs | 93.59 | 80.08 | 13.52 |
| ff_hot_wcs | 47.95 | 35.85 | 12.1 |

### cell

| Crossing | tau_s (ps) | tau_f (ps) | LSB (ps) | iref sensitivity | saturation margin, slow (mV) | saturation margin, fast (mV) |
|---|---|---|---|---|---|---|
| ss_hot | 83.91 | 67.83 | 16.07 | -0.8558 | -137.4 | -218 |
| ff_hot_low | 57.47 | 43.97 | 13.5 | -0.9756 | -81.59 | -190.3 |
| ss_cold_bcs | 83.23 | 66.97 | 16.26 | -0.9414 | -89.3 | -167.4 |
| ff_hot_wcs | 46.71 | 31.86 | 14.85 | -1.103 | 66.56 | -139.3 |

### cond

| Crossing | seen at 0.1 ns | seen at 0.2 ns | extra delay at 0.2 ns (ps) | delay at 0.5 ns (ps) | seen, held Start | out0, held Start |
|---|---|---|---|---|---|---|
| ss_hot | 1 | 1 | -2.037 | 439.6 | 0 | 0 |
| ff_hot_low | 1 | 1 | -0.3727 | 276.1 | 0 | 0 |
| ss_cold_bcs | 1 | 1 | 0.3037 | 431.6 | 0 | 0 |
| ff_hot_wcs | 1 | 1 | 0.0248 | 200.9 | 0 | 0 |

### arb

| Crossing | reset at op (of 21) | offset (ps) | hysteresis (ps) | ck to q (ps) | ck to done (ps) | hold |
|---|---|---|---|---|---|---|
| ss_hot | 21 | -52.36 | -0.0312 | 627.6 | 747.5 | 1 |
| ff_hot_low | 21 | -32.16 | 0.0313 | 344.3 | 407.7 | 1 |
| ss_cold_bcs | 21 | -53.23 | -0.0313 | 682.6 | 811.2 | 1 |
| ff_hot_wcs | 21 | -21.79 | 0.0313 | 223 | 269.4 | 1 |

### startup

| Crossing | settling (ns) | vbn (V) | vbp (V) |
|---|---|---|---|
| ss_hot | 370.4 | 0.6312 | 0.2063 |
| ff_hot_low | 353.9 | 0.5288 | 0.3118 |
| ss_cold_bcs | 317.9 | 0.6221 | 0.2321 |
| ff_hot_wcs | 349.7 | 0.5294 | 0.5482 |

### line

| Crossing | LSB (ps) | tau_f (ps) | INL (LSB) | window (ns) |
|---|---|---|---|---|
| ss_hot | 13.35 | 90.02 | 0.6519 | 5.801 |
| ff_hot_low | 10.89 | 55.84 | 0.7097 | 4.058 |
| ss_cold_bcs | 12.87 | 89.5 | 0.6728 | 5.784 |
| ff_hot_wcs | 11.34 | 39.9 | 0.4839 | 3.307 |
