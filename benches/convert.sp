* kurri-vernier convert: whole circuit with its engine
.include build/tdc_macro.spice
.include spice/kurri_vernier.sp
.include $ROOT/build/stdcell/sg13g2_stdcell.spice

* engine and bridges for kurri_vernier
.model tdc_engine_cosim d_cosim(simulation="$ROOT/build/cosim/tdc_engine_cosim.so" delay=10p)
.model kv_to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model kv_to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=30p t_fall=30p)

* supply and bias reference
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 0.5
iref vdd iref_pin 10u
rref vdd iref_pin 20Meg
cref iref_pin 0 1p

* tester: PWL pin levels from the generated stimulus, 50 ps edges, 50 Ohm drivers
.include $ROOT/tests/cases/convert_sources.sp
rclk tester_clk clk 50
rstart tester_start start 50
rstop tester_stop stop 50
rrst tester_rst_n rst_n 50
rtrim tester_trim_en trim_en 50
rsel0 tester_line_sel0 line_sel0 50
rsel1 tester_line_sel1 line_sel1 50
rshift tester_tbl_shift tbl_shift 50
rdin tester_tbl_din tbl_din 50

xdut start stop clk iref_pin rst_n trim_en line_sel0 line_sel1 tbl_shift tbl_din
+ tbl_dout code_raw0 code_raw1 code_raw2 code_raw3 code_raw4
+ code0 code1 code2 code3 code4 valid vdd vdd 0 kurri_vernier

* tester loads on the outputs
cl_dout tbl_dout 0 50f
cl_r0 code_raw0 0 50f
cl_r1 code_raw1 0 50f
cl_r2 code_raw2 0 50f
cl_r3 code_raw3 0 50f
cl_r4 code_raw4 0 50f
cl_c0 code0 0 50f
cl_c1 code1 0 50f
cl_c2 code2 0 50f
cl_c3 code3 0 50f
cl_c4 code4 0 50f
cl_valid valid 0 50f

.control
set num_threads=1

* integration for a long run
* Trapezoidal steps at trtol 20 take less than half the time points of Gear at
* trtol 7, and every transition level stays within 6 ps of a run at trtol 2.
option method=trap trtol=20 xtrtol=20

save v(vdd) code_raw0 code_raw1 code_raw2 code_raw3 code_raw4
+ code0 code1 code2 code3 code4 valid tbl_dout

* macro outputs, for the hold window of the trim windows
save v(clk) v(xdut.close)
+ v(xdut.therm0) v(xdut.therm1) v(xdut.therm2) v(xdut.therm3) v(xdut.therm4) v(xdut.therm5) v(xdut.therm6) v(xdut.therm7) v(xdut.therm8) v(xdut.therm9) v(xdut.therm10) v(xdut.therm11) v(xdut.therm12) v(xdut.therm13) v(xdut.therm14) v(xdut.therm15) v(xdut.therm16) v(xdut.therm17) v(xdut.therm18) v(xdut.therm19) v(xdut.therm20) v(xdut.therm21) v(xdut.therm22) v(xdut.therm23) v(xdut.therm24) v(xdut.therm25) v(xdut.therm26) v(xdut.therm27) v(xdut.therm28) v(xdut.therm29) v(xdut.therm30)
tran 50p 430n 0 2n
echo "convert transient done"
wrdata convert_pins.txt v(vdd) code_raw0 code_raw1 code_raw2 code_raw3 code_raw4
+ code0 code1 code2 code3 code4 valid tbl_dout
wrdata convert_therm.txt v(vdd) v(clk) v(xdut.close)
+ v(xdut.therm0) v(xdut.therm1) v(xdut.therm2) v(xdut.therm3) v(xdut.therm4) v(xdut.therm5) v(xdut.therm6) v(xdut.therm7) v(xdut.therm8) v(xdut.therm9) v(xdut.therm10) v(xdut.therm11) v(xdut.therm12) v(xdut.therm13) v(xdut.therm14) v(xdut.therm15) v(xdut.therm16) v(xdut.therm17) v(xdut.therm18) v(xdut.therm19) v(xdut.therm20) v(xdut.therm21) v(xdut.therm22) v(xdut.therm23) v(xdut.therm24) v(xdut.therm25) v(xdut.therm26) v(xdut.therm27) v(xdut.therm28) v(xdut.therm29) v(xdut.therm30)
.endc
.end
