# First cuts of the window timing in tdc_macro

## Symptom

The macro now makes `arm`, `close`, the line reset `clear` and the latch clear `clr` from `clk`. The first `cycle` run on the stage schematic (`signoff sim signoff/kurri_vernier.toml cycle --corner tt --schematic`, the macro before commit bedeb74) stopped at the edge check because `clr` never crossed half of `vdd` in the timed window. Once `clr` was mended, the next runs at tt and ss_cold gave a close delay D of 1.16 ns at tt, where 0.9 ns was aimed at, and `arm` rose 0.33 ns after the `clk` pin at ss_cold, against the 0.2 ns in which the conditioners must be armed.

## Causes and fixes

| Miss | Cause | Fix |
|---|---|---|
| `clr` a runt pulse | Its width came from five minimum inverters, about 75 ps at tt, and a 1 um NAND and a 2 um inverter drove about 100 fF of gates and wire | Three inverters with 0.2 um channels set the width, and a 3 um NAND and a 6/3 um inverter drive `clr` |
| D 25% long | The 36-stage chain gave 0.84 ns alone at tt in a chain deck (not committed), and the NAND, the `close` inverter and the `clk` driver add about 0.3 ns | 26 stages |
| `arm` late | `arm` came through the shared `clk` inverter, which also drives the chain and the `close` NAND, and a 2 um NAND | `arm` has its own inverter of `clk` with a 4 um pull-down and a 10 um pull-up on `arm` |

The chain is built from minimum inverters because a chain deck of 24 of them gave 0.93, 0.57 and 0.41 ns at ss_cold, tt and ff_hot, ratios of 1.63 and 0.71 to tt, close to the conversion's 1.53 and 0.72 on the extracted stage. Inverters with 0.5 um channels gave ratios of 1.22 and 0.90, so D would not follow the line.

## Result

The runs below are `signoff sim signoff/kurri_vernier.toml cycle --corner C --schematic --samples 0`. The tt and ss_cold columns come from the macro after the first two fixes, with the first `arm` gate (not committed), and the ff_hot column from commit bedeb74, which has all three.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| D (ns) | 0.945 | 1.547 | 0.659 |
| Window need (ns) | 3.673 | 4.846 | 3.042 |
| Reset need (ns) | 0.711 | 1.151 | 0.492 |
| Window margin at 100 MHz (ns) | 2.27 | 1.70 | 2.62 |
| Reset margin at 100 MHz (ns) | 3.34 | 2.30 | 3.85 |
| `arm` after the `clk` pin (ns) | 0.171 | 0.262 | 0.107 |
| `clr` ends after the `clk` pin (ns) | 0.457 | 0.698 | 0.348 |
| cycle_ns | 5.45 | 6.60 | 4.77 |
