* kurri-vernier cycle: full-scale conversion and reset
.include build/tdc_macro.spice
.include $ROOT/build/stdcell/sg13g2_stdcell.spice
.param full_scale=0

* supply and bias reference
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 0.5
iref vdd iref_pin 10u
rref vdd iref_pin 20Meg
cref iref_pin 0 1p

* standard-cell drivers for the window and the main line enable
* A first window at zero interval leaves stage 31 reading 0, so that the timed
* second window shows its decision as a rising q. The second window is held open
* to 24.5 ns so that a late decision can still be timed.
vclk clk_src 0 pwl(0 0 0.5n 0 0.55n {vdd} 5.5n {vdd} 5.55n 0 10.5n 0 10.55n {vdd} 24.5n {vdd} 24.55n 0)
rclk clk_src clk 50
xclk arm clk vdd 0 sg13g2_buf_4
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

xdut start stop arm en0 en1 en2 iref_pin
+ t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15
+ t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ hit seen seen_start vdd 0 tdc_macro

* receivers as in kurri_vernier
xrx_hit hit_b hit vdd 0 sg13g2_buf_1
xrx_seen seen_b seen vdd 0 sg13g2_buf_1
xrx_seen_start seen_start_b seen_start vdd 0 sg13g2_buf_1
xrx_t30 t30_b t30 vdd 0 sg13g2_buf_1

.control
set num_threads=1

* find the operating point by a 1 us pseudo-transient
* Stepping fails on the extracted stage for most mismatch seeds. 1 us is three times
* the bias settling that startup measures, and gave the LSB of a 2 us run within
* 0.01% at tt in 36% less time.
optran 0 0 0 1n 1u 0
save v(vdd) clk arm start stop hit t30 v(xdut.xcore.xstage[30].start_tap) v(xdut.xcore.xstage[30].stop_tap)
+ v(xdut.xcore.s0[31]) v(xdut.xcore.f0[31])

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

* convert at full scale, then reset
tran 10p 32n 0 1n
let half = v(vdd)[0] / 2
let low = v(vdd)[0] / 10
meas tran t_clk when v(clk)=half rise=2
meas tran t_start when v(start)=half rise=2
meas tran t_hit when v(hit)=half rise=1 from=10.5n
meas tran t_q31 when v(t30)=half rise=1 from=10.5n
meas tran t_arm_fall when v(arm)=half fall=2
meas tran t_slow_low when v(xdut.xcore.s0[31])=low fall=1 from=24.5n
meas tran t_fast_low when v(xdut.xcore.f0[31])=low fall=1 from=24.5n
* The stage-31 arbiter is timed by its done output (hit), which falls only once
* both StrongARM outputs are precharged again; its inner nodes are not probed, as
* their names differ between the schematic and the extracted stage.
meas tran t_hit_low when v(hit)=low fall=1 from=24.5n
let conversion_ns = (t_q31 - t_start) * 1e9
let hit_ns = (t_hit - t_start) * 1e9
echo "hit_ns = $&hit_ns"
let start_after_clk_ns = (t_start - t_clk) * 1e9
let reset_end = t_slow_low
if t_fast_low gt reset_end
  let reset_end = t_fast_low
end
if t_hit_low gt reset_end
  let reset_end = t_hit_low
end
let reset_ns = (reset_end - t_arm_fall) * 1e9

* Start may come 1.0 ns after clk and the engine needs 0.1 ns of setup, so the
* window half of the cycle holds 1.1 ns plus the conversion.
let window_half_ns = 1.1 + conversion_ns
let cycle_ns = 2 * window_half_ns
if reset_ns gt window_half_ns
  let cycle_ns = 2 * reset_ns
end
let cycle_sum_ns = conversion_ns + reset_ns
echo "conversion_ns = $&conversion_ns"
echo "reset_ns = $&reset_ns"
echo "cycle_sum_ns = $&cycle_sum_ns"
echo "cycle_ns = $&cycle_ns"
.endc
.end
