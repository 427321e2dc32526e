* kurri-vernier cell: delay, LSB, iref sensitivity, saturation and stage sigma
.include build/tdc_stage.spice
.include build/tdc_bias.spice
.param iref=10u

* supply and bias reference
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 0.5
iref vdd iref_pin {iref}
rref vdd iref_pin 20Meg
cref iref_pin 0 1p
xbias iref_pin vbn vbp vdd 0 tdc_bias

* launch edge, 50 ps from 50 Ohm into two inverters
vlaunch launch_src 0 pwl(0 0 1.0n 0 1.05n {vdd})
rlaunch launch_src launch 50
xl1 launchb launch vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl2 launchb launch 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl3 edge launchb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xl4 edge launchb 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* second launch for the draws, after the chain has settled, so that their switching
* does not disturb the chain's bias
vdraw draw_src 0 pwl(0 0 2.4n 0 2.45n {vdd})
rdraw draw_src draw_edge 50

* six stages, main line enabled, replicas idle, clear and clr held low, rails at vdd
xst1 edge 0 0 edge 0 0 s1 s1a s1b f1 f1a f1b vdd 0 0 vbn vbp q1 d1 vdd 0 0 vdd vdd 0 tdc_stage
xst2 s1 s1a s1b f1 f1a f1b s2 s2a s2b f2 f2a f2b vdd 0 0 vbn vbp q2 d2 vdd 0 0 vdd vdd 0 tdc_stage
xst3 s2 s2a s2b f2 f2a f2b s3 s3a s3b f3 f3a f3b vdd 0 0 vbn vbp q3 d3 vdd 0 0 vdd vdd 0 tdc_stage
xst4 s3 s3a s3b f3 f3a f3b s4 s4a s4b f4 f4a f4b vdd 0 0 vbn vbp q4 d4 vdd 0 0 vdd vdd 0 tdc_stage
xst5 s4 s4a s4b f4 f4a f4b s5 s5a s5b f5 f5a f5b vdd 0 0 vbn vbp q5 d5 vdd 0 0 vdd vdd 0 tdc_stage
xst6 s5 s5a s5b f5 f5a f5b s6 s6a s6b f6 f6a f6b vdd 0 0 vbn vbp q6 d6 vdd 0 0 vdd vdd 0 tdc_stage
cend_s s6 0 5f
cend_f f6 0 5f

* mismatch draws (clear low, vr at vdd): 30 slow and 30 fast cells, each fed by a cell of its own kind through a
* local buffer and loaded by a next cell and the tap gate of a select
.subckt draw edge s f sin fin vbn vbp vdd vss
xb1 edgeb edge vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb2 edgeb edge vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb3 local edgeb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xb4 local edgeb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsd local sin vbn vbp vdd vss vss vdd tdc_dly_slow
xs sin s vbn vbp vdd vss vss vdd tdc_dly_slow
xsn s sn vbn vbp vdd vss vss vdd tdc_dly_slow
xsp ss s vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsm ss s vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfd local fin vbn vbp vdd vss vss vdd tdc_dly_fast
xf fin f vbn vbp vdd vss vss vdd tdc_dly_fast
xfn f fn vbn vbp vdd vss vss vdd tdc_dly_fast
xfp fs f vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfm fs f vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsdp sds sin vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsdm sds sin vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfdp fds fin vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfdm fds fin vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends
xd0 draw_edge ds0 df0 dsi0 dfi0 vbn vbp vdd 0 draw
xd1 draw_edge ds1 df1 dsi1 dfi1 vbn vbp vdd 0 draw
xd2 draw_edge ds2 df2 dsi2 dfi2 vbn vbp vdd 0 draw
xd3 draw_edge ds3 df3 dsi3 dfi3 vbn vbp vdd 0 draw
xd4 draw_edge ds4 df4 dsi4 dfi4 vbn vbp vdd 0 draw
xd5 draw_edge ds5 df5 dsi5 dfi5 vbn vbp vdd 0 draw
xd6 draw_edge ds6 df6 dsi6 dfi6 vbn vbp vdd 0 draw
xd7 draw_edge ds7 df7 dsi7 dfi7 vbn vbp vdd 0 draw
xd8 draw_edge ds8 df8 dsi8 dfi8 vbn vbp vdd 0 draw
xd9 draw_edge ds9 df9 dsi9 dfi9 vbn vbp vdd 0 draw
xd10 draw_edge ds10 df10 dsi10 dfi10 vbn vbp vdd 0 draw
xd11 draw_edge ds11 df11 dsi11 dfi11 vbn vbp vdd 0 draw
xd12 draw_edge ds12 df12 dsi12 dfi12 vbn vbp vdd 0 draw
xd13 draw_edge ds13 df13 dsi13 dfi13 vbn vbp vdd 0 draw
xd14 draw_edge ds14 df14 dsi14 dfi14 vbn vbp vdd 0 draw
xd15 draw_edge ds15 df15 dsi15 dfi15 vbn vbp vdd 0 draw
xd16 draw_edge ds16 df16 dsi16 dfi16 vbn vbp vdd 0 draw
xd17 draw_edge ds17 df17 dsi17 dfi17 vbn vbp vdd 0 draw
xd18 draw_edge ds18 df18 dsi18 dfi18 vbn vbp vdd 0 draw
xd19 draw_edge ds19 df19 dsi19 dfi19 vbn vbp vdd 0 draw
xd20 draw_edge ds20 df20 dsi20 dfi20 vbn vbp vdd 0 draw
xd21 draw_edge ds21 df21 dsi21 dfi21 vbn vbp vdd 0 draw
xd22 draw_edge ds22 df22 dsi22 dfi22 vbn vbp vdd 0 draw
xd23 draw_edge ds23 df23 dsi23 dfi23 vbn vbp vdd 0 draw
xd24 draw_edge ds24 df24 dsi24 dfi24 vbn vbp vdd 0 draw
xd25 draw_edge ds25 df25 dsi25 dfi25 vbn vbp vdd 0 draw
xd26 draw_edge ds26 df26 dsi26 dfi26 vbn vbp vdd 0 draw
xd27 draw_edge ds27 df27 dsi27 dfi27 vbn vbp vdd 0 draw
xd28 draw_edge ds28 df28 dsi28 dfi28 vbn vbp vdd 0 draw
xd29 draw_edge ds29 df29 dsi29 dfi29 vbn vbp vdd 0 draw

.control
set num_threads=1
save v(vdd) edge s2 s5 f2 f5 xst3.xs0.n1 xst3.xf0.n1
+ @n.xst3.xs0.xm4.nsg13_lv_nmos[vsat] @n.xst3.xf0.xm4.nsg13_lv_nmos[vsat]
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29
  save ds$k df$k dsi$k dfi$k
end

* run at 10, 9 and 11 uA; the draws and the saturation margin use the 10 uA run
* The margin is read as n1 crosses half the supply, near the restoring trip.
foreach run 0 1 2
  if $run = 1
    alterparam iref = 9u
    reset
  end
  if $run = 2
    alterparam iref = 11u
    reset
  end
  tran 2p 3.6n 0 0.9n
  let half = v(vdd)[0] / 2
  let ts2 = 0
  let ts5 = 0
  let tf2 = 0
  let tf5 = 0
  meas tran ts2 when v(s2)=half rise=1
  meas tran ts5 when v(s5)=half rise=1
  meas tran tf2 when v(f2)=half rise=1
  meas tran tf5 when v(f5)=half rise=1
  if ts2 = 0 or ts5 = 0 or tf2 = 0 or tf5 = 0
    echo "cell: a main tap never rose, no figures from this run"
    quit 1
  end
  let tau_s_run = (ts5 - ts2) / 3
  let tau_f_run = (tf5 - tf2) / 3
  let lsb_run = tau_s_run - tau_f_run
  set lsb_$run = "$&lsb_run"
  if $run = 0
    set tau_s = "$&tau_s_run"
    set tau_f = "$&tau_f_run"
    let t_trip_s = 0
    let t_trip_f = 0
    meas tran t_trip_s when v(xst3.xs0.n1)=half fall=1
    meas tran t_trip_f when v(xst3.xf0.n1)=half fall=1
    meas tran margin_s find @n.xst3.xs0.xm4.nsg13_lv_nmos[vsat] at=t_trip_s
    meas tran margin_f find @n.xst3.xf0.xm4.nsg13_lv_nmos[vsat] at=t_trip_f
    set margin_s = "$&margin_s"
    set margin_f = "$&margin_f"

    * per-draw difference of slow and fast cell delay
    let diff = vector(30)
    foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29
      let t_s = 0
      let t_f = 0
      let t_si = 0
      let t_fi = 0
      meas tran t_s when v(ds$k)=half rise=1
      meas tran t_f when v(df$k)=half rise=1
      meas tran t_si when v(dsi$k)=half rise=1
      meas tran t_fi when v(dfi$k)=half rise=1
      if t_s = 0 or t_f = 0 or t_si = 0 or t_fi = 0
        echo "cell: draw $k never rose"
        quit 1
      end
      let diff[$k] = (t_s - t_si) - (t_f - t_fi)
    end
    let spread_run = sqrt(mean((diff - mean(diff))^2))
    set spread = "$&spread_run"
  end
end

* figures
let tau_s_ps = $tau_s * 1e12
let tau_f_ps = $tau_f * 1e12
let lsb_ps = $lsb_0 * 1e12
let lsb_9ua_ps = $lsb_1 * 1e12
let lsb_11ua_ps = $lsb_2 * 1e12
let iref_sensitivity = ($lsb_2 - $lsb_1) / $lsb_0 / 0.2
let sat_margin_slow_mv = $margin_s * 1000
let sat_margin_fast_mv = $margin_f * 1000
echo "tau_s_ps = $&tau_s_ps"
echo "tau_f_ps = $&tau_f_ps"
echo "lsb_ps = $&lsb_ps"
echo "lsb_9ua_ps = $&lsb_9ua_ps"
echo "lsb_11ua_ps = $&lsb_11ua_ps"
echo "iref_sensitivity = $&iref_sensitivity"
echo "sat_margin_slow_mv = $&sat_margin_slow_mv"
echo "sat_margin_fast_mv = $&sat_margin_fast_mv"

* The draws differ only in a mismatch run (signoff sim --samples), so a
* nominal run reports no sigma rather than a zero.
let spread = $spread
if spread > 1e-16
  let stage_sigma_ps = spread * 1e12
  let stage_sigma_lsb = spread / $lsb_0
  echo "stage_sigma_ps = $&stage_sigma_ps"
  echo "stage_sigma_lsb = $&stage_sigma_lsb"
else
  echo "cell: the 30 draws are identical (no mismatch in this run), so no stage sigma"
end
.endc
.end
