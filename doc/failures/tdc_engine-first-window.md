# First window after reset reads 31 with valid high

## Symptom

In the `convert` testbench at tt (`signoff sim signoff/kurri_vernier.toml convert --corner tt`), case `first_window` reads `code_raw` 31, `code` 31 and `valid` 1. The window carries a Start 0.5 ns after `clk` and a Stop 90 ps later, which the same run converts to code 10 in case `interval_90ps`. Every other case of that run passes.

## Cause

`rst_n` is released at 5 ns. The engine's synchroniser releases its registers on the second falling edge of `clk` (17 ns), with `line_en` still at its reset value 000. The third window (22 to 27 ns) is the first one the engine samples, and no line is enabled in it. The Stop conditioner still sets `seen`, so the engine reports a Stop with no `hit`, which is code 31 with `valid` 1.

## Fix

The engine must report this window either as a conversion on the main line or as not valid. Resetting `line_en` to the main line gives the first, and making `valid` depend on an enabled line gives the second. `convert` accepts either, and fails `first_window` until the engine has one of them.
