# Engine hold on the macro outputs after the trim-window hold

## Symptom

Once the engine's SDC held `therm`, `hit` and both `seen` for only 0.2 ns after `close`, the time that the trim windows of the `convert` testbench allow, `signoff sim signoff/kurri_vernier.toml flow` on commit b7f565e gave a hold slack of -0.057 ns at the slow corner, from `therm[18]` into `therm_q[18]`. The resizer reported 34 endpoints with hold violations after the clock tree and after global routing, and inserted no buffer on them.

## Cause

The `close` tree is two sg13g2_buf_16 deep, 0.34 ns at slow, and the input path is one sg13g2_buf_1, so 0.2 ns of hold is not enough on its own. The resizer's hold buffer was sg13g2_dlygate4sd3_1, and it left these paths as they were. Their setup slack at slow is 0.25 to 0.32 ns, because the macro outputs settle only 0.5 ns before `close`.

## Fix

The three delay gates are on the flow's don't-use list, so hold is repaired with plain buffers. `signoff sim signoff/kurri_vernier.toml flow` on commit d3270cc: hold slack 0.102 ns, setup slack 0.047 ns (on `therm[29]` at slow), no route violations, 61 hold buffers inserted after the clock tree and 4,548 cells (4,452 before), and a run-mode power estimate of 9.14 mW (8.76 before).
