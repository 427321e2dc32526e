Calibration engine d_cosim smoke test

* Stimulus
Vclk clk 0 PULSE(0 1 0 10p 10p 4.98n 10n)
Vrst rst_n 0 PWL(0 0 12n 0 12.01n 1)
Vone one 0 1
Vzero zero 0 0
Vhigh high 0 PWL(0 0 50n 0 50.01n 1)
Vclose close 0 PULSE(0 1 6.2n 10p 10p 3.78n 10n)

* Input bridges
Ain [clk rst_n one zero high close] [dclk drst done dzero dhigh dclose] to_digital
.model to_digital adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)

* Engine
* The node lists run from the top bit of each vector down to bit 0.
* Inputs: close, therm[30:23] from dhigh, therm[22:7] low, therm[6:0] high, then
* seen_start, seen, hit, tbl_din, tbl_shift, line_sel[1], line_sel[0], trim_en, rst_n
* and clk.
* Outputs: tbl_dout, valid, code[4:0], code_raw[4:0], line_en[2:0].
Aengine [dclose dhigh dhigh dhigh dhigh dhigh dhigh dhigh dhigh
+ dzero dzero dzero dzero dzero dzero dzero dzero dzero dzero dzero dzero dzero dzero dzero dzero
+ done done done done done done done done done done
+ dzero dzero dzero dzero dzero drst dclk]
+ [dtbl_dout dvalid dc4 dc3 dc2 dc1 dc0 dr4 dr3 dr2 dr1 dr0 dl2 dl1 dl0] engine
.model engine d_cosim(simulation="../cosim/tdc_engine_cosim.so" delay=10p)

* Output bridges
Aout [dtbl_dout dvalid dc4 dc3 dc2 dc1 dc0 dr4 dr3 dr2 dr1 dr0 dl2 dl1 dl0]
+ [tbl_dout valid c4 c3 c2 c1 c0 r4 r3 r2 r1 r0 l2 l1 l0] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1p
+ t_rise=10p t_fall=10p)

* Bus values
Bcode_raw code_raw 0 V=v(r0) + 2*v(r1) + 4*v(r2) + 8*v(r3) + 16*v(r4)
Bcode code 0 V=v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4)
Bline_en line_en 0 V=v(l0) + 2*v(l1) + 4*v(l2)

.control
set num_threads=1
option noinit
tran 10p 70n

* Seven ones, then therm[30:23] as well. The second sample checks the inputs
* above bit 31 of the input vector. close captures 1.2 ns after clk falls, and the
* code follows on the next falling edge.
foreach at 47n 67n
  echo "sample at $at"
  meas tran value find v(line_en) at=$at
  let rounded = floor(value + 0.5)
  echo "line_en = $&rounded"
  meas tran value find v(code_raw) at=$at
  let rounded = floor(value + 0.5)
  echo "code_raw = $&rounded"
  meas tran value find v(code) at=$at
  let rounded = floor(value + 0.5)
  echo "code = $&rounded"
  meas tran value find v(valid) at=$at
  let rounded = floor(value + 0.5)
  echo "valid = $&rounded"
end
.endc

.end
