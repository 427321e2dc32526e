* kurri-vernier staircase: 16 intervals across the range at 100 MS/s
.include build/tdc_macro.spice
.include spice/kurri_vernier.sp
.include $ROOT/build/stdcell/sg13g2_stdcell.spice
.param i1=0 i2=0 i3=0 i4=0 i5=0 i6=0 i7=0 i8=0 i9=0 i10=0 i11=0 i12=0 i13=0 i14=0 i15=0 i16=0

* engine and bridges for kurri_vernier
.model tdc_engine_cosim d_cosim(simulation="$ROOT/build/cosim/tdc_engine_cosim.so" delay=10p)
.model kv_to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model kv_to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=30p t_fall=30p)

* macro and digital supplies apart, so the macro's power can be read
vsupa vsupa 0 {vdd}
rsupa vsupa vdda 0.5
vsupd vsupd 0 {vdd}
rsupd vsupd vddd 0.5
iref vdda iref_pin 10u
rref vdda iref_pin 20Meg
cref iref_pin 0 1p

* tester: 100 MHz clock, reset released before the first falling edge, so
* that the engine enables the main line from the fourth window on
vclk clk_src 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 5n 0 5.05n {vdd})
rrst rst_src rst_n 50
rlow0 trim_en 0 1k
rlow1 line_sel0 0 1k
rlow2 line_sel1 0 1k
rlow3 tbl_shift 0 1k
rlow4 tbl_din 0 1k

* Start 0.3 ns after clk from the fourth window on, Stop one interval later
vstart start_src 0 pulse(0 {vdd} 32.3n 50p 50p 0.95n 10n)
rstart start_src start 50
vstop stop_src 0 pwl(0 0
+ {32.3n+i1} 0 {32.35n+i1} {vdd} {33.3n+i1} {vdd} {33.35n+i1} 0
+ {42.3n+i2} 0 {42.35n+i2} {vdd} {43.3n+i2} {vdd} {43.35n+i2} 0
+ {52.3n+i3} 0 {52.35n+i3} {vdd} {53.3n+i3} {vdd} {53.35n+i3} 0
+ {62.3n+i4} 0 {62.35n+i4} {vdd} {63.3n+i4} {vdd} {63.35n+i4} 0
+ {72.3n+i5} 0 {72.35n+i5} {vdd} {73.3n+i5} {vdd} {73.35n+i5} 0
+ {82.3n+i6} 0 {82.35n+i6} {vdd} {83.3n+i6} {vdd} {83.35n+i6} 0
+ {92.3n+i7} 0 {92.35n+i7} {vdd} {93.3n+i7} {vdd} {93.35n+i7} 0
+ {102.3n+i8} 0 {102.35n+i8} {vdd} {103.3n+i8} {vdd} {103.35n+i8} 0
+ {112.3n+i9} 0 {112.35n+i9} {vdd} {113.3n+i9} {vdd} {113.35n+i9} 0
+ {122.3n+i10} 0 {122.35n+i10} {vdd} {123.3n+i10} {vdd} {123.35n+i10} 0
+ {132.3n+i11} 0 {132.35n+i11} {vdd} {133.3n+i11} {vdd} {133.35n+i11} 0
+ {142.3n+i12} 0 {142.35n+i12} {vdd} {143.3n+i12} {vdd} {143.35n+i12} 0
+ {152.3n+i13} 0 {152.35n+i13} {vdd} {153.3n+i13} {vdd} {153.35n+i13} 0
+ {162.3n+i14} 0 {162.35n+i14} {vdd} {163.3n+i14} {vdd} {163.35n+i14} 0
+ {172.3n+i15} 0 {172.35n+i15} {vdd} {173.3n+i15} {vdd} {173.35n+i15} 0
+ {182.3n+i16} 0 {182.35n+i16} {vdd} {183.3n+i16} {vdd} {183.35n+i16} 0
+ )
rstop stop_src stop 50

xdut start stop clk iref_pin rst_n trim_en line_sel0 line_sel1 tbl_shift tbl_din
+ tbl_dout code_raw0 code_raw1 code_raw2 code_raw3 code_raw4
+ code0 code1 code2 code3 code4 valid vdda vddd 0 kurri_vernier

* tester loads on the outputs
cl_dout tbl_dout 0 50f
cl_r0 code_raw0 0 50f
cl_r1 code_raw1 0 50f
cl_r2 code_raw2 0 50f
cl_r3 code_raw3 0 50f
cl_r4 code_raw4 0 50f
cl_valid valid 0 50f

.control
set num_threads=1

* integration for long runs
* Trapezoidal steps at trtol 20 take less than half the time points of Gear at
* trtol 7, and every transition level stays within 6 ps of a run at trtol 2.
* A reset drops the option, so it is given again before the second run.
option method=trap trtol=20 xtrtol=20

save v(vdda) code_raw0 code_raw1 code_raw2 code_raw3 code_raw4 valid i(vsupa)
+ v(xdut.xmacro.xcore.xstage[0].start_tap) v(xdut.xmacro.xcore.xstage[0].stop_tap)
+ v(xdut.xmacro.xcore.xstage[30].start_tap) v(xdut.xmacro.xcore.xstage[30].stop_tap)
+ v(xdut.therm0) v(xdut.therm1) v(xdut.therm2) v(xdut.therm3) v(xdut.therm4) v(xdut.therm5) v(xdut.therm6) v(xdut.therm7) v(xdut.therm8) v(xdut.therm9) v(xdut.therm10) v(xdut.therm11) v(xdut.therm12) v(xdut.therm13) v(xdut.therm14) v(xdut.therm15)
+ v(xdut.therm16) v(xdut.therm17) v(xdut.therm18) v(xdut.therm19) v(xdut.therm20) v(xdut.therm21) v(xdut.therm22) v(xdut.therm23) v(xdut.therm24) v(xdut.therm25) v(xdut.therm26) v(xdut.therm27) v(xdut.therm28) v(xdut.therm29) v(xdut.therm30)

* find the range from one zero-interval conversion in the fourth window
* The run stops soon after the window closes, because the taps must rise inside it.
tran 50p 38n 0 2n
let half = v(vdda)[0] / 2
meas tran s1 when v(xdut.xmacro.xcore.xstage[0].start_tap)=half rise=1
meas tran f1 when v(xdut.xmacro.xcore.xstage[0].stop_tap)=half rise=1
meas tran s31 when v(xdut.xmacro.xcore.xstage[30].start_tap)=half rise=1
meas tran f31 when v(xdut.xmacro.xcore.xstage[30].stop_tap)=half rise=1
let lsb = ((s31 - f31) - (s1 - f1)) / 30

* read the zero-interval code from the held decisions before the window closes
let zero_code = 0
let k = 0
while k lt 31
  meas tran bit find v(xdut.therm$&k) at=37.9n
  if bit gt half
    let zero_code = zero_code + 1
  end
  let k = k + 1
end
echo "zero-interval code $&zero_code, LSB from the taps $&lsb"

* spread 16 intervals over the arbiters' own levels
* A zero interval lies inside code zero_code, so level k sits near
* (k - zero_code - 1/2) LSB, and the sweep runs from half an LSB below level 1
* to half an LSB above level 31.
let first = (0.5 - zero_code) * lsb
let last = (30.5 - zero_code) * lsb
echo "range $&first $&last"
let step = (last - first + lsb) / 15
let base = first - lsb / 2

* keep the spread as text, because the next analysis starts a new plot
set base_text = "$&base"
set step_text = "$&step"
let interval = base + 0 * step
alterparam i1 = $&interval
let interval = base + 1 * step
alterparam i2 = $&interval
let interval = base + 2 * step
alterparam i3 = $&interval
let interval = base + 3 * step
alterparam i4 = $&interval
let interval = base + 4 * step
alterparam i5 = $&interval
let interval = base + 5 * step
alterparam i6 = $&interval
let interval = base + 6 * step
alterparam i7 = $&interval
let interval = base + 7 * step
alterparam i8 = $&interval
let interval = base + 8 * step
alterparam i9 = $&interval
let interval = base + 9 * step
alterparam i10 = $&interval
let interval = base + 10 * step
alterparam i11 = $&interval
let interval = base + 11 * step
alterparam i12 = $&interval
let interval = base + 12 * step
alterparam i13 = $&interval
let interval = base + 13 * step
alterparam i14 = $&interval
let interval = base + 14 * step
alterparam i15 = $&interval
let interval = base + 15 * step
alterparam i16 = $&interval
reset
option method=trap trtol=20 xtrtol=20

* convert the 16 intervals, up to the last sample
* The engine decodes a window on the falling edge of clk after the one that closes it,
* so window k is read late in window k + 1.
tran 50p 200n 0 2n
let half = v(vdda)[0] / 2
meas tran supply_current avg i(vsupa) from=30n to=190n
let power_mw = -supply_current * v(vdda)[0] * 1e3
echo "power_mw = $&power_mw"
let interval = $base_text
foreach k 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  let at = $k * 10e-9 + 19.5e-9
  let code = 0
  let weight = 1
  foreach bit 0 1 2 3 4
    meas tran level find v(code_raw$bit) at=$&at
    if level gt half
      let code = code + weight
    end
    let weight = weight * 2
  end
  meas tran level find v(valid) at=$&at
  let flag = 0
  if level gt half
    let flag = 1
  end
  echo "conv $k $&interval $&code $&flag"
  let interval = interval + $step_text
end
.endc
.end
