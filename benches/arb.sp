tdc_arb aperture, timing and mismatch bench

.include $ROOT/build/tdc_arb.spice

* tap drivers
.subckt tap_driver in out vdd vss scale=1
xn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m={scale} as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m={scale} as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2 out mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m={scale} as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m={scale} as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends

* arbiter behind its own wire, loaded by the next stage
.subckt arb_site d_tap ck_tap clr q done vdd vss
rd d_tap d 100
xcd d vss cparasitic C=1f
rck ck_tap ck 100
xcck ck vss cparasitic C=1f
xarb d ck clr q done vdd vss tdc_arb
cq q vss 23f
cdone done vss 23f
.ends

* offset is in ps, positive when d leads ck
.param offset=0 prep=0 single=1 ramp=60p
.param tprep=0.4n tedge=2n tfall=3.6n
* clr pulses: clrmid between the conditioning and the measured decision, and one at the end
.param clrmid=1 tclr=1.3n tclr_end=4.4n clrwidth=0.25n

* All 21 arbiters hang on one pair of tap drivers. The sweep gives one decision per
* cycle with d leading ck by gstep more each cycle, and gstart keeps it out of the
* single-decision runs.
.param gcount=33 gstep=0.5 gcenter=0 gperiod=2n ghigh=1.2n gstart=1u
.param gspan={gstep*(gcount-1)/2}

* supplies
vsupply vdd 0 {vdd}
varb vdd_arb 0 {vdd}

* Stop tap: one conditioning cycle ahead of the measured edge, or the sweep clock
vck ck_sum 0 pwl(0 0 {tprep} 0 {tprep+ramp} {single*vdd} {tprep+0.7n} {single*vdd} {tprep+0.7n+ramp} 0
+ {tedge} 0 {tedge+ramp} {single*vdd} {tfall} {single*vdd} {tfall+ramp} 0)
vckg ck_source ck_sum pulse(0 {vdd} {gstart} {ramp} {ramp} {ghigh} {gperiod})
rck ck_source ck_in {1k/21}
xck ck_in ck_tap vdd 0 tap_driver scale=21

* clr: low at the operating point, as in the macro, then a pulse after each reset
vclr clr_sum 0 pwl(0 0 {tclr} 0 {tclr+ramp} {single*clrmid*vdd} {tclr+clrwidth} {single*clrmid*vdd}
+ {tclr+clrwidth+ramp} 0 {tclr_end} 0 {tclr_end+ramp} {single*vdd} {tclr_end+clrwidth} {single*vdd}
+ {tclr_end+clrwidth+ramp} 0)
vclrg clr clr_sum pulse(0 {vdd} {gstart+ghigh+0.3n} {ramp} {ramp} {clrwidth} {gperiod})

* Start tap: high in the conditioning cycle when prep is 1, or the sweep data
vd d_sum 0 pwl(0 0 {tprep-0.3n} 0 {tprep-0.3n+ramp} {single*prep*vdd} {tprep+0.8n} {single*prep*vdd} {tprep+0.8n+ramp} 0
+ {tedge-offset*1p} 0 {tedge-offset*1p+ramp} {single*vdd} {tfall+0.2n} {single*vdd} {tfall+0.2n+ramp} 0)
vdg d_source d_sum pulse(0 {vdd} {gstart-(gcenter-gspan)*1p} {ramp} {ramp} {ghigh+0.2n} {gperiod-gstep*1p})
rd d_source d_in {1k/21}
xd d_in d_tap vdd 0 tap_driver scale=21

* reference arbiter, bisected and timed, on its own supply for the energy
xref d_tap ck_tap clr q done vdd_arb 0 arb_site

* rest of the group, each arbiter on its own wire
x1 d_tap ck_tap clr q1 done1 vdd 0 arb_site
x2 d_tap ck_tap clr q2 done2 vdd 0 arb_site
x3 d_tap ck_tap clr q3 done3 vdd 0 arb_site
x4 d_tap ck_tap clr q4 done4 vdd 0 arb_site
x5 d_tap ck_tap clr q5 done5 vdd 0 arb_site
x6 d_tap ck_tap clr q6 done6 vdd 0 arb_site
x7 d_tap ck_tap clr q7 done7 vdd 0 arb_site
x8 d_tap ck_tap clr q8 done8 vdd 0 arb_site
x9 d_tap ck_tap clr q9 done9 vdd 0 arb_site
x10 d_tap ck_tap clr q10 done10 vdd 0 arb_site
x11 d_tap ck_tap clr q11 done11 vdd 0 arb_site
x12 d_tap ck_tap clr q12 done12 vdd 0 arb_site
x13 d_tap ck_tap clr q13 done13 vdd 0 arb_site
x14 d_tap ck_tap clr q14 done14 vdd 0 arb_site
x15 d_tap ck_tap clr q15 done15 vdd 0 arb_site
x16 d_tap ck_tap clr q16 done16 vdd 0 arb_site
x17 d_tap ck_tap clr q17 done17 vdd 0 arb_site
x18 d_tap ck_tap clr q18 done18 vdd 0 arb_site
x19 d_tap ck_tap clr q19 done19 vdd 0 arb_site
x20 d_tap ck_tap clr q20 done20 vdd 0 arb_site

* Tight truncation control in place of a small maximum step: it holds the aperture
* within 0.05 ps of a 0.5 ps step run at a fifth of the time.
.option method=gear reltol=1e-4 trtol=1

.save v(vdd) v(xref.d) v(xref.ck) v(clr) v(q) v(done) v(xref.xarb.sb) v(xref.xarb.rb) i(varb)
.save v(xref.xarb.s) v(xref.xarb.r)
.save v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12)
.save v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20)
.save v(done1) v(done2) v(done3) v(done4) v(done5) v(done6) v(done7) v(done8) v(done9) v(done10)
.save v(done11) v(done12) v(done13) v(done14) v(done15) v(done16) v(done17) v(done18) v(done19) v(done20)
.save v(xref.xarb.xs) v(xref.xarb.xr) v(xref.xarb.tail) v(x1.xarb.s) v(x20.xarb.s)
.save v(x1.xarb.sb) v(x1.xarb.rb) v(x1.xarb.xs) v(x1.xarb.xr) v(x1.xarb.tail)
.save v(x20.xarb.sb) v(x20.xarb.rb) v(x20.xarb.xs) v(x20.xarb.xr) v(x20.xarb.tail)

.control
set num_threads=1
set group = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 )

* Find the starting state by a pseudo-transient with a 20 ns supply ramp, as at
* power-up. Newton's own start can leave a latch set, which the first clr of the
* macro clears.
optran 0 0 0 10p 40n 20n
op
let supply = v(vdd)
set supply = "$&supply"
let settled = 0
if v(q) lt 0.1 * $supply & v(done) lt 0.1 * $supply
  let settled = settled + 1
end
foreach i $group
  if v(q$i) lt 0.1 * $supply & v(done$i) lt 0.1 * $supply
    let settled = settled + 1
  end
end
let inner = $supply
foreach node xref.xarb.sb xref.xarb.rb xref.xarb.xs xref.xarb.xr xref.xarb.tail x1.xarb.sb x1.xarb.rb x1.xarb.xs x1.xarb.xr x1.xarb.tail x20.xarb.sb x20.xarb.rb x20.xarb.xs x20.xarb.xr x20.xarb.tail
  if v($node) lt inner
    let inner = v($node)
  end
end
echo op_settled = $&settled
echo op_instances = 21
echo op_inner_min_v = $&inner

* The leakage-held detector outputs of two arbiters differ only under mismatch, and
* without it the sweep would only repeat one arbiter 21 times.
let mismatch = abs(v(x1.xarb.s) - v(x20.xarb.s)) gt 0.01 * abs(v(x1.xarb.s))
set mismatch = "$&mismatch"

* Bisect the reference aperture with the bit of the conditioning decision still
* stored, so that the difference of the two is the hysteresis of the latch.
alterparam clrmid = 0
foreach start 0 1
  alterparam prep = $start
  if $start eq 0
    set low = -100
    set high = 20
    set steps = 12
  else
    let low = $ap0 - 2
    let high = $ap0 + 2
    set low = "$&low"
    set high = "$&high"
    set steps = 6
  end
  set count = 0
  while $count lt $steps
    let middle = ($low + $high) / 2
    set trial = "$&middle"
    alterparam offset = $trial
    reset
    tran 20p 5n
    let qend = -10
    meas tran qend find v(q) at=3.5n
    if qend lt -5
      echo bisection measure failed
      quit 1
    end
    if qend gt $supply / 2
      set high = "$trial"
    else
      set low = "$trial"
    end
    let count = $count + 1
    set count = "$&count"
  end
  let aperture = ($low + $high) / 2
  set ap$start = "$&aperture"
  echo previous decision $start, aperture at the sources $&aperture ps
end
let hysteresis = $ap1 - $ap0
echo hysteresis_ps = $&hysteresis

* Time each decision from the opposite previous decision, near and far, with
* clr between them as in the macro. The latch must hold each decision through
* the reset of ck and d until the last clr, and clear with it.
alterparam clrmid = 1
set hold = 1
foreach distance 2 50
  set worst_done = 0
  set level = 0
  foreach side 1 -1
    let trial = $ap0 + $distance * $side
    set trial = "$&trial"
    let start = $side lt 0
    set start = "$&start"
    alterparam offset = $trial
    alterparam prep = $start
    reset
    tran 20p 5.6n
    let half = $supply / 2
    let low_level = 0.1 * $supply
    let high_level = 0.9 * $supply
    let t_ck = -1
    let t_d = -1
    let t_done = -1
    let t_clr = -1
    meas tran t_ck when v(xref.ck)=$&half rise=1 td=1.6n
    meas tran t_d when v(xref.d)=$&half rise=1 td=1.4n
    meas tran t_done when v(done)=$&half rise=1 td=1.6n
    meas tran t_clr when v(clr)=$&half rise=1 td=4n
    if t_ck lt 0 | t_d lt 0 | t_done lt 0 | t_clr lt 0
      echo timing measure failed
      quit 1
    end

    * inputs reset, decision still held
    meas tran sb_held find v(xref.xarb.sb) at=4.3n
    meas tran rb_held find v(xref.xarb.rb) at=4.3n
    meas tran s_held find v(xref.xarb.s) at=4.3n
    meas tran r_held find v(xref.xarb.r) at=4.3n
    meas tran done_held find v(done) at=4.3n
    meas tran q_held find v(q) at=4.3n
    * q takes about 0.35 ns to fall after clr at tt and longer at ss_cold, so the cleared
    * levels are read 1.1 ns after clr, and a reset decision is checked from 1 ns after it
    meas tran q_cleared find v(q) at=5.5n
    meas tran done_cleared find v(done) at=5.5n
    if sb_held lt high_level | rb_held lt high_level | s_held gt low_level | r_held gt low_level
      echo StrongARM not reset before the hold check
      set hold = 0
    end
    if done_held lt high_level
      echo done not held through the reset
      set hold = 0
    end
    if q_cleared gt low_level | done_cleared gt low_level
      echo q or done not cleared by clr
      set hold = 0
    end

    if $side gt 0
      let t_q = -1
      let t_q_fall = -1
      meas tran t_q when v(q)=$&half rise=1 td=1.6n
      meas tran t_q_fall when v(q)=$&half fall=1 td=4n
      meas tran winner find v(xref.xarb.sb) when v(done)=$&half rise=1 td=1.6n
      if t_q lt 0 | t_q_fall lt 0
        echo q measure failed
        quit 1
      end
      let delay_q = (t_q - t_ck) * 1e12
      let lag = (t_done - t_q) * 1e12
      let clear_q = (t_q_fall - t_clr) * 1e12
      set delay_q = "$&delay_q"
      set lag = "$&lag"
      set clear_q = "$&clear_q"
      set q_hold_v = "$&q_held"
      if q_held lt high_level
        echo q not held through the reset
        set hold = 0
      end
      let charge = 0
      meas tran charge integ i(varb) from=1.9n to=4.9n
      let energy_fj = -charge * $supply * 1e15
      set energy = "$&energy_fj"
    else
      * the stored 1 of the conditioning decision, held until the first clr
      meas tran q_stored find v(q) at=1.25n
      meas tran q_peak max v(q) from=2.3n to=4.4n
      meas tran winner find v(xref.xarb.rb) when v(done)=$&half rise=1 td=1.6n
      if q_stored lt high_level
        echo stored 1 lost before clr
        set hold = 0
      end
      if q_peak gt low_level
        echo q rose on a reset decision
        set hold = 0
      end
    end
    let delay_done = (t_done - t_ck) * 1e12
    if delay_done gt $worst_done
      set worst_done = "$&delay_done"
    end
    if winner gt $level
      set level = "$&winner"
    end
    let offset_pins = (t_ck - t_d) * 1e12
    set pins$side = "$&offset_pins"
    echo offset $trial ps, ck to done $&delay_done ps, output at done $&winner V
  end
  if $distance lt 10
    let aperture = ($pins1 + $pins-1) / 2
    echo offset_ps = $&aperture
    echo ck_q_ps = $delay_q
    echo ck_done_ps = $worst_done
    echo done_after_q_ps = $lag
    echo output_at_done_v = $level
    echo q_held_v = $q_hold_v
  else
    echo ck_q_far_ps = $delay_q
    echo ck_done_far_ps = $worst_done
    echo done_after_q_far_ps = $lag
    echo clr_q_ps = $clear_q
    echo energy_fj = $energy
  end
end
echo hold_ok = $hold

* sweep the group once across the reference aperture
if $mismatch eq 0
  echo no mismatch in this run, so the group sweep is left out
else
  alterparam gcenter = $ap0
  alterparam gstart = 1n
  alterparam single = 0
  reset
  let group_end = 1n + 33 * 2n + 0.2n
  tran 20p $&group_end
  linearize
  let first = $ap0 - 0.5 * 16
  let apertures = vector(21)
  let found = 0
  let index = 0
  foreach i 0 $group
    if $i eq 0
      let trace = v(q)
    else
      let trace = v(q$i)
    end
    let ones = 0
    let changes = 0
    let previous = 0
    let cycle = 0
    while cycle lt 33
      let sample = floor((1n + cycle * 2n + 1.2n) / 20p + 0.5)
      let decision = trace[$&sample] gt $supply / 2
      if cycle eq 0
        let first_decision = decision
      end
      if decision ne previous
        let changes = changes + 1
      end
      let ones = ones + decision
      let previous = decision
      let cycle = cycle + 1
    end
    if first_decision eq 0 & previous eq 1
      let apertures[$&index] = first + (33 - ones - 0.5) * 0.5
      let found = found + 1
    else
      echo arbiter $i has no step inside the sweep
    end
    if changes gt 1
      echo arbiter $i changes its decision $&changes times in the sweep
    end
    let index = index + 1
  end
  echo aperture_count = $&found
  if found eq 21
    let center = mean(apertures)
    let spread = sqrt(mean((apertures - center) ^ 2) * 21 / 20)
    echo aperture_sigma_ps = $&spread
  end
end
.endc

.end
