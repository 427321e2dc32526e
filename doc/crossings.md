# Crossings

The corners of the sign-off runs pair slow transistors with the cold end and fast ones with the hot end and high supply. The shortest testbench of each block is also run once at the crossings below, which the specification's ranges allow but the sign-off corners leave out. No row is judged here, so this table is the record. It was collected from the runs listed below, on the schematics of commit 97efdf4, and `make crossings` runs them all again and rewrites it.

| Crossing | Process | vdd (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.08 | 70 | wcs |
| ff_hot_low | ff | 1.08 | 70 | bcs |
| ss_cold_bcs | ss | 1.08 | -10 | bcs |
| ff_hot_wcs | ff | 1.32 | 70 | wcs |

The runs were:

    signoff sim benches/crossings/tdc_stage.toml stage --corner ss_hot,ff_hot_low,ss_cold_bcs,ff_hot_wcs -j 1 --out build/crossings/stage
    signoff sim benches/crossings/kurri_vernier.toml cell cond arb startup line --samples 0 --corner ss_hot,ff_hot_low,ss_cold_bcs,ff_hot_wcs -j 1 --out build/crossings/blocks
    signoff sim benches/crossings/kurri_vernier.toml cond --corner ss_hot,ff_hot_low,ss_cold_bcs,ff_hot_wcs -j 1 --out build/crossings/cond

Where two runs give the same testbench at the same crossing, the table shows the later one.

## Results

Each block is held to these budgets: tau_f at most 70 ps, an LSB of 10.5 to 26 ps, the conditioner armed within 0.2 ns of `clk`, and the window sum within the 5 ns half cycle. Each is also held to its own function, which for the delay cells includes a starving device that stays saturated through the edge. The bias is also held to the start-up row of 1000 ns.

These runs failed or missed a limit:

| Bench | Crossing | Miss |
|---|---|---|
| `stage` | ss_hot | tau_f_ps = 82.55 (tau_f budget: at most 70) |
| `stage` | ss_cold_bcs | tau_f_ps = 79.94 (tau_f budget: at most 70) |
| `cell` | ss_hot | tau_f_ps = 82.34 (tau_f budget: at most 70) |
| `cell` | ss_cold_bcs | tau_f_ps = 79.88 (tau_f budget: at most 70) |
| `line` | ss_hot | tau_f_ps = 92.94 (tau_f budget: at most 70) |
| `line` | ss_cold_bcs | tau_f_ps = 90.23 (tau_f budget: at most 70) |
| `cell` | ss_hot | sat_margin_slow_mv = -106 (starving device saturated through the edge: at least 0) |
| `cell` | ff_hot_low | sat_margin_slow_mv = -13.77 (starving device saturated through the edge: at least 0) |
| `cell` | ss_cold_bcs | sat_margin_slow_mv = -53.5 (starving device saturated through the edge: at least 0) |
| `cell` | ss_hot | sat_margin_fast_mv = -178.9 (starving device saturated through the edge: at least 0) |
| `cell` | ff_hot_low | sat_margin_fast_mv = -117.8 (starving device saturated through the edge: at least 0) |
| `cell` | ss_cold_bcs | sat_margin_fast_mv = -126.1 (starving device saturated through the edge: at least 0) |
| `line` | ss_hot | window_ns = 5.657 (window budget: at most 5) |
| `line` | ss_cold_bcs | window_ns = 5.554 (window budget: at most 5) |

### stage

| Crossing | tau_s (ps) | tau_f (ps) | LSB (ps) |
|---|---|---|---|
| ss_hot | 98.81 | 82.55 | 16.27 |
| ff_hot_low | 71.09 | 56.22 | 14.87 |
| ss_cold_bcs | 96.28 | 79.94 | 16.35 |
| ff_hot_wcs | 62.05 | 45.35 | 16.7 |

### cell

| Crossing | tau_s (ps) | tau_f (ps) | LSB (ps) | iref sensitivity | saturation margin, slow (mV) | saturation margin, fast (mV) |
|---|---|---|---|---|---|---|
| ss_hot | 98.42 | 82.34 | 16.08 | -0.9183 | -106 | -178.9 |
| ff_hot_low | 70.55 | 55.97 | 14.58 | -1.009 | -13.77 | -117.8 |
| ss_cold_bcs | 96.13 | 79.88 | 16.25 | -1.054 | -53.5 | -126.1 |
| ff_hot_wcs | 61.65 | 45.12 | 16.53 | -0.9323 | 186.6 | 24.75 |

### cond

| Crossing | seen at 0.1 ns | seen at 0.2 ns | extra delay at 0.2 ns (ps) | delay at 0.5 ns (ps) | seen, held Start | out0, held Start |
|---|---|---|---|---|---|---|
| ss_hot | 1 | 1 | -0.4371 | 451.6 | 0 | 0 |
| ff_hot_low | 1 | 1 | -0.3727 | 284.2 | 0 | 0 |
| ss_cold_bcs | 1 | 1 | 0.2688 | 442.9 | 0 | 0 |
| ff_hot_wcs | 1 | 1 | 0.0254 | 206.8 | 0 | 0 |

### arb

| Crossing | reset at op (of 21) | offset (ps) | hysteresis (ps) | ck to q (ps) | ck to done (ps) | hold |
|---|---|---|---|---|---|---|
| ss_hot | 21 | -62.15 | 0.0313 | 736.2 | 793.4 | 1 |
| ff_hot_low | 21 | -38.04 | -0.0312 | 401.1 | 428.6 | 1 |
| ss_cold_bcs | 21 | -62.59 | 0.0313 | 775.6 | 839.7 | 1 |
| ff_hot_wcs | 21 | -26.09 | 0.0312 | 267.8 | 287.7 | 1 |

### startup

| Crossing | settling (ns) | vbn (V) | vbp (V) |
|---|---|---|---|
| ss_hot | 440.8 | 0.7017 | 0.2063 |
| ff_hot_low | 423.3 | 0.5936 | 0.3118 |
| ss_cold_bcs | 375.8 | 0.6809 | 0.2321 |
| ff_hot_wcs | 419.3 | 0.5944 | 0.5482 |

### line

| Crossing | LSB (ps) | tau_f (ps) | INL (LSB) | window (ns) |
|---|---|---|---|---|
| ss_hot | 14.72 | 92.94 | 0.6331 | 5.657 |
| ff_hot_low | 13.42 | 62.36 | 0.4283 | 4.17 |
| ss_cold_bcs | 14.54 | 90.23 | 0.6019 | 5.554 |
| ff_hot_wcs | 15.78 | 49.56 | 0.1379 | 3.642 |
