* kurri-vernier line: tap arrivals at zero interval
.include build/tdc_macro.spice

* supply and bias reference
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 0.5
iref vdd iref_pin 10u
rref vdd iref_pin 20Meg
cref iref_pin 0 1p

* clock and line enables through their drivers' resistance
vclk clk_src 0 pwl(0 0 0.2n 0 0.25n {vdd})
rclk clk_src clk 200
ven0 en0 0 {vdd}
ven1 en1 0 0
ven2 en2 0 0

* Start and Stop together, 50 ps edges from 50 Ohm
vstart start_src 0 pwl(0 0 1.0n 0 1.05n {vdd})
rstart start_src start 50
vstop stop_src 0 pwl(0 0 1.0n 0 1.05n {vdd})
rstop stop_src stop 50

xdut start stop clk en0 en1 en2 iref_pin
+ t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15
+ t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ hit seen seen_start close vdd 0 tdc_macro

* next-stage loads on the outputs
chit hit 0 5f
cseen seen 0 5f

.control
set num_threads=1

* find the operating point by a 1 us pseudo-transient
* Stepping fails on the extracted stage for most mismatch seeds. 1 us is three times
* the bias settling that startup measures, and gave the LSB of a 2 us run within
* 0.01% at tt in 36% less time.
optran 0 0 0 1n 1u 0

* save the supply, the pins and every selected tap
save v(vdd) start hit
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  save v(xdut.xcore.xstage[$k].start_tap) v(xdut.xcore.xstage[$k].stop_tap)
end
tran 10p 10n 0 1n
let half = v(vdd)[0] / 2

* report pin, hit and tap arrivals for the line figures
* A failed meas keeps its old value, so each one is preset to -1 and the post
* script refuses any arrival that is not positive.
let t_pin = -1
let t_hit = -1
meas tran t_pin when v(start)=half rise=1
meas tran t_hit when v(hit)=half rise=1
echo "time pin $&t_pin"
echo "time hit $&t_hit"
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  let t_start = -1
  let t_stop = -1
  meas tran t_start when v(xdut.xcore.xstage[$k].start_tap)=half rise=1
  meas tran t_stop when v(xdut.xcore.xstage[$k].stop_tap)=half rise=1
  echo "tap $k $&t_start $&t_stop"
end
.endc
.end
