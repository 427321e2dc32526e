# kurri-vernier

kurri-vernier is a 5-bit vernier time-to-digital converter hard macro for IHP SG13G2 at 1.2 V, built to stamp photon arrivals against the laser pulse in a wearable time-domain near-infrared spectroscopy chip. A Start edge runs down a line of slow current-starved delay cells and a Stop edge down a line of fast ones. Each of the 31 stages has a StrongARM arbiter clocked by the Stop tap that samples the Start tap, so the number of stages where Start still leads is the raw code. Two replica line pairs sit beside the main pair. During a production trim a SystemVerilog engine converts every interval on all three lines, takes the median, and keeps for each main-line code the rounded mean of median minus main in a 32-entry table of signed 3-bit entries. In run mode only the main line switches, and the engine adds the table entry to the raw code.

```
 start -> [tdc_cond] -+-> slow line main --+                 +-----------------+
                      +-> slow line A    --+-> [tdc_sel3] -d->|                 |-- therm[30:0] -->+
                      +-> slow line B    --+   (each stage)   | 31 x tdc_arb    |-- hit ---------->|
 stop  -> [tdc_cond] -+-> fast line main --+                  |                 |                  | tdc_engine
          |           +-> fast line A    --+-> [tdc_sel3] -ck>|                 |                  | (d_cosim) --> code_raw, code,
          |           +-> fast line B    --+                 +-----------------+                  |               valid, tbl_dout
          +-- seen, seen_start (one from each tdc_cond) ---------------------------------------->+
 iref -> [tdc_bias] -> vbn, vbp   clk -> arm, close, clear, clr   en[2:0] <- engine line_en[2:0]
```

The macro (`tdc_macro`) holds two conditioners, the bias and the 31-stage core. Start passes two inverters before its conditioner, which cancel most of the arbiters' offset. The top level (`kurri_vernier`) joins it to the engine through sg13g2 standard-cell buffers from the kit's transistor netlists, so no ideal element sits between the logic and the analog blocks.

Each delay cell is one starved stage and a restoring inverter. The rising (measuring) edge discharges the cell's ramp node through a switch and a starving NMOS that mirrors the bias current, so the delay follows the current. The LSB moved by -1.16, -0.96 and -1.09 per unit of relative `iref` at tt, ss_cold and ff_hot in the `cell` testbench (`signoff sim` runs on the schematic of commit 8ed5db2). The slow cell has two starving units of 4.8/0.6 um and the fast cell four, at about 120 uA each, so the fast ramp lasts about one LSB. The lines reset in parallel: from the rise of `close` until `clk` rises again the macro's `clear` net turns off the two headers that feed the restoring inverters of the slow and of the fast cells, and pulls every tap low at once, so the reset takes 0.5 to 1.2 ns over the corners on the stage schematic (see `doc/failures/macro-window-timing.md`) instead of running cell by cell.

The macro makes its window timing from `clk`. `arm` rises with `clk` and falls when `close` rises, `close` rises a delay D after `clk` falls (a chain of 26 minimum inverters, about 1.5 ns at ss_cold) and falls when `clk` rises, and `clr` is a pulse after `clk` rises that clears the arbiters. The engine registers `therm`, `hit` and both `seen` on the rising edge of `close`. In run mode each arbiter holds its decision in a latch from the decision until that `clr`, so they stay valid while the lines reset. In trim mode the engine enables the next line on the falling edge of `clk`, and that line fires before `close`, so some decisions change after `close` and before `clr`, after the capture. The datasheet's Operation section gives how soon.

## Results

The figures come from two sets of runs. The clean-clone CI run of commit 6bfe6d5 (`.ci/run` with an empty HOME, 8 cores, 77 min, of which 56 min for the rows and 21 min for the faults) ran every row. Other simulations shared the machine during that run, and `convert` had not finished after the bench limit of 40 minutes at any corner, so the run ended SIGNOFF FAIL on `signoff/kurri_vernier.toml` and stopped before `signoff/tdc_stage.toml`. `convert` was therefore taken from `signoff sim signoff/kurri_vernier.toml convert --corner ss_cold,tt,ff_hot --samples 0` on commit 9453bd6, whose circuit is the same. The engine's two slacks come from `signoff sim signoff/kurri_vernier.toml flow` on commit d3270cc, after its SDC took the shorter hold of the macro outputs in trim windows (`doc/failures/engine-macro-hold-window.md`). Every other row below comes from the CI run. The transistor rows run the drawn and extracted `tdc_stage`, with the conditioners, bias and macro from their schematics.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| LSB (`line`) | 9 to 30 ps | 12.28 | 13.53 | 11.35 | CI 6bfe6d5 | met |
| Raw INL with mismatch at the arbiter inputs (`line`, seeds 1 to 8) | at most 2 LSB | 0.26 to 0.68 | 0.34 to 0.72 | 0.23 to 0.60 | CI 6bfe6d5 | met, every seed converged |
| Cycle (`cycle`) | at most 10 ns | 5.94 | 7.59 | 4.98 | CI 6bfe6d5 | met |
| Staircase error over the whole range (`staircase`) | at most 2 LSB | 0.876 | 2.000014 | 0.640 | sim 0ff5e30 | open at ss_cold (the CI run's sweep covered only codes 10 to 31 and gave 0.873, 1.62 and 0.613, `doc/failures/staircase-range-on-taps.md`) |
| Macro power at 100 MS/s (`staircase`) | at most 1 mW | 1.51 | | | CI 6bfe6d5 | open |
| Whole-circuit failures (`convert`) | 0 | 0 | 0 | 0 | sim 9453bd6 | met (timed out in CI 6bfe6d5) |
| Bias settling (`startup`) | at most 1000 ns | 329 | 319 | 348 | CI 6bfe6d5 | met |
| Model LSB against the line (`model`) | at most 10% | 1.86, 3.25 | 2.98, 4.81 | 2.41, 2.60 | CI 6bfe6d5 | met |
| 99th-percentile INL after trim, 1000 dies (`model`) | at most 1.0 LSB | 1.24, 1.20 | 1.53, 1.39 | 1.14, 1.12 | CI 6bfe6d5 | open |
| Reduction of that INL by trim (`model`) | at least 20% | -51.7, -50.1 | -39.4, -29.2 | -76.2, -65.8 | CI 6bfe6d5 | open, out of reach |
| Engine against the model (`engine`, cocotb on Verilator) | 0 failures | 0 | | | CI 6bfe6d5 | met |
| Unknown outputs after reset (`engine`, Icarus) | 0 | 0 | | | CI 6bfe6d5 | met |
| Setup slack of the routed engine (`flow`, slow and fast) | at least 0 ns | 0.047 | | | sim d3270cc | met |
| Hold slack of the routed engine (`flow`) | at least 0 ns | 0.102 | | | sim d3270cc | met |
| Route violations (`flow`) | 0 | 0 | | | CI 6bfe6d5 | met |

The window now closes D after the falling edge of `clk` (0.71 to 1.67 ns over the corners), and each arbiter holds its decision until the next window, so conversion and reset share the period: the full-scale window needs 5.47 ns at ss_cold and the reset 1.63 ns, with margins of 1.21 and 1.69 ns at 100 MHz. The selects' tap gates beside the delay cells brought the raw INL at ss_cold from 1.58 to 3.47 LSB down to 0.88 to 1.24 LSB (CI run of commit 99eeed3), and with the Start delay below, which lets Stop reach every arbiter first in the zero-interval run of `line`, it is 0.34 to 0.72 LSB. The selects and StrongARMs read Start first until Stop leads by 125 to 210 ps over the corners, which made `convert` fail at ss_cold, so Start now waits two minimum inverters ahead of its conditioner and a 40 ps interval reads 3 to 5 (`doc/failures/tdc_macro-start-offset.md`). The macro power rose, mostly from the held arbiters, the wider clear and clr drivers and the rails that still fall in every reset (`doc/failures/macro-power-current-set-cells.md`). The engine now meets setup, because it registers the macro's outputs on `close` and decodes them a cycle later, but its run-mode power estimate and its cell count are over budget (`doc/failures/engine-power-propagated-activity.md`).

The trim still makes the model's INL worse at every corner, as the design review expected: the table moves codes by whole LSB, which costs more than the small raw INL it corrects (`doc/failures/model-trim-gain.md`).

The three planted faults of this configuration are caught in the CI run of commit 6bfe6d5 (1246 s for the three): a fast cell drawn with the slow cell's starving units fails lsb, a median that returns the larger code fails engine_bench, and a fast-line rail header drawn with one finger in the core fails model_lsb. The layout fault, the same slip as the first in the layout script, fails LVS of `tdc_stage` in `signoff run signoff/tdc_stage.toml` on commit 0f59339, which ended SIGNOFF PASS.

## Stage layout

The vernier stage `tdc_stage` is drawn by `layout/tdc_stage.py` from the kit's PCells, and `make all` writes `build/gds/tdc_stage.gds`. Every device size stands in one table at the top of the script. The stage is one column 12.9 um wide. The six delay cells are rows in the order s0 f0 s1 f1 s2 f2 from the bottom, so each Start and Stop pair sits side by side and the main pair is nearest the arbiter. Rows are mirrored in turn so that neighbouring rows share a rail. Each row holds its starving device on the left and the switch, restoring and clear devices under the pmos on the right. A line enters on Metal4 at the left edge and leaves at the right edge at the same height, so stages abut left to right and a line output runs about one cell width. Each slow row carries one dummy starving unit tied to vss beside its two units, so every row has a like starving array.

`tdc_sel3` is split between the rows and the band. The tap gate of each line, a NAND2 of the tap and the line's enable, is one cell (`tdc_tap_gate`) placed at the right end of every delay row, where the cell's out bar passes over it. The tap therefore carries the same wiring and the same gate on every row, and only the enabled line's NAND2 output (nb) switches. Each nb runs on Metal4 along its row and down a Metal5 riser to the output NAND3 of its select. Each riser sits nearer the tap gates than the risers of the rows above it, so that no riser crosses the nb wire of a lower row, and both risers of a pair run up to the higher row of the pair. The enables run on a short Metal5 strap over their pair of rows.

The two output NAND3s and the arbiter fill three band rows below the delay rows: the detectors, the q latch and the q driver at the bottom, the d bar inverter, the StrongARM and the done driver in the middle, and the NAND3s with the rest of the StrongARM and the done latch next to the delay rows. Nets inside a band row run on Metal2 and Metal4 tracks, and nets between rows on Metal5 risers. The Start and Stop tap wires into the arbiter are made the same length: the riser of the shorter one runs on past its last track. vbn, vbp, clear, vrs, vrf, vdd and vss run vertically on Metal5. `make layout-png` redraws `doc/tdc_stage.png`, and `python3 -m scripts.tap_loads` writes the table of extracted tap loads in `doc/tdc_stage-tap-loads.md` after a `signoff run`.

| Figure (`signoff run signoff/tdc_stage.toml` on commit 9063aa5) | Value |
|---|---|
| DRC errors, kit deck | 0 |
| LVS | match, with the held arbiter and its `clr` port |
| Area | 784.6 um2 (13.05 by 60.12 um, Nwell included), against a budget of 800 um2 |
| Extracted wiring | 204.8 fF |
| Wiring on each line tap | 2.38 to 2.40 fF, every Start and Stop pair and every line within 0.02 fF |
| Start and Stop tap wires into the arbiter | 19.35 um each, with 7.7 and 12.8 fF of wiring |
| Extracted stage LSB, tt, ss_cold, ff_hot | 12.84, 13.89, 11.75 ps |
| tau_f in the `stage` testbench, tt, ss_cold, ff_hot | 45.8, 70.6, 31.8 ps |

The chain of the `model` testbench (twelve extracted stages of the drawing of commit 9063aa5, each line launched alone) gives the figures below. The line run that the testbench makes first did not then reach its operating point with the held arbiter, so the chain deck of `model/decks.py` was run alone with the testbench's headers, on commit 31ed530 (see `doc/failures/tdc_sel3-tap-gates-beside-cells.md`). The line deck now settles with a 1 ns step and the whole testbench runs (`doc/failures/cycle-reset-operating-point.md`).

| Chain figure | tt | ss_cold |
|---|---|---|
| LSB of main, A and B without mismatch | 12.40, 12.30, 12.34 ps | 13.48, 13.33, 13.44 ps |
| Select offset sigma, mismatch samples 1 and 2 | 2.11, 1.64 ps | 3.09, 2.56 ps |
| Stage sigma of the cells, samples 1 and 2 | 0.91, 1.10 ps | 1.23, 1.50 ps |

On a run-mode conversion of the main line, the extracted wiring that switches in a stage is 172 fF: 79 fF of arbiter nets with its two latches, 26 fF of the two gated rails, 20.5 fF of the Start and Stop taps into the arbiter, 12.8 fF of the main cells' inner nodes, 12.3 fF of the two main nb wires, 8.5 fF of the main taps and inputs, 6.9 fF of `clear` and 5.8 fF of `clr`. The select mux nodes (20 fF) and the main tap risers are gone, so the selects and taps switch 21 fF where they switched 46 fF, but the held arbiter added about 30 fF of its own.

## Set-up

Two commands do all the set-up on a fresh machine of this kind, from the project root:

| Command | What it does |
|---|---|
| `make convert-tt` | builds the netlists and the engine, then runs the whole circuit converting at the typical corner (`signoff sim signoff/kurri_vernier.toml convert --corner tt`) |
| `bash .ci/run` | installs what the project uses, builds everything from source, runs the tests (`make test`) and then `signoff run` on each configuration in `signoff/` |
| `make crossings` | runs the shortest testbench of each block once at the crossings of the specification's ranges, outside CI, and writes `doc/crossings.md` |
| `make inl-at-q` | sweeps the Stop delay at one mismatch seed to find the transition levels at the arbiter outputs, outside CI (see `doc/inl-at-q.md`) |

The project needs these tools on the machine: the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its XSPICE code models and `vlnggen`, xschem, Verilator, Icarus Verilog, the OpenROAD flow scripts under `$FLOW_HOME` with `openroad` and Yosys, Python 3 with numpy, pytest and cocotb (`.ci/run` installs the Python packages), and `signoff`, the sign-off command. The datasheet's plots also need matplotlib (`python3 -m scripts.datasheet_plots build/signoff/kurri_vernier`), which CI does not use. Only the last line SIGNOFF PASS of `signoff run` is a sign-off. SIGNOFF OPEN means that every figure still missed stands in `signoff/pending`, which CI prints.

## Using the macro

The datasheet (`doc/datasheet.md`) is the user guide: pins, timing, the output cases, the trim procedure with its readback check, and every row with its figure at each corner.

## Testbenches

| Testbench | Circuit | Rows | Wall time of one corner (s) | CPU time (s) |
|---|---|---|---|---|
| `line` | `tdc_macro`, Start and Stop together | lsb, inl_raw | 228 to 234, mismatch seeds 207 to 273 | at most the wall time |
| `cycle` | `tdc_macro` behind standard-cell drivers, a zero-interval window and a full-scale window | cycle | 715 to 741 | at most the wall time |
| `staircase` | `kurri_vernier`, one zero-interval window, then 16 intervals | staircase, power | 1598 to 1633 | at most the wall time |
| `convert` | `kurri_vernier`, 43 windows with 18 cases around one trim | function_tt, function | 2107 to 2256 | at most the wall time |
| `startup` | `tdc_bias` with the starving gates of 186 cells | startup | 1 | at most the wall time |
| `model` | command: a zero-interval line, a chain of 12 extracted stages with each line launched alone, 21 arbiters bisected together, then the numpy model over 1000 dies | model_lsb, inl_trimmed, trim_gain | 529 to 579 for each mismatch sample | 527 to 576 in its three simulations |
| `engine` | command: cocotb on Verilator with five model dies, then the Icarus reset test | engine_bench, engine_reset | 32, once | not recorded |
| `flow` | command: the OpenROAD flow on `tdc_engine`, then timing at the slow and fast corners and run-mode power | engine_setup_slack, engine_hold_slack, engine_route | 877, once | 1379 (user and system) for the ORFS flow on two threads, whose wall time was 867 |
| `arb` | 21 `tdc_arb` on shared tap drivers: operating point, aperture bisection, timing near and far from the aperture, and with `--samples 2` a mismatch sweep of all 21 | none (design testbench) | about 270 without mismatch, about 420 for each sample | not recorded |
| `cond` | `tdc_macro` behind the `clk` driver, Start 0.1 to 0.5 ns after `clk` | none (design testbench) | over 30 min at tt with the extracted stage (about 55 on the stage schematic); the run of the deck of commit ae48beb stopped at the 30-minute bench limit after 3 of its 8 transients, with other simulations on the machine | not recorded |
| `cell` | six `tdc_stage` and 30 separate slow and fast cells, with `tdc_bias` at 10, 9 and 11 uA | none (design testbench): tau, LSB, iref sensitivity, saturation margin, and with `--samples 2` the stage sigma | about 60 | not recorded |
| `stage` (configuration `signoff/tdc_stage.toml`) | eight `tdc_stage` biased from mirror diodes fed through 20 MOhm | lsb of `tdc_stage` | 14 to 15 | at most the wall time |

Each run is one ngspice thread, and the flow runs on two. The times come from the clean-clone CI run of commit 5897753 (`.ci/run` with an empty HOME, with the machine to itself), which took 80 min in all, over the 60 min budget (see `signoff/pending`): 52 min for the rows and 24 min for the three faults. The wall time of each run is taken from the file times of its folder. signoff runs up to eight at once on the 8 cores, so they include some waiting. ngspice does not print its CPU time in these runs, and each is one thread, so its CPU time is at most its wall time; the `model` testbench prints the CPU time of each of its simulations, and the flow script the CPU time of ORFS. The design testbenches `arb`, `cond` and `cell` have no row, so `signoff run` does not run them, and their times are from the `signoff sim` runs named in the notes in `doc/failures/`. The whole-circuit testbenches run the extracted stage. Their figures come from the same runs.

Every testbench is a plain ngspice deck in `benches/`, run by `signoff` with the kit's models at each corner. The line, staircase and convert figures are computed by the post scripts in `scripts/`, which have their own tests in `tests/`.

### Convert testbench

The convert testbench takes its PWL pin sources and its list of checks from `tests/cases/`, both generated by `scripts/convert_stimulus.py` (`make stimulus`). It runs 43 windows of 10 ns. Start comes 0.5 ns after `clk` except in cases start_0p3ns and stop_3ns_late_start_1ns (1.0 ns, the latest conversion that `close` must wait for), and Start and Stop pulses are 1 ns wide. The engine shows a window's codes after the falling edge of `clk` that follows its `close`, so each case is read late in the reset half of the next window. The run-mode cases after the trim triple are converted while the engine writes its table, which takes 34 falling edges, so they cost no extra windows. `make convert-tt` prints the judge's table of cases, with the applied Start and interval, the pins read, and the expected values. The judge also prints, for each window of the trim triple, the first change of the macro's `therm` outputs after `close` and before `clk` rises, which sets the hold window in the engine's SDC.

| Case | Window | Interval (ps) | Expected |
|---|---|---|---|
| first_window | 3, the first that the engine samples after `rst_n` is released | 90 | `valid` 0, or the code of interval_90ps within 1 with `valid` 1 |
| stop_before_start | 4, the window that trim drops | -200 | `code_raw` 0, `valid` 1 |
| trim_main, trim_a, trim_b | 5 to 7, `trim_en` high | 3000, 150, 90 | `valid` 1, `code` equal to `code_raw` |
| stop_3ns_late | 8 | 3000 | `code_raw` 31, `valid` 1 |
| no_stop | 9 | none | `code_raw` 31, `valid` 0 |
| stop_high_at_opening | 10 | Stop high from 1.5 ns before the window to 2 ns into it | `code_raw` 31, `valid` 0 |
| interval_40ps to interval_220ps | 11 to 14 | 40, 90, 150, 220 | `code_raw` 1 to 30 and rising, `valid` 1 |
| start_0p3ns | 15, Start 0.3 ns after `clk` | 90 | the code of interval_90ps within 1, `valid` 1 |
| dout_while_writing | 39 | none | `tbl_dout` 0 while table-valid is low |
| readback_1 | 40, table valid | none | `tbl_dout` equal to bit 2 of entry 31 |
| after_trim | 41 | 3000 | `code_raw` 31 and `code` corrected by the trimmed entry |
| readback_2, readback_3 | 42 and 43, `tbl_shift` high | none | `tbl_dout` equal to bits 1 and 0 of entry 31 |

In every run-mode case before after_trim, `code` must equal `code_raw`. The main window of the trim triple lies beyond the range, so its code is 31 however the LSB moves, and A and B convert inside it. The expected entry for code 31 is therefore -4, after_trim reads 27, and entry 31 shifts out as 1, 0, 0. An interval inside the range was tried first for the main window, and the conversion after trim came out one code higher than the triple's main code, because a transition level lay within a few picoseconds of it. The 96-bit table load and the recirculating readback are run by the engine's Icarus testbench only, to hold the CPU time of this testbench.

Three simulator settings matter for run time and are set for every testbench. ngspice runs the KLU solver (SPARSE took 80 s for one operating point of the macro against 9 s). XSPICE devices make ngspice cut `trtol` to 1, which doubles the time points, so `xtrtol=7` restores it. `reltol=1e-4` with Gear integration is kept, because the default tolerance stopped the convert testbench with a time step too small. A tester driven through XSPICE `d_source` and `dac_bridge` stopped the convert runs the same way at clock edges, so the tester is made of plain PWL sources.

The whole-circuit testbenches spend their time on time points. Each costs about 0.13 s of CPU for the 3,300 transistors, whatever happens in it, and the steps are set by the truncation error, not by the maximum step. At tt with Gear and `trtol` 7, a conversion window takes about 740 time points (about 300 of them in the reset half, while the lines clear) and an idle window about 90, nearly all within 0.5 ns of a clock edge. `staircase` and `convert` therefore switch to trapezoidal integration at `trtol` 20 before each run, which takes about 290 and 60. Against a run at `trtol` 2 the transition levels of a zero-interval conversion then differ by 2.8 ps rms and 5.6 ps at most, where the default settings differ by 2.4 ps rms and 4.0 ps at most, and the LSB by less than 1%. `reltol=1e-3` was rejected, because it lets the bias drift and slows the slow line by 7%. A level within a few picoseconds of an interval can still move that interval's code by one between settings, so no check depends on it.

The engine runs under d_cosim from a Verilator build (`scripts/build_cosim.sh`). The glue code that ngspice installs for Verilator builds its bit masks from an `int`, so every input above bit 31 of the 41-bit input vector is lost. The build script compiles a copy of that glue with 64-bit masks.

## Open items

Everything not yet built or met is listed in `signoff/pending`, with its figure and reason, and CI prints it.
