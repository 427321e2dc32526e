// Calibration engine testbench

`timescale 1ns / 1ps

module tb_tdc_engine;

  logic        clk = 1'b1;
  logic        rst_n = 1'b0;
  logic        trim_en = 1'b0;
  logic [1:0]  line_sel = 2'd0;
  logic        tbl_shift = 1'b0;
  logic        tbl_din = 1'b0;
  logic        tbl_dout;
  logic [30:0] therm = '0;
  logic        hit = 1'b0;
  logic        seen = 1'b0;
  logic        seen_start = 1'b0;
  logic        close = 1'b0;
  logic [2:0]  line_en;
  logic [4:0]  code_raw;
  logic [4:0]  code;
  logic        valid;

  int passed = 0;
  int failed = 0;

  logic [95:0] table_image;
  logic [95:0] table_read;
  logic [95:0] pattern;

  logic [2:0]  window_line;
  logic [2:0]  decoded_line;
  int          unlit_valid = 0;
  int          windows = 0;

  tdc_engine dut (.*);

  always #5 clk = ~clk;

  // Close from the macro, 1.2 ns after clk falls until clk rises
  always @(negedge clk) begin
    #1.2;
    close = 1'b1;
  end

  always @(posedge clk)
    close = 1'b0;

  // Watch every window for a valid code with no line enabled
  // The outputs after a falling edge belong to the window before it.
  always @(posedge clk) begin
    decoded_line = window_line;
    window_line  = line_en;
  end

  always @(negedge clk) begin
    #1;
    windows++;
    if (valid === 1'b1 && decoded_line == 3'b000)
      unlit_valid++;
  end

  function automatic logic [30:0] ones(input int count);
    return (count <= 0) ? 31'd0 : ({31{1'b1}} >> (31 - count));
  endfunction

  task automatic check(input string name, input logic condition);
    if (condition === 1'b1) begin
      passed++;
    end else begin
      failed++;
      $display("  FAIL %s (line_en=%b code_raw=%0d code=%0d valid=%b tbl_dout=%b)",
               name, line_en, code_raw, code, valid, tbl_dout);
    end
  endtask

  // Clear the macro outputs as the window opens
  task automatic open_window;
    @(posedge clk);
    therm      = '0;
    hit        = 1'b0;
    seen_start = 1'b0;
    seen       = 1'b0;
  endtask

  // One window
  // The inputs settle 0.6 ns after clk falls, the latest a conversion ends before
  // close, so a capture on the falling edge would read the cleared outputs. The task
  // returns just after close rises, when line_en has moved on and the outputs hold
  // the window before.
  task automatic window_edges(input logic [30:0] bits, input logic hit_in,
                              input logic start_in, input logic stop_in);
    open_window;
    @(negedge clk);
    #0.6;
    therm      = bits;
    hit        = hit_in;
    seen_start = start_in;
    seen       = stop_in;
    #1.4;
  endtask

  task automatic window(input logic [30:0] bits, input logic hit_in, input logic seen_in);
    window_edges(bits, hit_in, seen_in, seen_in);
  endtask

  task automatic window_code(input int count);
    window(ones(count), 1'b1, 1'b1);
  endtask

  task automatic idle(input int cycles);
    repeat (cycles) window('0, 1'b0, 1'b0);
  endtask

  // One window and an idle one after it, so that the outputs hold this window
  task automatic convert_edges(input logic [30:0] bits, input logic hit_in,
                               input logic start_in, input logic stop_in);
    window_edges(bits, hit_in, start_in, stop_in);
    idle(1);
  endtask

  task automatic convert(input logic [30:0] bits, input logic hit_in, input logic seen_in);
    convert_edges(bits, hit_in, seen_in, seen_in);
  endtask

  task automatic convert_code(input int count);
    convert(ones(count), 1'b1, 1'b1);
  endtask

  // Model the macro: both conditioners fire, but only an enabled line converts.
  task automatic window_macro(input int count);
    logic [2:0] line;
    open_window;
    line = line_en;
    @(negedge clk);
    #0.6;
    therm      = (line == 3'b000) ? '0 : ones(count);
    hit        = line != 3'b000;
    seen_start = 1'b1;
    seen       = 1'b1;
    #1.4;
  endtask

  task automatic check_decode(input int count);
    convert_code(count);
    check($sformatf("code_raw for %0d ones", count), code_raw == 5'(count) && valid);
    check($sformatf("code for %0d ones without table", count), code == 5'(count));
  endtask

  task automatic check_select(input logic [1:0] select, input logic [2:0] expected);
    @(posedge clk);
    line_sel = select;
    convert_code(9);
    check($sformatf("line_sel %0d", select), line_en == expected && code == code_raw);
  endtask

  task automatic trim_triple(input int main_count, input int a_count, input int b_count,
                             input logic a_seen);
    window(ones(main_count), 1'b1, 1'b1);
    check("rotation to A", line_en == 3'b010);
    window(ones(a_count), 1'b1, a_seen);
    check("rotation to B", line_en == 3'b100);
    window(ones(b_count), 1'b1, 1'b1);
    check("rotation to main", line_en == 3'b001);
  endtask

  task automatic trim_triple_start_lost(input int main_count, input int a_count,
                                        input int b_count);
    window(ones(main_count), 1'b1, 1'b1);
    check("rotation to A", line_en == 3'b010);
    window_edges(ones(a_count), 1'b1, 1'b0, 1'b1);
    check("rotation to B", line_en == 3'b100);
    window(ones(b_count), 1'b1, 1'b1);
    check("rotation to main", line_en == 3'b001);
  endtask

  // Triple whose last window ends the trim, so that its sample is decoded in write mode
  task automatic trim_triple_ending(input int main_count, input int a_count, input int b_count);
    window_code(main_count);
    window_code(a_count);
    check("last window on B", line_en == 3'b100);
    open_window;
    trim_en = 1'b0;
    @(negedge clk);
    #0.6;
    therm      = ones(b_count);
    hit        = 1'b1;
    seen_start = 1'b1;
    seen       = 1'b1;
    #1.4;
    idle(40);
  endtask

  task automatic start_trim;
    @(posedge clk);
    trim_en    = 1'b1;
    therm      = '0;
    hit        = 1'b0;
    seen       = 1'b0;
    seen_start = 1'b0;
    @(negedge clk);
    #1;
    check("trim starts on main", line_en == 3'b001);
  endtask

  task automatic finish_trim;
    @(posedge clk);
    trim_en = 1'b0;
    idle(40);
  endtask

  task automatic shift_table_in(input logic [95:0] image);
    for (int i = 95; i >= 0; i--) begin
      @(posedge clk);
      tbl_shift = 1'b1;
      tbl_din   = image[i];
      @(negedge clk);
    end
    @(posedge clk);
    tbl_shift = 1'b0;
    tbl_din   = 1'b0;
  endtask

  // Feed tbl_dout back to tbl_din so the table comes back to its starting place.
  task automatic read_table(output logic [95:0] image);
    for (int i = 95; i >= 0; i--) begin
      @(posedge clk);
      tbl_shift = 1'b1;
      tbl_din   = tbl_dout;
      image[i]  = tbl_dout;
      @(negedge clk);
    end
    @(posedge clk);
    tbl_shift = 1'b0;
    tbl_din   = 1'b0;
  endtask

  initial begin

    // Reset state
    $display("reset state");
    repeat (3) @(negedge clk);
    #1;
    check("tbl_dout known in reset", tbl_dout === 1'b0);
    check("valid low in reset", valid === 1'b0);
    check("code clear in reset", code === 5'd0 && code_raw === 5'd0);
    check("main line enabled in reset", line_en === 3'b001);

    // First windows after release
    $display("first windows after reset release");
    @(posedge clk);
    rst_n = 1'b1;
    window_macro(7);
    check("no valid while the release synchronises", valid === 1'b0);
    window_macro(9);
    check("first window after release converts on main",
          decoded_line == 3'b001 && code_raw == 5'd7 && valid === 1'b1);
    idle(1);
    check("second window decoded a cycle later", code_raw == 5'd9 && valid === 1'b1);
    idle(3);
    check("tbl_dout known after reset", tbl_dout === 1'b0);
    check("run mode selects main", line_en == 3'b001);

    // Ones count
    $display("ones count decode");
    check_decode(1);
    check_decode(5);
    check_decode(7);
    check_decode(16);
    check_decode(30);
    check_decode(31);
    convert(31'b1010_0000_0000_0001_0000_0100_0000_101, 1'b1, 1'b1);
    check("bubbled code counts ones", code_raw == 5'd6 && valid);

    // Back-to-back windows
    $display("back-to-back windows");
    window_code(4);
    window_code(23);
    check("first of two windows out a cycle later", code_raw == 5'd4 && valid);
    window(ones(11), 1'b1, 1'b0);
    check("second of three windows", code_raw == 5'd23 && valid);
    window_code(2);
    check("third window without a stop", code_raw == 5'd31 && !valid);
    idle(1);
    check("fourth window", code_raw == 5'd2 && valid);

    // Output cases
    $display("output cases");
    convert(ones(12), 1'b1, 1'b1);
    check("seen and hit", code_raw == 5'd12 && valid);
    convert(ones(31), 1'b0, 1'b1);
    check("beyond range", code_raw == 5'd31 && valid);
    convert('0, 1'b1, 1'b1);
    check("stop before start", code_raw == 5'd0 && valid);
    convert(ones(4), 1'b1, 1'b0);
    check("no stop", code_raw == 5'd31 && !valid && code == 5'd31);
    convert_edges('0, 1'b1, 1'b0, 1'b1);
    check("start not seen", code_raw == 5'd31 && !valid && code == 5'd31);
    convert_edges(ones(9), 1'b1, 1'b1, 1'b0);
    check("start seen without stop", code_raw == 5'd31 && !valid);

    // Line select override
    $display("line_sel override");
    check_select(2'd2, 3'b010);
    check_select(2'd3, 3'b100);
    check_select(2'd1, 3'b001);
    check_select(2'd0, 3'b001);

    // One trim triple
    $display("trim sweep with one triple");
    start_trim;
    trim_triple(10, 12, 11, 1'b1);
    check("code is raw while trimming", code == code_raw);
    finish_trim;
    convert_code(10);
    check("trimmed entry applied to 10", code_raw == 5'd10 && code == 5'd11);
    convert_code(5);
    check("empty code gets entry 0", code == 5'd5);

    // Trim ended in the window of B
    $display("trim ended in the last window of a triple");
    start_trim;
    trim_triple(20, 20, 20, 1'b1);
    trim_triple_ending(20, 23, 23);
    convert_code(20);
    check("last triple counted with the one before", code == 5'd22);

    // Rounding over several triples
    $display("trim sweep with rounding");
    start_trim;
    trim_triple(20, 21, 22, 1'b1);
    trim_triple(20, 20, 19, 1'b1);
    trim_triple(15, 13, 12, 1'b1);
    trim_triple(15, 14, 14, 1'b1);
    trim_triple(15, 15, 3, 1'b1);
    trim_triple(5, 25, 25, 1'b1);
    trim_triple(8, 9, 9, 1'b0);
    trim_triple_start_lost(25, 28, 28);
    finish_trim;
    convert_code(20);
    check("mean 0.5 rounds up", code == 5'd21);
    convert_code(15);
    check("mean -1 rounds to -1", code == 5'd14);
    convert_code(5);
    check("clamped offset gives entry 3", code == 5'd8);
    convert_code(8);
    check("triple with a missing stop is dropped", code == 5'd8);
    convert_code(25);
    check("triple with a missing start is dropped", code == 5'd25);
    convert_code(10);
    check("new sweep clears old sums", code == 5'd10);

    // Count saturation
    $display("count saturation on code 3");
    start_trim;
    repeat (128) begin
      window_code(3);
      window_code(4);
      window_code(4);
    end
    repeat (127) begin
      window_code(3);
      window_code(3);
      window_code(3);
    end
    trim_triple(3, 0, 0, 1'b1);
    finish_trim;
    convert_code(3);
    check("saturated code stops accumulating", code == 5'd4);

    // Table load and saturation
    $display("table load and saturation");
    for (int k = 0; k < 32; k++)
      table_image[3 * k +: 3] = 3'((k * 5 + 1) % 8);
    table_image[3 * 31 +: 3] = 3'd3;
    table_image[3 * 29 +: 3] = 3'd3;
    table_image[3 * 0 +: 3]  = 3'b100;
    table_image[3 * 2 +: 3]  = 3'b100;
    table_image[3 * 10 +: 3] = 3'd2;
    shift_table_in(table_image);
    convert_code(31);
    check("saturates at 31", code == 5'd31);
    convert_code(29);
    check("29 plus 3 saturates", code == 5'd31);
    convert('0, 1'b1, 1'b1);
    check("saturates at 0", code == 5'd0);
    convert_code(2);
    check("2 minus 4 saturates", code == 5'd0);
    convert_code(10);
    check("loaded entry applied", code == 5'd12);

    // Table read back
    $display("table read back");
    read_table(table_read);
    check("read back matches load", table_read === table_image);
    convert_code(10);
    check("table intact after read", code == 5'd12);
    @(posedge clk);
    line_sel = 2'd1;
    convert_code(10);
    check("forced main leaves code raw", code == 5'd10);
    @(posedge clk);
    line_sel = 2'd0;

    // Reset keeps the table
    $display("reset keeps the table");
    @(posedge clk);
    rst_n = 1'b0;
    #1;
    check("tbl_dout known during reset", tbl_dout === 1'b0);
    @(posedge clk);
    rst_n = 1'b1;
    idle(3);
    check("tbl_dout low after reset", tbl_dout === 1'b0);
    convert_code(10);
    check("table not applied after reset", code == 5'd10);
    read_table(table_read);
    check("table survives reset", table_read === table_image);
    convert_code(10);
    check("read restores table-valid", code == 5'd12);

    // Non-zero pattern through the shift port
    $display("non-zero pattern load and readback");
    pattern = 96'hC3A5_96F0_5A3C_E187_2D4B_7E19;
    check("pattern has ones and zeros", pattern != '0 && pattern != '1);
    shift_table_in(pattern);
    read_table(table_read);
    check("readback returns the pattern", table_read === pattern);
    read_table(table_read);
    check("second readback returns the pattern", table_read === pattern);
    convert_code(0);
    check("loaded entry 0 applied", code == 5'(pattern[2:0]));

    // Readback check against a stuck tbl_dout
    $display("readback with tbl_dout stuck low");
    force tbl_dout = 1'b0;
    read_table(table_read);
    release tbl_dout;
    check("stuck-low readback fails the compare", table_read !== pattern);
    shift_table_in(pattern);
    read_table(table_read);
    check("reload after the stuck readback", table_read === pattern);

    // Valid only from enabled lines
    check("windows watched", windows > 1000);
    check("no valid from a window without a line", unlit_valid == 0);

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

  // Cycle limit
  initial begin
    repeat (20000) @(posedge clk);
    $display("cycle limit reached");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish(0);
  end

endmodule
