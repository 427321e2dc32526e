# First runs of the convert testbench

## Symptoms

Four problems stopped or spoiled the first runs of `convert` and `staircase` at tt, each found from the run's pin waveforms or log.
- With `rst_n` released 25 ns into the run, the first conversion (the Stop-before-Start case, 42 ns) read 31 with `valid` 1 instead of 0.
- With Stop 0.1 ns after the rising edge of `clk`, the Stop-before-Start case read 31 with `valid` 0.
- A tester made of XSPICE `d_source` and `dac_bridge` stopped every corner with a time step too small, each time exactly at a rising edge of `clk` (32 ns, 242 ns, 282 ns, 632 ns).
- `.option rshunt=1e10`, tried against those stops, made the operating point of mismatch seed 8 of `line` fail in gmin and source stepping.

## Causes

The engine's reset synchroniser takes two falling edges and enables the main line only on the third, so a window that opens before then runs on no line. The conditioner leaves its clear state about 0.2 ns after `clk` rises at tt, so a Stop 0.1 ns after `clk` sets nothing. The time-step stops came with the event-driven tester edges and went away with plain PWL sources (not separated further). The shunt conductance changed the conditioning of the DC solution.

## Fixes

`rst_n` is released at 5 ns, before the first falling edge. The Stop-before-Start case uses Start 0.5 ns and Stop 0.3 ns after `clk`, inside the range allowed for Start. The tester is generated as PWL sources (`tests/cases/convert_sources.sp`). `rshunt` was taken out again.
