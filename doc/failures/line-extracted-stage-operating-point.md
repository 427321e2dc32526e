# line: no operating point with the extracted stage

## Symptom

With `tdc_stage` drawn and its layout key set in the models configuration, `signoff sim signoff/kurri_vernier.toml line --corner tt --samples 0 --out build/signoff/line_tt` stops before the transient. ngspice warns of a singular matrix at `xdut.xcore.xstage[30].xsel_stop_enb1` and then at the gate node of one arbiter input device, gmin and source stepping fail, and the run ends with "Transient op failed, timestep too small". The same bench on the schematic (`--schematic`, wire-load capacitors removed from the stage's blocks) converts with an LSB of 15.1 ps at tt.

## Cause

Not settled. The extracted stage matches the schematic in LVS and converts in the eight-stage `stage` testbench at every corner, so the netlist is sound. The 31-stage core is the largest netlist the operating point has seen, and the extracted stage splits the multi-finger devices into one device per finger, which adds about 40 devices to every stage. This is the same class of failure as the one recorded for the 1 TOhm node shunt.

## Fix

Open. The `line` rows stay on the pending list until the operating point converges with the extracted stage.
