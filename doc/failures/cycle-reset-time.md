# Reset crawled through the line

## Symptom

In the CI run of commit 97126e4 the `cycle` testbench at tt took 3.53 ns to reset the first-cut line, most of the low half, and the cycle figure was 10.52 ns against the 10 ns row.

The current-set cell made this worse. Its reset edge runs from the falling input through the reset switch, the vbp-starved pull-up and the weak restoring pull-down, and a cell then took 200 to 350 ps to reset at tt (a chain of three stages with a 40 uA diode bias, not committed). A 31-stage line would have needed 6 to 11 ns, and in the first `cycle` run on the new cell at tt the lines had not reset when the next window opened.

## Cause

The reset passed from cell to cell. Each cell could start only once its input had fallen, and while the input was still high the starving device of the fast cell (about 480 uA) held n1 low against the reset pull-up.

## Fix

The lines reset in parallel. `tdc_macro` drives a `clear` net, the inverse of `arm`, to every stage. In each stage it turns off two 16 um headers, one feeding the restoring inverters of the slow cells and one those of the fast cells, and turns on a 0.6 um pull-down on every tap. All taps therefore fall at once, every switch of the next cell opens, and the reset pull-ups recharge the ramp nodes together. A version in which the pull-down alone fought the restoring pull-up drew about 1 mW during the fight and was dropped. A single header shared by the slow and fast cells of a stage raised the INL at zero interval without mismatch from 0.26 to 0.76 LSB at tt, because a Start edge drew on the rail of the Stop edge, so each has its own. Weak keepers hold both rails at vdd while the headers are off, because a floating rail stopped the operating point of the `cycle` testbench.

The `cycle` testbench now times the conversion to the stage-31 `q` rather than to `hit`, and runs a zero-interval window first so that `q` rises in the timed window. The conversion interval is the stage-31 transition level plus half an LSB, and the reset ends when both line ends are below 10% of vdd and `hit` is low, which the stage-31 arbiter's `done` holds until both StrongARM outputs are precharged. Its inner nodes are no longer probed, because their names differ between the schematic and the extracted stage.

| `cycle` in the CI run of commit fd5ce2a | tt | ss_cold | ff_hot |
|---|---|---|---|
| Conversion, Start to stage-31 `q` (ns) | 3.19 | 4.48 | 2.51 |
| Reset (ns) | 1.00 | 1.65 | 0.68 |
| cycle_ns (ns) | 8.59 | 11.17 | 7.22 |

The reset now fits the low half at every corner. At ss_cold the conversion does not, because the fast line is slow there (see the delay-cell note), and the row stays open.

## Attempts on the ss_cold cycle

1. First-cut cells, cell-by-cell reset: 10.52 ns at tt (CI run of commit 97126e4).
2. Current-set cells with the parallel reset: 8.59 ns at tt and 11.17 ns at ss_cold (CI run of commit fd5ce2a).
3. Four fast units, so the fast ramp lasts one LSB instead of two, with the lighter switch and restoring inverter: on the schematic 7.68, 10.23 and 6.31 ns at tt, ss_cold and ff_hot (`signoff sim signoff/kurri_vernier.toml cycle --corner C --samples 0` on commit 8ed5db2). At ss_cold the conversion from Start to the stage-31 `q` is 4.02 ns, against the 3.9 ns that fits the window half.

A conditioner deck at ss_cold (not committed) puts 439 ps between the Start pin and the conditioner's output, in six gates (input inverter, clock inverter, the slave transmission gate, `q`, the enable NAND and the output inverter). Upsizing that path saved only 120 ps. A set path of two gates, in which the Start edge pulls a latched node low through a stack qualified by an "armed and Start was low" latch, and that node drives the enabled output through a pmos whose source is fed by the static enable device, gave 108 ps there, about 335 ps less with the first cell's delay included. That conditioner was built later and passed the `cond` testbench, but it compressed the transfer curve in the whole circuit and was not kept (see the conditioner note).
