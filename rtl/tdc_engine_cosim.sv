// Calibration engine for d_cosim

module tdc_engine_cosim (
  // in_bits from bit 0: clk, rst_n, trim_en, line_sel[0], line_sel[1], tbl_shift,
  //   tbl_din, hit, seen, seen_start, therm[0] .. therm[30], close
  // out_bits from bit 0: line_en[0..2], code_raw[0..4], code[0..4], valid, tbl_dout
  // d_cosim lists each vector from its top bit down, so the first input node is
  // in_bits[41] (close) and the first output node is out_bits[14] (tbl_dout).
  input  logic [41:0] in_bits,
  output logic [14:0] out_bits
);

  tdc_engine engine (
    .clk      (in_bits[0]),
    .rst_n    (in_bits[1]),
    .trim_en  (in_bits[2]),
    .line_sel (in_bits[4:3]),
    .tbl_shift(in_bits[5]),
    .tbl_din  (in_bits[6]),
    .tbl_dout (out_bits[14]),
    .therm    (in_bits[40:10]),
    .hit      (in_bits[7]),
    .seen     (in_bits[8]),
    .seen_start(in_bits[9]),
    .close    (in_bits[41]),
    .line_en  (out_bits[2:0]),
    .code_raw (out_bits[7:3]),
    .code     (out_bits[12:8]),
    .valid    (out_bits[13])
  );

endmodule
