# tdc_stage tap loads

Each line tap drives the next cell's input and one NAND2 of `tdc_sel3`, drawn beside its cell in the same place on every delay row. The table gives the extracted wiring capacitance on each net in fF, coupling included, without the gate and junction capacitance of the devices.

The figures come from `build/signoff/tdc_stage/netlists/tdc_stage.spice` (`signoff run signoff/tdc_stage.toml`, commit 51fab11), and `python3 -m scripts.tap_loads` writes this page.

| Line | Start tap | Stop tap | Start input | Stop input | Start nb | Stop nb |
|---|---|---|---|---|---|---|
| 0 | 2.41 | 2.41 | 1.84 | 1.85 | 6.30 | 6.01 |
| 1 | 2.40 | 2.40 | 1.80 | 1.81 | 7.63 | 8.56 |
| 2 | 2.40 | 2.40 | 1.76 | 1.76 | 9.60 | 9.92 |

Line 0 is the main line. nb is the NAND2 output that runs down to the output NAND3 beside the arbiter.

| Check | Difference (fF) | Limit (fF) | Result |
|---|---|---|---|
| tap of line 0, Stop less Start | -0.00 | 0.3 | met |
| tap of line 1, Stop less Start | 0.00 | 0.3 | met |
| tap of line 2, Stop less Start | 0.01 | 0.3 | met |
| Start taps, spread over the lines | 0.01 | 0.3 | met |
| Stop taps, spread over the lines | 0.01 | 0.3 | met |
| input of line 0, Stop less Start | 0.01 | 0.3 | met |
| input of line 1, Stop less Start | 0.01 | 0.3 | met |
| input of line 2, Stop less Start | 0.00 | 0.3 | met |
| Start inputs, spread over the lines | 0.08 | 0.3 | met |
| Stop inputs, spread over the lines | 0.09 | 0.3 | met |

| Net | Wiring (fF) |
|---|---|
| `start_tap` into the arbiter | 7.70 |
| `stop_tap` into the arbiter | 12.78 |
| Stage in all | 204.8 |
