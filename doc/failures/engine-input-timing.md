# Engine misses setup, power and cell budgets after routing

## Symptom

The `flow` bench (`signoff sim signoff/kurri_vernier.toml flow`, commit da8e5b5) routes `tdc_engine` with no violation and meets hold (0.150 ns at the fast corner), but gives:

| Figure | Value | Limit or budget |
|---|---|---|
| Setup slack, slow corner | -4.753 ns | at least 0 (row engine_setup_slack) |
| Setup slack, fast corner | -0.249 ns | at least 0 |
| Run-mode power at typical | 5.51 mW | 0.25 mW |
| Cells | 4,623 | 3,000 |
| Flow wall time on two threads | 27 min | |

The power comes from OpenSTA with the activity of a 2,000-window run-mode simulation of the RTL in Icarus (`flow/run_mode_tb.sv`), annotated on every port and spread through the logic by OpenSTA, so it is an estimate from port activity, not from a gate-level simulation.

## Cause

The engine takes `therm`, `hit`, `seen` and `seen_start` straight from the macro and registers its results on the falling edge of `clk`, which closes the window. The ones count of 31 bits, the table lookup and add, and in trim the median of three, the clamp and the accumulator adder all lie between those inputs and the falling-edge registers. With the inputs budgeted 2.0 ns after the rising edge, the worst accumulator bit arrives about 9.5 ns after the rising edge against a requirement of 5.8 ns. The macro's real arrival, up to about 4.6 ns after the rising edge at full scale, would leave even less.

The same paths explain most of the power. 4.49 mW is in the decode and the trim datapath, which see every toggle of the 31 `therm` inputs although the trim is idle in run mode. The clock gates work (OpenSTA shows no switching behind either gate in run mode), and the clock tree takes 0.76 mW, built from the largest buffer with a chain of delay buffers that balances the gated branches.

The library has no flip-flop without reset, so the flow adds a tie cell for each of the 736 registers without one, and about 600 buffers are placed for timing.

## Fix

Not fixed yet. The inputs need one register stage of their own on the falling edge (34 flip-flops for `therm`, `hit`, `seen` and `seen_start`, with the enabled line beside them), so that the decode and the trim have a whole cycle. The codes then leave one cycle later, and the convert and staircase testbenches, the engine testbenches and the trim sequencing must follow that latency. The trim datapath should also see constant inputs while `trim_en` is low, the clock tree should use smaller buffers (`CTS_BUF_LIST`), and the accumulators can take a reset that no port can observe, which removes about 640 tie cells.
