# Engine power rises after the close capture

## Symptom

With the macro outputs registered on `close`, the `flow` bench (`signoff sim signoff/kurri_vernier.toml flow`, commit e71a42c) meets setup and hold and routes clean, but the run-mode power at typical rises.

| Figure | Commit da8e5b5 (capture on the falling edge) | Commit e71a42c (capture on `close`) |
|---|---|---|
| Setup slack, slow and fast corner | -4.753, -0.249 ns | 0.200, 0.308 ns |
| Hold slack, slow and fast corner | | 0.331, 0.101 ns |
| Run-mode power at typical | 5.51 mW | 8.86 mW (7.21 combinational, 0.95 clock, 0.71 sequential) |
| Cells | 4,623 | 4,448 |
| Flow wall time on two threads | 27 min | 12 min |

## Cause

The figure is the timer's estimate, not a measurement. Only the 57 ports carry activity from the run-mode simulation, and OpenSTA spreads it through the logic by probability. In the ones count, which is still a chain of 31 additions, that estimate grows at every XOR. A select net of two `sg13g2_mux4_1` reaches 6.2e9 transitions a second, 62 in a 10 ns cycle, and each of those two muxes is charged 0.21 mW. The capture registers change the statistics at the head of the chain (their outputs toggle once a cycle at most, with the duty of the port), which is the likely reason the estimate grew, although nothing in the circuit switches more often. This was not checked against a gate-level simulation.

## Fix

Not fixed here, because the engine's power is another issue's (R25). The ones count should become an adder tree, and the power should come from a gate-level simulation of the routed netlist with every net annotated, so that the timer's propagation no longer sets the figure.
