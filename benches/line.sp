* kurri-vernier line: tap arrivals at zero interval
.include build/tdc_macro.spice

* supply and bias reference
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 0.5
iref vdd iref_pin 10u
rref vdd iref_pin 20Meg
cref iref_pin 0 1p

* window and line enables through their drivers' resistance
varm arm_src 0 pwl(0 0 0.2n 0 0.25n {vdd})
rarm arm_src arm 200
ven0 en0 0 {vdd}
ven1 en1 0 0
ven2 en2 0 0

* Start and Stop together, 50 ps edges from 50 Ohm
vstart start_src 0 pwl(0 0 1.0n 0 1.05n {vdd})
rstart start_src start 50
vstop stop_src 0 pwl(0 0 1.0n 0 1.05n {vdd})
rstop stop_src stop 50

xdut start stop arm en0 en1 en2 iref_pin
+ t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15
+ t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ hit seen vdd 0 tdc_macro

* next-stage loads on the outputs
chit hit 0 5f
cseen seen 0 5f

.control
set num_threads=1
save hit v(xdut.start0) v(xdut.stop0) start
+ v(xdut.xcore.xstage[0].start_tap) v(xdut.xcore.xstage[0].stop_tap)
+ v(xdut.xcore.xstage[1].start_tap) v(xdut.xcore.xstage[1].stop_tap)
tran 10p 6n

meas tran t_pin when v(start)=0.6 rise=1
meas tran t_line when v(xdut.start0)=0.6 rise=1
meas tran t_hit when v(hit)=0.6 rise=1
meas tran ts0 when v(xdut.xcore.xstage[0].start_tap)=0.6 rise=1
meas tran tf0 when v(xdut.xcore.xstage[0].stop_tap)=0.6 rise=1
meas tran ts1 when v(xdut.xcore.xstage[1].start_tap)=0.6 rise=1
meas tran tf1 when v(xdut.xcore.xstage[1].stop_tap)=0.6 rise=1
.endc
.end
