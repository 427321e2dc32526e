* kurri-vernier conditioner: arming after clk
.include build/tdc_macro.spice
.include $ROOT/build/stdcell/sg13g2_stdcell.spice
.param start_after=0.5n

* supply and bias reference
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 0.5
iref vdd iref_pin 10u
rref vdd iref_pin 20Meg
cref iref_pin 0 1p

* clk pin through the clk driver of kurri_vernier; the macro makes arm from it
vclk clk_src 0 pwl(0 0 0.5n 0 0.55n {vdd} 5.5n {vdd} 5.55n 0)
rclk clk_src clk_pin 50
xclk clk clk_pin vdd 0 sg13g2_buf_4

* main line enabled through the enable drivers
ven en_src 0 {vdd}
xen0 en0 en_src vdd 0 sg13g2_buf_8
xen1 en1 0 vdd 0 sg13g2_buf_8
xen2 en2 0 vdd 0 sg13g2_buf_8

* Start 1 ns wide, start_after later than clk at mid-swing
vstart start_src 0 pwl(0 0 {0.5n + start_after} 0 {0.55n + start_after} {vdd}
+ {1.5n + start_after} {vdd} {1.55n + start_after} 0)
rstart start_src start 50

* Start conditioner in the macro, with the Stop conditioner idle and the line as its load
xdut start 0 clk en0 en1 en2 iref_pin
+ t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15
+ t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ hit seen_stop seen close vdd 0 tdc_macro

* seen wire to the engine and its receiver
xw_seen seen 0 cparasitic C=10f
xrx_seen seen_b seen vdd 0 sg13g2_buf_1

.control
set num_threads=1

* settle the bias as the line testbench does
optran 0 0 0 1n 1u 0
save v(vdd) clk_pin start v(xdut.start0) seen

* Start times after clk in ns, the reference first
let times = vector(7)
let times[0] = 0.5
let times[1] = 0.1
let times[2] = 0.15
let times[3] = 0.2
let times[4] = 0.25
let times[5] = 0.3
let times[6] = 0.4
let index = 0
let reference = 0
let reference_ok = 0

while index lt 7
  let after = times[index]
  let hundredths = floor(after * 100 + 0.5)
  let after_s = after * 1e-9
  alterparam start_after = $&after_s
  reset

  * reset drops the pseudo-transient setting, so it is set again
  optran 0 0 0 1n 1u 0
  echo "Start $&after ns after clk"
  tran 2p 7n 0 2p
  let half = v(vdd)[0] / 2

  * seen after the sampling edge
  meas tran seen_level find v(seen) at=6.5n
  let seen_set = seen_level gt half
  echo "seen_0p$&hundredths = $&seen_set"

  * line head delay, timed only when it rose in this run
  meas tran out_peak max v(xdut.start0)
  if out_peak gt half
    meas tran t_start when v(start)=half rise=1
    meas tran t_out when v(xdut.start0)=half rise=1
    let delay_ps = (t_out - t_start) * 1e12
    echo "delay_ps_0p$&hundredths = $&delay_ps"
    if index eq 0
      let reference = delay_ps
      let reference_ok = 1
    end
    if reference_ok
      let extra_ps = delay_ps - reference
      echo "extra_ps_0p$&hundredths = $&extra_ps"
    end
  else
    echo "line head did not rise for Start $&after ns after clk"
  end
  let index = index + 1
end

* Start already high 0.4 ns before clk and still high when the window opens
alterparam start_after = -0.4n
reset
optran 0 0 0 1n 1u 0
echo "Start high across the window opening"
tran 2p 7n 0 2p
let half = v(vdd)[0] / 2
meas tran seen_level find v(seen) at=6.5n
meas tran out_peak max v(xdut.start0)
let seen_held = seen_level gt half
let out_held = out_peak gt half
echo "seen_held = $&seen_held"
echo "out_held = $&out_held"
.endc
.end
