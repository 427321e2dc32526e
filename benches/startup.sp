tdc_bias start-up bench

* ramp the supply through the package
vsupply vdd_src 0 pwl(0 0 100n {vdd})
rsupply vdd_src vdd 2
vground vss 0 0

* feed the reference with its pad capacitance, ramped with the supply
iref 0 iref pwl(0 0 100n 10u)
rref iref 0 5meg
cpad iref 0 1p

* bias block
xbias iref vbn vbp vdd vss tdc_bias

* load each line with the starving gates of the 186 delay cells
* vbn: 93 slow cells of 9.6u and 93 fast cells of 14.4u at L = 0.6u; vbp: 186 reset devices of 4u/0.3u
xload_n vss vbn vss vss sg13_lv_nmos w=2232u l=0.6u ng=1 m=1 as=758.9p ad=758.9p ps=4464.7u pd=4464.7u
xload_p vdd vbp vdd vdd sg13_lv_pmos w=744u l=0.3u ng=1 m=1 as=253p ad=253p ps=1488.7u pd=1488.7u

* Diode currents are read from M15 and M16 by name, which holds on the schematic only.
.option method=gear reltol=1e-4
.save v(vbn) v(vbp) @n.xbias.xm15.nsg13_lv_nmos[ids] @n.xbias.xm16.nsg13_lv_pmos[ids]

.control
set num_threads=1
tran 0.5n 3u 0 1n
echo "transient to 3 us done"

* read the final values
* Every measure is preset to -1 and checked, because a failed meas keeps the old value.
* The checks use lt and gt, because < and > are redirections in the control language.
let vbn_end = -1
let vbp_end = -1
let ibranch_end = -1
let ibranch_vbp_end = -1
meas tran vbn_end find v(vbn) at=3u
meas tran vbp_end find v(vbp) at=3u
meas tran ibranch_end find @n.xbias.xm15.nsg13_lv_nmos[ids] at=3u
let vbp_diode = abs(@n.xbias.xm16.nsg13_lv_pmos[ids])
meas tran ibranch_vbp_end find vbp_diode at=3u
if vbn_end lt 0 or vbp_end lt 0 or ibranch_end lt 0 or ibranch_vbp_end lt 0
  echo "error: final value not measured"
  quit 1
end
echo "final values read at 3 us"

* find the last exit from the 1 % band after the ramp
let vbn_err = abs(v(vbn) - vbn_end) - 0.01 * vbn_end
let vbp_err = abs(v(vbp) - vbp_end) - 0.01 * vbp_end
let vbn_time = -1
let vbp_time = -1
meas tran vbn_time when vbn_err=0 cross=last from=100n
meas tran vbp_time when vbp_err=0 cross=last from=100n
if vbn_time lt 0 or vbp_time lt 0
  echo "error: settling time not measured"
  quit 1
end
echo "settling times found"

* take the later line, counted from the end of the ramp
let settle = vbn_time
if vbp_time gt vbn_time
  let settle = vbp_time
end

* print the figures
let settle_ns = settle * 1e9 - 100
let vbn_v = vbn_end
let vbp_v = vbp_end
let ibranch_ua = ibranch_end * 1e6
let ibranch_vbp_ua = ibranch_vbp_end * 1e6
echo "settle_ns = $&settle_ns"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "ibranch_ua = $&ibranch_ua"
echo "ibranch_vbp_ua = $&ibranch_vbp_ua"
.endc
.end
