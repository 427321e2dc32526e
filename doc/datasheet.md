# kurri-vernier datasheet

kurri-vernier is a 5-bit vernier time-to-digital converter hard macro for IHP SG13G2 at 1.2 V, with a calibration engine in standard cells beside it. It measures the interval from a Start edge to a Stop edge once in every 10 ns cycle of a 100 MHz clock, with an LSB of 9 to 30 ps over 1.08 to 1.32 V and -10 to 70 C, and returns a raw code and a corrected code from 0 to 31. The code rises with the interval. Two replica line pairs beside the main pair let a production trim remove part of the main line's mismatch by the median of three lines.

## Operation

Each cycle of `clk` is one conversion. The rising edge of `clk` opens the window: the conditioners are armed, and the first rising edge of `start` launches the slow line while the first rising edge of `stop` launches the fast line. Each of the 31 stages holds an arbiter that is clocked by the Stop tap and samples the Start tap, so stage k reads 1 while Start still leads Stop there. The arbiter keeps its decision in a latch until a short `clr` pulse after the next rising edge of `clk`.

The macro closes the window itself. Its `close` output rises a delay D after the falling edge of `clk` (a chain of inverters, so D follows the line over the corners) and falls when `clk` rises. In run mode the lines and the arbiters' sense stages reset from the rise of `close`, while the latches hold `therm`, `hit` and both `seen` until `clr`. The engine registers them on the rising edge of `close`, counts the ones on the next falling edge of `clk`, and presents `code_raw`, `code` and `valid` for one cycle from there. Conversion and reset therefore share the period instead of taking half of it each. A conversion whose Stop has not crossed the line by `close` has no `hit` and reads 31 with `valid` 1, so Start must come no later than 1.0 ns after the rising edge of `clk`, the latest that the testbenches place it.

In run mode only the main line pair switches. `code` is `code_raw` plus the table entry for that code, saturated to 0 to 31, once the table is valid; before that `code` equals `code_raw`.

In trim mode, and in a window in which `line_sel` changes, the engine enables the next line on the falling edge of `clk`, D before `close`, while the conditioners still hold their edges. That line fires with Start and Stop together inside the open window, and some decisions change after `close` and before `clr`, after the engine's capture. In the trim windows of the `convert` testbench the first of them moves `therm` 0.218 ns after `close` at tt, 0.627 ns at ss_cold and 0.363 ns at ff_hot (`signoff sim` on commit fa23087), and the engine's timing constraints take the macro outputs as held for 0.2 ns after `close`.

| Case in the window | code_raw | valid |
|---|---|---|
| Start and Stop seen, Stop within the range | ones count | 1 |
| Start and Stop seen, Stop beyond the range | 31 | 1 |
| Stop before Start by more than the range's offset | 0 | 1 |
| No Stop | 31 | 0 |
| No Start, or a Start before the conditioner is armed | 31 | 0 |
| A Start or Stop still high when the window opens | 31 | 0 |

## Pins

| Pin | Direction | Function |
|---|---|---|
| `start`, `stop` | in | Rising edges are timed. Any width from 0.3 ns. |
| `clk` | in | 100 MHz, 50% duty. The rising edge opens the window, and the macro closes it D after the falling edge. |
| `iref` | in | 10 uA sunk by the macro. |
| `rst_n` | in | Engine reset, asserted asynchronously and released on the clock. Clears table-valid but not the table. |
| `trim_en` | in | High for the trim sweep, sampled on the falling edge of `clk`. Its fall computes the table and then sets table-valid. |
| `line_sel[1:0]` | in | Test override. 0 lets the engine choose, 1 to 3 force main, replica A or replica B, and `code` then equals `code_raw`. |
| `tbl_shift`, `tbl_din`, `tbl_dout` | in, in, out | 96-bit table shift port on the falling edge of `clk`. A load sets table-valid. |
| `code_raw[4:0]` | out | Ones count of the 31 arbiters. |
| `code[4:0]` | out | `code_raw` plus its table entry while table-valid, saturated to 0 to 31. |
| `valid` | out | Both a Start and a Stop edge were seen in the window, with a line enabled. |
| `vdda`, `vddd`, `vss` | supply | Macro supply, buffer and engine supply, ground. 1.08 to 1.32 V. |

## Timing

| Parameter | Value |
|---|---|
| Clock | 100 MHz, engine registers on the falling edge of `clk`, the macro outputs registered on the rising edge of `close` |
| `close` after the falling edge of `clk` (D) | 1.02 ns at tt, 1.67 ns at ss_cold, 0.71 ns at ff_hot (`cycle` testbench in the CI run of commit 6bfe6d5) |
| Duty of `clk` over which both margins of 0.5 ns hold at 100 MHz | 43% to 61%, set by ss_cold (35% to 74% at tt, 30% to 80% at ff_hot) (`cycle` testbench in the CI run of commit 6bfe6d5, all three corners) |
| `arm` of the conditioners after the rising edge of `clk` | 0.12 ns at ff_hot, 0.16 ns at tt and 0.24 ns at ss_cold (`cycle` testbench); the `cond` testbench, which times the conditioners' own arming, was not rerun on this macro |
| Start after the rising edge of `clk` | from 0.3 ns to 1.0 ns |
| Range | 31 LSB. Start waits two inverters ahead of its conditioner, which cancel most of the selects' and arbiters' offset, so a 40 ps interval reads 5, 3 and 4 at tt, ss_cold and ff_hot (`convert` testbench, `signoff sim` on commit 9453bd6) |
| Output latency | the engine registers a window on `close` and shows its codes from the next falling edge of `clk` for one cycle |
| First conversion after `rst_n` is released | the window closed by the second falling edge, out on the third, on the main line |
| Table write after `trim_en` falls | 34 falling edges of `clk`, the last of which sets table-valid |

## Performance

The table below is the clean-clone CI run of commit 6bfe6d5 (`.ci/run`, `signoff run signoff/kurri_vernier.toml`), generated from the run's values by `python3 -m scripts.datasheet_plots build/signoff/kurri_vernier --table`. In that run `convert` did not finish within its 40-minute bench limit at any corner, because other simulations shared the machine, so the function rows come from `signoff sim signoff/kurri_vernier.toml convert --corner ss_cold,tt,ff_hot --samples 0` on commit 9453bd6, which has the same circuit. The transistor rows run the drawn and extracted `tdc_stage` in all 31 stages, with the other blocks from their schematics. inl_raw is taken at the arbiter inputs with 8 mismatch seeds at each corner. The model rows come from the numpy model over 1000 dies, on block simulations at each corner with mismatch samples 1 and 2. The engine rows come from the RTL and from the routed engine timed at its own slow and fast corners.

| Row | Figure | Limit | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| engine_setup_slack | Worst setup slack of the routed engine, slow and fast corners, 5% derate | at least 0 | ns | 0.171 |  |  |
| engine_hold_slack | Worst hold slack of the routed engine, slow and fast corners, 5% derate | at least 0 | ns | 0.108 |  |  |
| engine_route | Routing and DRC violations of the routed engine | at most 0 |  | 0 |  |  |
| function_tt | Whole circuit with its logic: range ends, missing Stop, rising intervals, one trim triple | at most 0 |  | 0 (sim 9453bd6) |  |  |
| function | Whole circuit with its logic at every corner | at most 0 |  | 0 (sim 9453bd6) | 0 (sim 9453bd6) | 0 (sim 9453bd6) |
| staircase | Raw code against its best-fit staircase, 16 intervals across the range, whole circuit | at most 2 | LSB | 0.8727 | 1.622 | 0.613 |
| power | Macro power at 100 MS/s in run mode | at most 1.0 | mW | 1.508 |  |  |
| cycle | Conversion at full scale plus reset | at most 10 | ns | 5.94 | 7.588 | 4.977 |
| model_lsb | Model LSB against the transistor line, magnitude of the difference | at most 10 | % | 1.86 to 3.25 | 2.98 to 4.81 | 2.41 to 2.6 |
| inl_trimmed | 99th-percentile maximum INL after trim over 1000 dies (model) | at most 1.0 | LSB | 1.2 to 1.24 | 1.39 to 1.53 | 1.12 to 1.14 |
| trim_gain | Reduction of the 99th-percentile maximum INL by trim (model) | at least 20 | % | -51.7 to -50.1 | -39.4 to -29.2 | -76.2 to -65.8 |
| lsb | Vernier LSB, mean of the 31 stages of the main line | 9 to 30 | ps | 12.28 | 13.53 | 11.35 |
| inl_raw | Maximum INL before trim, main line with mismatch | at most 2 | LSB | 0.26 to 0.679 | 0.337 to 0.722 | 0.228 to 0.6 |
| startup | Bias voltages within 1% of final after the supply ramp | at most 1000 | ns | 329.1 | 319.2 | 348.4 |
| engine_bench | Calibration engine against the model, cocotb on Verilator | at most 0 |  | 0 |  |  |
| engine_reset | Output bits still unknown after reset, Icarus | at most 0 |  | 0 |  |  |

The staircase row of the table swept only codes 10 to 31, because the testbench placed its intervals on the tap levels. Over the whole range it gives 0.876, 2.000014 and 0.640 LSB at tt, ss_cold and ff_hot (`signoff sim` on the commit that moved the sweep, `doc/failures/staircase-range-on-taps.md`). These rows are not met: staircase at ss_cold, power, inl_trimmed and trim_gain. `signoff/pending` gives each with its reason. The trim raises the INL instead of lowering it, so the corrected `code` is worse than `code_raw` on a typical die of the model. The engine's run-mode power estimate from the routed netlist is 8.76 mW in the same CI run, beside the macro's. The engine rows of the table predate its SDC's hold window of 0.2 ns after `close` (Operation). With it, `signoff sim signoff/kurri_vernier.toml flow` on commit d3270cc gives a setup slack of 0.047 ns, a hold slack of 0.102 ns, no route violations and a run-mode power estimate of 9.14 mW.

The three plots below were drawn from the CI run of commit 6bfe6d5 by `python3 -m scripts.datasheet_plots build/signoff/kurri_vernier --output doc`. The staircase plot is that run's sweep, which covers codes 10 to 31 only, and was not drawn again after the sweep moved. The layout picture is the present stage.

![Raw code against the interval at each corner, staircase testbench](datasheet_staircase.png)

![LSB at each corner, line testbench, with the limits of 9 and 30 ps](datasheet_lsb.png)

![Maximum INL of 1000 model dies before and after trim at tt](datasheet_inl.png)

![Layout of one vernier stage](tdc_stage.png)

The plots are drawn by `python3 -m scripts.datasheet_plots build/signoff/kurri_vernier` from the same run (matplotlib). The INL plot runs the model again on the parameter files that the `model` testbench wrote at tt.

## Trim

The trim measures the main line against the two replica lines and stores a correction for each main code. It runs once in production, and the table is then kept by the system, because the table is volatile.

1. Hold `line_sel` at 0 and raise `trim_en` while `clk` is low, once the engine is out of reset (the `convert` testbench raises it 1 ns after a falling edge). The engine samples `trim_en` on the falling edge of `clk`, so the next window clears the accumulators, and from the one after it the engine converts on main, A and B in turn. A `trim_en` raised while `clk` is high makes the next window main, and a pattern with its lead window then runs one window late.
2. Sweep the interval from 2 LSB below the first transition level to 2 LSB above the last, in steps of at most LSB/8, and present each interval in three consecutive windows (main, A, B). Repeat the whole sweep R times. That is 281 intervals and 843 windows for R = 1, whatever the LSB.
3. Lower `trim_en`. The engine writes the 32 entries in the following 34 windows and then sets table-valid.
4. Read the table back through the shift port and check it (below).

The transition levels of the main line do not start exactly at a zero interval. The whole circuit reads a 40 ps interval as code 3 to 5 over the corners (`convert` testbench on commit 9453bd6), so the first level lies within about 2 LSB of zero, and its place moves with the corner and the die. You must therefore place the sweep on the part's own levels, which a zero-interval conversion and a short search for the first code give on the tester.

The model has no noise, so every repeat of the sweep converts each interval to the same codes and the rounded means do not move. R = 1 is therefore used, and R = 8 changed the trimmed INL of the model by at most 0.01 LSB (see `doc/failures/model-trim-gain.md`). A tester whose interval source has jitter comparable to an LSB would need more repeats. The model does not cover that case.

For each triple with all three codes valid, the engine adds median minus main, clamped to -8..7, to an accumulator for the main code and counts it. A count saturates at 255, and that code then stops accumulating. Each entry is floor(sum/count + 1/2) clamped to -4..3, or 0 for a code never seen.

### Pattern and readback check

`scripts/trim_pattern.py` writes the tester's pattern for a die of the model and the table that the engine must return:

    python3 -m scripts.trim_pattern --seed 1 --output die1.json
    python3 -m scripts.trim_pattern --check die1.json readback.txt

The pattern file holds the intervals in tester order, the line order (main, A, B), R, the lead window, the 34 write windows, the expected table and the expected 96-bit readback. `--check` exits with 0 when the readback equals the expected bits, 1 when it differs, and 2 when the readback is short, long, garbled or missing. It also warns when the expected table is all zero, because a readback stuck low would then pass.

The table shifts out most significant bit first: entry 31 bit 2, entry 31 bit 1, and so on down to entry 0 bit 0. Each falling edge of `clk` with `tbl_shift` high takes one bit from `tbl_din` and presents the next on `tbl_dout`. To read the table without losing it, return `tbl_dout` to `tbl_din` for exactly 96 clocks. A readback with `tbl_din` held low leaves a table of zeros that is still marked valid. To restore a table after power-up, shift its 96 bits in the same order; the load sets table-valid.

## What was run and what was not

Every row of the specification is run by `signoff run signoff/kurri_vernier.toml` in CI at tt, ss_cold and ff_hot, with 8 mismatch seeds for inl_raw and 2 for the model rows. The whole-circuit testbenches run the drawn and extracted `tdc_stage` (six delay cells, two selects and the arbiter with their wiring) in all 31 stages, and the conditioners, the bias, the core, the macro and the top level from their schematics with estimated wire loads. The engine runs in the whole circuit as RTL through d_cosim behind the kit's standard-cell buffers, and it is not simulated at gate level.

These were not run or are not covered:
- the crossings of the specification's ranges outside the three corners are run once by `make crossings` (`doc/crossings.md`), outside CI, and the misses found there are not mended;
- the transition levels at the arbiter outputs (`make inl-at-q`) were not found for every stage, so the raw INL is taken at the arbiter inputs and the arbiters' aperture spread enters only through the model;
- noise and jitter are not simulated, because ngspice's devices are silent in transient, so the model's trim sees no noise and R = 1 rests on that;
- the engine's timing, power and cell count come from the routed netlist with the flow's own timing at the slow and fast corners, and no gate-level simulation was run;
- only the stage is drawn, so the macro's wiring between stages, the bias and the conditioners carry estimated loads.
