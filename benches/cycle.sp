* kurri-vernier cycle: window need, reset need and the close delay
.include build/tdc_macro.spice
.include $ROOT/build/stdcell/sg13g2_stdcell.spice
.param full_scale=0

* supply and bias reference
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 0.5
iref vdd iref_pin 10u
rref vdd iref_pin 20Meg
cref iref_pin 0 1p

* standard-cell drivers for the clock and the main line enable
* A first window at zero interval leaves every latch in use. The timed second
* window is held open to 24.5 ns so that a late decision can still be timed, and
* a third window at 30.5 ns clears the held decisions.
vclk clk_src 0 pwl(0 0 0.5n 0 0.55n {vdd} 5.5n {vdd} 5.55n 0 10.5n 0 10.55n {vdd} 24.5n {vdd} 24.55n 0
+ 30.5n 0 30.55n {vdd})
rclk clk_src clk_pin 50
xclk clk clk_pin vdd 0 sg13g2_buf_4
ven en_src 0 {vdd}
xen0 en0 en_src vdd 0 sg13g2_buf_8
xen1 en1 0 vdd 0 sg13g2_buf_8
xen2 en2 0 vdd 0 sg13g2_buf_8

* Start 1.0 ns after clk in both windows, Stop with it and then one full scale later
vstart start_src 0 pwl(0 0 1.5n 0 1.55n {vdd} 2.5n {vdd} 2.55n 0 11.5n 0 11.55n {vdd} 12.5n {vdd} 12.55n 0)
rstart start_src start 50
vstop stop_src 0 pwl(0 0 1.5n 0 1.55n {vdd} 2.5n {vdd} 2.55n 0 {11.5n + full_scale} 0 {11.55n + full_scale} {vdd}
+ {12.5n + full_scale} {vdd} {12.55n + full_scale} 0)
rstop stop_src stop 50

xdut start stop clk en0 en1 en2 iref_pin
+ t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15
+ t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ hit seen seen_start close vdd 0 tdc_macro

* receivers as in kurri_vernier
xrx_hit hit_b hit vdd 0 sg13g2_buf_1
xrx_seen seen_b seen vdd 0 sg13g2_buf_1
xrx_seen_start seen_start_b seen_start vdd 0 sg13g2_buf_1
xrx_close close_b close vdd 0 sg13g2_buf_1
xrx_t30 t30_b t30 vdd 0 sg13g2_buf_1

.control
set num_threads=1
set stages = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 )
set taps = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 )

* find the operating point by a 1 us pseudo-transient
* Stepping fails on the extracted stage for most mismatch seeds. 1 us is three times
* the bias settling that startup measures, and gave the LSB of a 2 us run within
* 0.01% at tt in 36% less time.
optran 0 0 0 1n 1u 0
save v(vdd) clk_pin clk start stop hit t30 close v(xdut.arm) v(xdut.clr) v(xdut.clear)
+ v(xdut.xcore.xstage[30].start_tap) v(xdut.xcore.xstage[30].stop_tap)
+ v(xdut.start0) v(xdut.stop0)
foreach n $taps
  save v(xdut.xcore.s0[$n]) v(xdut.xcore.f0[$n])
end
* The StrongARM nodes carry the names of the extracted stage, so this testbench
* runs on the drawn stage and not with --schematic.
foreach k $stages
  save v(xdut.xcore.xstage[$k].xarb_sb) v(xdut.xcore.xstage[$k].xarb_rb)
  save v(xdut.xcore.xstage[$k].xarb_s) v(xdut.xcore.xstage[$k].xarb_r)
end

* find the full scale from the stage-31 transition level at zero interval
* The conversion runs half an LSB beyond it, so that stage 31 reads 1 with a normal
* margin and not at its aperture.
tran 10p 7n 0 1n
let half = v(vdd)[0] / 2
meas tran t_start31 when v(xdut.xcore.xstage[30].start_tap)=half rise=1
meas tran t_stop31 when v(xdut.xcore.xstage[30].stop_tap)=half rise=1
let scale = (t_start31 - t_stop31) * (1 + 1 / 62)
echo "full scale at zero interval: $&scale"
alterparam full_scale = $&scale
reset

* reset drops the pseudo-transient setting, and the ss_cold operating point then fails
optran 0 0 0 1n 1u 0

* convert at full scale, then reset
tran 10p 33n 0 1n
let supply = v(vdd)[0]
let half = supply / 2
let low = supply / 10
let high = supply * 0.9

* edges of the timed window
let t_clk = -1
let t_clk_fall = -1
let t_clk_next = -1
let t_start = -1
let t_q31 = -1
let t_close = -1
let t_arm = -1
let t_clr_end = -1
meas tran t_clk when v(clk_pin)=half rise=2
meas tran t_clk_fall when v(clk_pin)=half fall=2
meas tran t_clk_next when v(clk_pin)=half rise=3
meas tran t_start when v(start)=half rise=2
meas tran t_q31 when v(t30)=half rise=1 from=10.5n
meas tran t_close when v(close)=half rise=2
meas tran t_arm when v(xdut.arm)=half rise=2
meas tran t_clr_end when v(xdut.clr)=half fall=2
if t_clk lt 0 | t_clk_fall lt 0 | t_clk_next lt 0 | t_start lt 0 | t_q31 lt 0 | t_close lt 0 | t_arm lt 0 | t_clr_end lt 0
  echo "error: an edge of the timed window was not found"
  quit 1
end

* worst tap, StrongARM output and detector output over the enabled line
* Names with brackets are quoted, because let reads [k] as an index.
let tap_worst = v(xdut.start0)
let tap_worst = tap_worst + (v(xdut.stop0) - tap_worst) * (v(xdut.stop0) gt tap_worst)
foreach n $taps
  let node = v("xdut.xcore.s0[$n]")
  let tap_worst = tap_worst + (node - tap_worst) * (node gt tap_worst)
  let node = v("xdut.xcore.f0[$n]")
  let tap_worst = tap_worst + (node - tap_worst) * (node gt tap_worst)
end
let output_worst = v("xdut.xcore.xstage[0].xarb_sb")
let detector_worst = v("xdut.xcore.xstage[0].xarb_s")
foreach k $stages
  let node = v("xdut.xcore.xstage[$k].xarb_sb")
  let output_worst = output_worst + (node - output_worst) * (node lt output_worst)
  let node = v("xdut.xcore.xstage[$k].xarb_rb")
  let output_worst = output_worst + (node - output_worst) * (node lt output_worst)
  let node = v("xdut.xcore.xstage[$k].xarb_s")
  let detector_worst = detector_worst + (node - detector_worst) * (node gt detector_worst)
  let node = v("xdut.xcore.xstage[$k].xarb_r")
  let detector_worst = detector_worst + (node - detector_worst) * (node gt detector_worst)
end

* the reset ends when the last of the three settles after close
let t_taps = -1
let t_outputs = -1
let t_detectors = -1
meas tran t_taps when tap_worst=low fall=last from=$&t_close to=$&t_clk_next
meas tran t_outputs when output_worst=high rise=last from=$&t_close to=$&t_clk_next
meas tran t_detectors when detector_worst=low fall=last from=$&t_close to=$&t_clk_next
if t_taps lt 0 | t_outputs lt 0 | t_detectors lt 0
  echo "error: the reset did not finish before the next window"
  quit 1
end

* latest of the three
let reset_end = t_taps
if t_outputs gt reset_end
  let reset_end = t_outputs
end
if t_detectors gt reset_end
  let reset_end = t_detectors
end

* stage 31 holds q and hit from the decision until clr of the next window
let t_q31_fall = -1
meas tran t_q31_fall when v(t30)=half fall=1 from=$&t_q31
let t_hold = t_q31 + 1n
meas tran hit_min min v(hit) from=$&t_hold to=$&t_clk_next
meas tran q31_min min v(t30) from=$&t_hold to=$&t_clk_next
let held = (hit_min gt high) & (q31_min gt high) & (t_q31_fall gt t_clk_next)

* figures
let d_ns = (t_close - t_clk_fall) * 1e9
let conversion_ns = (t_q31 - t_start) * 1e9
let window_need_ns = 1.0 + conversion_ns + 0.1
let reset_need_ns = (reset_end - t_close) * 1e9
let window_margin_ns = 5 + d_ns - window_need_ns
let reset_margin_ns = 5 - d_ns - reset_need_ns
let arm_ns = (t_arm - t_clk) * 1e9
let clr_end_ns = (t_clr_end - t_clk) * 1e9
let taps_ns = (t_taps - t_close) * 1e9
let outputs_ns = (t_outputs - t_close) * 1e9
let detectors_ns = (t_detectors - t_close) * 1e9
echo "start_after_clk_ns = 1.0"
echo "conversion_ns = $&conversion_ns"
echo "d_ns = $&d_ns"
echo "window_need_ns = $&window_need_ns"
echo "reset_need_ns = $&reset_need_ns"
echo "reset_taps_ns = $&taps_ns"
echo "reset_outputs_ns = $&outputs_ns"
echo "reset_detectors_ns = $&detectors_ns"
echo "window_margin_ns = $&window_margin_ns"
echo "reset_margin_ns = $&reset_margin_ns"
echo "arm_ns = $&arm_ns"
echo "clr_end_ns = $&clr_end_ns"
echo "held = $&held"

* cycle_ns = max(2 (window need - D), 2 (reset need + D)), the shortest 50% period
let cycle_ns = 2 * (window_need_ns - d_ns)
if 2 * (reset_need_ns + d_ns) gt cycle_ns
  let cycle_ns = 2 * (reset_need_ns + d_ns)
end
echo "cycle_ns = $&cycle_ns"
.endc
.end
