* kurri-vernier top level
* The including deck supplies three models, because the engine library path is
* the run's own: tdc_engine_cosim (d_cosim), kv_to_digital (adc_bridge at vdd/2)
* and kv_to_analog (dac_bridge to vdd). The macro has its own supply (vdda), so
* its power can be read apart from the buffers (vddd).

.subckt kurri_vernier start stop clk iref rst_n trim_en line_sel0 line_sel1
+ tbl_shift tbl_din tbl_dout code_raw0 code_raw1 code_raw2 code_raw3 code_raw4
+ code0 code1 code2 code3 code4 valid vdda vddd vss

* clock to the macro and to the engine
xclk_macro clk_macro clk vddd vss sg13g2_buf_4
xclk_engine clk_b clk vddd vss sg13g2_buf_1

* hard macro
xmacro start stop clk_macro en0 en1 en2 iref
+ therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21
+ therm20 therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11
+ therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ hit seen seen_start close vdda vss tdc_macro

* receivers from the macro
xrx_therm0 therm_b0 therm0 vddd vss sg13g2_buf_1
xrx_therm1 therm_b1 therm1 vddd vss sg13g2_buf_1
xrx_therm2 therm_b2 therm2 vddd vss sg13g2_buf_1
xrx_therm3 therm_b3 therm3 vddd vss sg13g2_buf_1
xrx_therm4 therm_b4 therm4 vddd vss sg13g2_buf_1
xrx_therm5 therm_b5 therm5 vddd vss sg13g2_buf_1
xrx_therm6 therm_b6 therm6 vddd vss sg13g2_buf_1
xrx_therm7 therm_b7 therm7 vddd vss sg13g2_buf_1
xrx_therm8 therm_b8 therm8 vddd vss sg13g2_buf_1
xrx_therm9 therm_b9 therm9 vddd vss sg13g2_buf_1
xrx_therm10 therm_b10 therm10 vddd vss sg13g2_buf_1
xrx_therm11 therm_b11 therm11 vddd vss sg13g2_buf_1
xrx_therm12 therm_b12 therm12 vddd vss sg13g2_buf_1
xrx_therm13 therm_b13 therm13 vddd vss sg13g2_buf_1
xrx_therm14 therm_b14 therm14 vddd vss sg13g2_buf_1
xrx_therm15 therm_b15 therm15 vddd vss sg13g2_buf_1
xrx_therm16 therm_b16 therm16 vddd vss sg13g2_buf_1
xrx_therm17 therm_b17 therm17 vddd vss sg13g2_buf_1
xrx_therm18 therm_b18 therm18 vddd vss sg13g2_buf_1
xrx_therm19 therm_b19 therm19 vddd vss sg13g2_buf_1
xrx_therm20 therm_b20 therm20 vddd vss sg13g2_buf_1
xrx_therm21 therm_b21 therm21 vddd vss sg13g2_buf_1
xrx_therm22 therm_b22 therm22 vddd vss sg13g2_buf_1
xrx_therm23 therm_b23 therm23 vddd vss sg13g2_buf_1
xrx_therm24 therm_b24 therm24 vddd vss sg13g2_buf_1
xrx_therm25 therm_b25 therm25 vddd vss sg13g2_buf_1
xrx_therm26 therm_b26 therm26 vddd vss sg13g2_buf_1
xrx_therm27 therm_b27 therm27 vddd vss sg13g2_buf_1
xrx_therm28 therm_b28 therm28 vddd vss sg13g2_buf_1
xrx_therm29 therm_b29 therm29 vddd vss sg13g2_buf_1
xrx_therm30 therm_b30 therm30 vddd vss sg13g2_buf_1
xrx_hit hit_b hit vddd vss sg13g2_buf_1
xrx_seen seen_b seen vddd vss sg13g2_buf_1
xrx_seen_start seen_start_b seen_start vddd vss sg13g2_buf_1
xrx_close close_b close vddd vss sg13g2_buf_1

* receivers from the pins
xrx_rst rst_b rst_n vddd vss sg13g2_buf_1
xrx_trim trim_b trim_en vddd vss sg13g2_buf_1
xrx_sel0 sel0_b line_sel0 vddd vss sg13g2_buf_1
xrx_sel1 sel1_b line_sel1 vddd vss sg13g2_buf_1
xrx_shift shift_b tbl_shift vddd vss sg13g2_buf_1
xrx_din din_b tbl_din vddd vss sg13g2_buf_1

* engine inputs, bit 0 first: clk rst_n trim_en line_sel[1:0] tbl_shift tbl_din hit seen seen_start therm[30:0] close
ain [clk_b rst_b trim_b sel0_b sel1_b shift_b din_b hit_b seen_b seen_start_b
+ therm_b0 therm_b1 therm_b2 therm_b3 therm_b4 therm_b5 therm_b6 therm_b7 therm_b8 therm_b9 therm_b10 therm_b11 therm_b12 therm_b13 therm_b14 therm_b15 therm_b16 therm_b17 therm_b18 therm_b19 therm_b20 therm_b21 therm_b22 therm_b23 therm_b24 therm_b25 therm_b26 therm_b27 therm_b28 therm_b29 therm_b30
+ close_b ]
+ [d_clk d_rst d_trim d_sel0 d_sel1 d_shift d_din d_hit d_seen d_seen_start
+ d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_t15 d_t16 d_t17 d_t18 d_t19 d_t20 d_t21 d_t22 d_t23 d_t24 d_t25 d_t26 d_t27 d_t28 d_t29 d_t30
+ d_close ] kv_to_digital

* engine, node lists from the top bit down
aengine [
+ d_close
+ d_t30 d_t29 d_t28 d_t27 d_t26 d_t25 d_t24 d_t23 d_t22 d_t21 d_t20 d_t19 d_t18 d_t17 d_t16 d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 
+ d_seen_start d_seen d_hit d_din d_shift d_sel1 d_sel0 d_trim d_rst d_clk]
+ [d_dout d_valid d_c4 d_c3 d_c2 d_c1 d_c0 d_r4 d_r3 d_r2 d_r1 d_r0 d_en2 d_en1 d_en0]
+ tdc_engine_cosim

* engine outputs
aout [d_dout d_valid d_c4 d_c3 d_c2 d_c1 d_c0 d_r4 d_r3 d_r2 d_r1 d_r0 d_en2 d_en1 d_en0]
+ [e_dout e_valid e_c4 e_c3 e_c2 e_c1 e_c0 e_r4 e_r3 e_r2 e_r1 e_r0 e_en2 e_en1 e_en0]
+ kv_to_analog

* line enables, each drives 62 selects and two conditioners
xtx_en0 en0 e_en0 vddd vss sg13g2_buf_8
xtx_en1 en1 e_en1 vddd vss sg13g2_buf_8
xtx_en2 en2 e_en2 vddd vss sg13g2_buf_8

* output pins
xtx_r0 code_raw0 e_r0 vddd vss sg13g2_buf_2
xtx_r1 code_raw1 e_r1 vddd vss sg13g2_buf_2
xtx_r2 code_raw2 e_r2 vddd vss sg13g2_buf_2
xtx_r3 code_raw3 e_r3 vddd vss sg13g2_buf_2
xtx_r4 code_raw4 e_r4 vddd vss sg13g2_buf_2
xtx_c0 code0 e_c0 vddd vss sg13g2_buf_2
xtx_c1 code1 e_c1 vddd vss sg13g2_buf_2
xtx_c2 code2 e_c2 vddd vss sg13g2_buf_2
xtx_c3 code3 e_c3 vddd vss sg13g2_buf_2
xtx_c4 code4 e_c4 vddd vss sg13g2_buf_2
xtx_valid valid e_valid vddd vss sg13g2_buf_2
xtx_dout tbl_dout e_dout vddd vss sg13g2_buf_2

* wire between the macro and its receivers
xw_therm0 therm0 vss cparasitic C=10f
xw_therm1 therm1 vss cparasitic C=10f
xw_therm2 therm2 vss cparasitic C=10f
xw_therm3 therm3 vss cparasitic C=10f
xw_therm4 therm4 vss cparasitic C=10f
xw_therm5 therm5 vss cparasitic C=10f
xw_therm6 therm6 vss cparasitic C=10f
xw_therm7 therm7 vss cparasitic C=10f
xw_therm8 therm8 vss cparasitic C=10f
xw_therm9 therm9 vss cparasitic C=10f
xw_therm10 therm10 vss cparasitic C=10f
xw_therm11 therm11 vss cparasitic C=10f
xw_therm12 therm12 vss cparasitic C=10f
xw_therm13 therm13 vss cparasitic C=10f
xw_therm14 therm14 vss cparasitic C=10f
xw_therm15 therm15 vss cparasitic C=10f
xw_therm16 therm16 vss cparasitic C=10f
xw_therm17 therm17 vss cparasitic C=10f
xw_therm18 therm18 vss cparasitic C=10f
xw_therm19 therm19 vss cparasitic C=10f
xw_therm20 therm20 vss cparasitic C=10f
xw_therm21 therm21 vss cparasitic C=10f
xw_therm22 therm22 vss cparasitic C=10f
xw_therm23 therm23 vss cparasitic C=10f
xw_therm24 therm24 vss cparasitic C=10f
xw_therm25 therm25 vss cparasitic C=10f
xw_therm26 therm26 vss cparasitic C=10f
xw_therm27 therm27 vss cparasitic C=10f
xw_therm28 therm28 vss cparasitic C=10f
xw_therm29 therm29 vss cparasitic C=10f
xw_therm30 therm30 vss cparasitic C=10f
xw_hit hit vss cparasitic C=10f
xw_seen seen vss cparasitic C=10f
xw_seen_start seen_start vss cparasitic C=10f
xw_close close vss cparasitic C=10f
xw_clk_macro clk_macro vss cparasitic C=10f
.ends
