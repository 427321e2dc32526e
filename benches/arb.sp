tdc_arb aperture and timing bench

.include $ROOT/build/tdc_arb.spice

* tap drivers
.subckt tap_driver in out vdd vss
xn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2 out mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends

* offset is in ps, positive when d leads ck
.param offset=0 prep=0 ramp=60p
.param tprep=0.5n tedge=3n tfall=5.5n

* supplies
vsupply vdd 0 {vdd}
varb vdd_arb 0 {vdd}

* Stop tap with one conditioning cycle ahead of the measured edge
vck ck_source 0 pwl(0 0 {tprep} 0 {tprep+ramp} {vdd} {tprep+1n} {vdd} {tprep+1n+ramp} 0
+ {tedge} 0 {tedge+ramp} {vdd} {tfall} {vdd} {tfall+ramp} 0)
rck ck_source ck_in 1k
xck ck_in ck vdd 0 tap_driver

* Start tap, high in the conditioning cycle when prep is 1
vd d_source 0 pwl(0 0 {tprep-0.3n} 0 {tprep-0.3n+ramp} {prep*vdd} {tprep+1.1n} {prep*vdd} {tprep+1.1n+ramp} 0
+ {tedge-offset*1p} 0 {tedge-offset*1p+ramp} {vdd} {tfall+0.2n} {vdd} {tfall+0.2n+ramp} 0)
rd d_source d_in 1k
xd d_in d vdd 0 tap_driver

* block with its wire and gate loads
xarb d ck q done vdd_arb 0 tdc_arb
cq q 0 23f
cdone done 0 23f

.option method=gear reltol=1e-4
.save v(vdd) v(d) v(ck) v(q) v(done) v(xarb.db) i(varb)

.control
set num_threads=1
set low = -80
set high = 40

* bisect the aperture over a fixed 14 steps
* Runs end at 8.1 ns, because an end at exactly 8 ns stopped on 'timestep too small' at the last point.
let step = 0
while step < 14
  let middle = ($low + $high) / 2
  set trial = "$&middle"
  alterparam offset = $trial
  reset
  tran 1p 8.1n 0 2p
  let half = v(vdd)[0] / 2
  meas tran qend find v(q) at=5.4n
  if qend gt half
    set high = "$trial"
  else
    set low = "$trial"
  end
  echo step $&step offset $trial q $&qend
  let step = step + 1
end

* time each side 2 ps from the aperture, starting q from the other state
set hold = 1
set worst_q = 0
set worst_done = 0
foreach side 1 -1
  let trial = ($low + $high) / 2 + 2 * $side
  set trial = "$&trial"
  let start = $side lt 0
  set start = "$&start"
  alterparam offset = $trial
  alterparam prep = $start
  reset
  tran 1p 8.1n 0 2p
  let half = v(vdd)[0] / 2
  meas tran t_ck when v(ck)=$&half rise=1 td=2.5n
  meas tran t_d when v(d)=$&half rise=1 td=2.5n
  meas tran t_q when v(q)=$&half cross=1 td=2.5n
  meas tran t_done when v(done)=$&half rise=1 td=2.5n
  meas tran q_late find v(q) at=5.4n
  meas tran q_reset find v(q) at=7.9n
  meas tran v_cross find v(d) when v(d)=v(xarb.db) cross=1 td=2.5n
  let want = ($side gt 0) * v(vdd)[0]
  if abs(q_late - want) gt half | abs(q_reset - want) gt half
    set hold = 0
  end
  let delay_q = (t_q - t_ck) * 1e12
  let delay_done = (t_done - t_ck) * 1e12
  if delay_q gt $worst_q
    set worst_q = "$&delay_q"
  end
  if delay_done gt $worst_done
    set worst_done = "$&delay_done"
  end
  let offset_pins = (t_ck - t_d) * 1e12
  echo side $side offset at pins $&offset_pins ps, ck to q $&delay_q ps, ck to done $&delay_done ps
  set offset_pins_$side = "$&offset_pins"
  set v_cross = "$&v_cross"
end

* far from the aperture, with d rising 500 ps after ck in the second run
set far_q = 0
set far_done = 0
foreach trial 40 -500
  let start = $trial lt 0
  set start = "$&start"
  alterparam offset = $trial
  alterparam prep = $start
  reset
  tran 1p 8.1n 0 2p
  let half = v(vdd)[0] / 2
  meas tran t_ck when v(ck)=$&half rise=1 td=2.5n
  meas tran t_q when v(q)=$&half cross=1 td=2.5n
  meas tran t_done when v(done)=$&half rise=1 td=2.5n
  meas tran t_reset when v(done)=$&half fall=1 td=5.5n
  meas tran q_high max v(q) from=4n to=7.9n
  meas tran q_low min v(q) from=4n to=7.9n
  meas tran charge integ i(varb) from=2.9n to=7.9n
  if ($trial gt 0) & (q_low lt half) | ($trial lt 0) & (q_high gt half)
    set hold = 0
  end
  let delay_q = (t_q - t_ck) * 1e12
  let delay_done = (t_done - t_ck) * 1e12
  if delay_q gt $far_q
    set far_q = "$&delay_q"
  end
  if delay_done gt $far_done
    set far_done = "$&delay_done"
  end
  echo offset $trial ps, ck to q $&delay_q ps, ck to done $&delay_done ps, q from $&q_low to $&q_high
  let energy_fj = -charge * v(vdd)[0] * 1e15
  set energy = "$&energy_fj"
end

let aperture = ($offset_pins_1 + $offset_pins_-1) / 2
echo offset_ps = $&aperture
echo ck_to_q_ps = $worst_q
echo ck_to_done_ps = $worst_done
echo ck_to_q_far_ps = $far_q
echo ck_to_done_far_ps = $far_done
echo hold_ok = $hold
echo cross_v = $v_cross
echo energy_fj = $energy
.endc

.end
