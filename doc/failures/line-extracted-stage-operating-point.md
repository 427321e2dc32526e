# line: no operating point with the extracted stage

## Symptom

With the first drawn `tdc_stage` and its layout key set in the models configuration, `signoff sim signoff/kurri_vernier.toml line --corner tt --samples 0 --out build/signoff/line_tt` stops before the transient. ngspice warns of a singular matrix at `xdut.xcore.xstage[30].xsel_stop_enb1` and then at the gate node of one arbiter input device, gmin and source stepping fail, and the run ends with "Transient op failed, timestep too small". The same bench on the schematic (`--schematic`, wire-load capacitors removed from the stage's blocks) converts with an LSB of 15.1 ps at tt.

## Cause

Not settled. The extracted netlists of the first and of the current drawing have the same nets as the schematic, every pmos body on vdd and every nmos body on vss, and no node that the schematic ties and the layout leaves open. In both, Magic gives one dummy starving device (all four terminals on vss) the whole substrate tap as its source area (as of 68 to 79 pF, ps of 0.41 to 0.48 mm). That device carries no bias, so it should not move the operating point.

## Fix

With the current drawing (column of delay rows, main's device sizes), the same command reaches its operating point. Dynamic and true gmin stepping still fail, and source stepping completes after singular-matrix warnings at `xdut.xcore.xstage[27].xf0_y` and at a pmos noise node of stage 30. The bench then prints an LSB of 12.2 ps, tau_f 73.3 ps and a window of 4.64 ns at tt. The convergence margin stays thin, so the `line` rows should be run at every corner before they leave the pending list.
