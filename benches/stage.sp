* kurri-vernier stage: LSB of a chain of vernier stages
.include build/tdc_stage.spice

* supply
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 0.5

* bias from mirror diodes fed at the macro's 40 uA branch current through 20 MOhm
ibn vdd vbn 40u
rbn vdd vbn 20Meg
xdn vbn vbn 0 0 sg13_lv_nmos w=1.7u l=0.6u ng=1 m=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
ibp vbp 0 40u
rbp vbp 0 20Meg
xdp vbp vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=8 m=1 as=1.82p ad=1.52p ps=13.64u pd=11.04u
cbn vbn 0 1p
cbp vbp vdd 1p

* launch edge, 50 ps from 50 Ohm into two inverters
vlaunch launch_src 0 pwl(0 0 1.0n 0 1.05n {vdd})
rlaunch launch_src launch 50
xl1 launchb launch vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl2 launchb launch 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl3 edge launchb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xl4 edge launchb 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* eight stages, main line enabled, replicas idle, clear and clr held low, rails at vdd
xst1 edge 0 0 edge 0 0 s1 s1a s1b f1 f1a f1b vdd 0 0 vbn vbp q1 d1 vdd 0 0 vdd vdd 0 tdc_stage
xst2 s1 s1a s1b f1 f1a f1b s2 s2a s2b f2 f2a f2b vdd 0 0 vbn vbp q2 d2 vdd 0 0 vdd vdd 0 tdc_stage
xst3 s2 s2a s2b f2 f2a f2b s3 s3a s3b f3 f3a f3b vdd 0 0 vbn vbp q3 d3 vdd 0 0 vdd vdd 0 tdc_stage
xst4 s3 s3a s3b f3 f3a f3b s4 s4a s4b f4 f4a f4b vdd 0 0 vbn vbp q4 d4 vdd 0 0 vdd vdd 0 tdc_stage
xst5 s4 s4a s4b f4 f4a f4b s5 s5a s5b f5 f5a f5b vdd 0 0 vbn vbp q5 d5 vdd 0 0 vdd vdd 0 tdc_stage
xst6 s5 s5a s5b f5 f5a f5b s6 s6a s6b f6 f6a f6b vdd 0 0 vbn vbp q6 d6 vdd 0 0 vdd vdd 0 tdc_stage
xst7 s6 s6a s6b f6 f6a f6b s7 s7a s7b f7 f7a f7b vdd 0 0 vbn vbp q7 d7 vdd 0 0 vdd vdd 0 tdc_stage
xst8 s7 s7a s7b f7 f7a f7b s8 s8a s8b f8 f8a f8b vdd 0 0 vbn vbp q8 d8 vdd 0 0 vdd vdd 0 tdc_stage
cend_s s8 0 5f
cend_f f8 0 5f

.control
set num_threads=1
save v(vdd) s2 s7 f2 f7
tran 2p 3n 0 0.9n
let half = v(vdd)[0] / 2

* Every measure is preset, because a failed meas keeps its old value.
let ts2 = -1
let ts7 = -1
let tf2 = -1
let tf7 = -1
meas tran ts2 when v(s2)=half rise=1
meas tran ts7 when v(s7)=half rise=1
meas tran tf2 when v(f2)=half rise=1
meas tran tf7 when v(f7)=half rise=1
if ts2 lt 0 or ts7 lt 0 or tf2 lt 0 or tf7 lt 0
  echo "stage: a main tap never rose"
  quit 1
end
let tau_s_ps = (ts7 - ts2) / 5 * 1e12
let tau_f_ps = (tf7 - tf2) / 5 * 1e12
let lsb_ps = tau_s_ps - tau_f_ps
echo "tau_s_ps = $&tau_s_ps"
echo "tau_f_ps = $&tau_f_ps"
echo "lsb_ps = $&lsb_ps"
.endc
.end
