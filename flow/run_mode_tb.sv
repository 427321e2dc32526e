// Engine activity in run mode

`timescale 1ns / 1ps

module run_mode_tb;

  logic        clk = 1'b1;
  logic        rst_n = 1'b0;
  logic        tbl_shift = 1'b0;
  logic        tbl_din = 1'b0;
  logic [30:0] therm = '0;
  logic        hit = 1'b0;
  logic        seen = 1'b0;
  logic        close = 1'b0;
  logic [2:0]  line_en;
  logic [4:0]  code_raw, code;
  logic        valid, tbl_dout;

  localparam int Windows = 2000;

  string       vcd_path;
  int unsigned seed = 32'd7;
  int          count;
  int          valid_count = 0;

  // Hold trim_en low and line_sel at 0, and fire both conditioners together
  tdc_engine dut (
    .clk, .rst_n, .trim_en(1'b0), .line_sel(2'd0), .tbl_shift, .tbl_din, .tbl_dout,
    .therm, .hit, .seen, .seen_start(seen), .close, .line_en, .code_raw, .code, .valid
  );

  always #5 clk = ~clk;

  // Close from the macro, 1.2 ns after clk falls until clk rises
  always @(negedge clk) begin
    #1.2;
    close = 1'b1;
  end

  always @(posedge clk)
    close = 1'b0;

  function automatic logic [30:0] ones(input int number);
    return (number <= 0) ? 31'd0 : ({31{1'b1}} >> (31 - number));
  endfunction

  initial begin
    if (!$value$plusargs("vcd=%s", vcd_path)) begin
      $display("run_mode_tb: no +vcd=PATH given");
      $fatal(1);
    end

    // Release reset and load a non-zero table
    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    for (int i = 95; i >= 0; i--) begin
      @(posedge clk);
      tbl_shift = 1'b1;
      tbl_din   = i[0] ^ i[2];
    end
    @(posedge clk);
    tbl_shift = 1'b0;
    tbl_din   = 1'b0;
    repeat (4) @(posedge clk);

    // Record the run-mode windows only
    // Each window converts a random code on the main line. The arbiters and
    // conditioners hold their outputs until clr, 0.3 ns after the next rising edge,
    // and the engine shows each window's code after the falling edge that follows.
    $display("run_mode_tb: %0d run-mode windows into %s", Windows, vcd_path);
    $dumpfile(vcd_path);
    $dumpvars(1, dut);
    repeat (Windows) begin
      @(posedge clk);
      count = $urandom(seed) % 32;
      seed  = seed + 1;
      #0.3;
      therm      = '0;
      hit        = 1'b0;
      seen       = 1'b0;
      #2.7;
      therm      = ones(count);
      hit        = count < 31;
      seen       = 1'b1;
      @(negedge clk);
      #1;
      if (valid && line_en == 3'b001)
        valid_count++;
    end
    @(posedge clk);
    $dumpflush;

    $display("run_mode_tb: %0d of %0d windows valid on the main line", valid_count, Windows);
    if (valid_count < Windows - 1)
      $fatal(1);
    $finish;
  end

endmodule
