// Calibration engine reset testbench

`timescale 1ns / 1ps

module tb_engine_reset;

  // Tester side
  logic        clk = 1'b1;
  logic        rst_n;
  logic        trim_en = 1'b0, tbl_shift = 1'b0, tbl_din = 1'b0;
  logic [1:0]  line_sel = 2'd0;

  // Macro side
  logic [30:0] therm = '0;
  logic        hit = 1'b0, seen = 1'b0, seen_start = 1'b0;
  logic        close = 1'b0;

  // Engine outputs
  logic [2:0]  line_en;
  logic [4:0]  code_raw, code;
  logic        valid, tbl_dout;

  tdc_engine dut (.*);

  always #5 clk = ~clk;

  // Close from the macro, 1.2 ns after clk falls until clk rises
  always @(negedge clk) begin
    #1.2;
    close = 1'b1;
  end

  always @(posedge clk)
    close = 1'b0;

  int passed = 0;
  int failed = 0;
  int unknown_bits = 0;
  int windows = 0;
  int unlit_valid = 0;

  // Sequence steps, one a clock
  localparam int MaxSteps = 320;
  localparam logic [95:0] Pattern = 96'hB4E1_7C29_D358_0FA6_6C93_E4A1;

  typedef enum int {Trim, Write, Run, Load, Read} phase_t;

  phase_t      step_phase [MaxSteps];
  int          step_count [MaxSteps];
  int          step_expect [MaxSteps];
  int          steps = 0;
  int          load_step;
  logic [95:0] readback;
  logic [2:0]  window_line = 3'b000;
  logic [2:0]  decoded_line = 3'b000;

  task automatic add_step(input phase_t phase, input int count, input int expected);
    step_phase[steps]  = phase;
    step_count[steps]  = count;
    step_expect[steps] = expected;
    steps++;
  endtask

  task automatic add_triple(input int main_count, input int a_count, input int b_count);
    add_step(Trim, main_count, -1);
    add_step(Trim, a_count, -1);
    add_step(Trim, b_count, -1);
  endtask

  function automatic logic [30:0] ones(input int count);
    return (count <= 0) ? 31'd0 : ({31{1'b1}} >> (31 - count));
  endfunction

  function automatic int unknown_count();
    logic [14:0] outputs;
    int total;
    outputs = {tbl_dout, line_en, code_raw, code, valid};
    total = 0;
    for (int i = 0; i < 15; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        total++;
    return total;
  endfunction

  function automatic int saturate(input int value);
    return (value < 0) ? 0 : (value > 31) ? 31 : value;
  endfunction

  function automatic int pattern_entry(input int index);
    return $signed(Pattern[3 * index +: 3]);
  endfunction

  // Count a check, and print the first 20 that fail
  task automatic check(input string name, input logic condition);
    logic good;
    good = condition === 1'b1;
    passed += good;
    failed += !good;
    if (!good && failed <= 20)
      $display("  FAIL %s at %0t (line_en=%b code_raw=%0d code=%0d valid=%b tbl_dout=%b)",
               name, $time, line_en, code_raw, code, valid, tbl_dout);
  endtask

  // Macro model
  // Both conditioners fire in every window, but only an enabled line converts, so a
  // window without a line gives an empty thermometer and no hit.
  task automatic open_window(input int count);
    therm       = (line_en == 3'b000) ? '0 : ones(count);
    hit         = line_en != 3'b000;
    seen_start  = 1'b1;
    seen        = 1'b1;
  endtask

  // Watch every window for a valid code from no line or a line_en that is not one-hot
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
    if (rst_n === 1'b1 && !$onehot(line_en))
      check("line_en one-hot", 1'b0);
  end

  // Drive one step from the rising edge
  task automatic drive_step(input int index);
    trim_en   = step_phase[index] == Trim;
    tbl_shift = step_phase[index] == Load || step_phase[index] == Read;
    case (step_phase[index])
      Load:    tbl_din = Pattern[95 - step_count[index]];
      Read:    begin
                 tbl_din = tbl_dout;
                 readback[95 - step_count[index]] = tbl_dout;
               end
      default: tbl_din = 1'b0;
    endcase
    open_window(step_phase[index] == Load || step_phase[index] == Read ? 0
                : step_count[index]);
  endtask

  task automatic go_idle;
    trim_en   = 1'b0;
    tbl_shift = 1'b0;
    tbl_din   = 1'b0;
  endtask

  // Run the sequence from step first, with rst_n asserted in step reset_step
  // With late set, rst_n falls 2 ns after the falling edge that closes the step,
  // otherwise 2 ns into its window. A step's code is out after the falling edge of
  // the step that follows it.
  task automatic run_sequence(input int first, input int reset_step, input logic late);
    int last;
    last = (reset_step >= 0) ? reset_step : steps - 1;
    for (int i = first; i <= last; i++) begin
      @(posedge clk);
      drive_step(i);
      if (i == reset_step && !late) begin
        #2;
      end else begin
        @(negedge clk);
        #1;
        if (i > first && step_expect[i - 1] >= 0)
          check($sformatf("code %0d after step %0d", step_expect[i - 1], i - 1),
                code === 5'(step_expect[i - 1]) && code_raw === 5'(step_count[i - 1])
                && valid === 1'b1);
        if (i == reset_step)
          #1;
      end
    end
  endtask

  // Assert rst_n, hold it two windows, release and watch the outputs
  task automatic reset_and_watch;
    rst_n = 1'b0;
    go_idle;
    #1;
    unknown_bits += unknown_count();
    check("tbl_dout low in reset", tbl_dout === 1'b0);
    check("valid low in reset", valid === 1'b0);
    repeat (2) begin
      @(posedge clk);
      open_window(3);
      @(negedge clk);
      #1;
      unknown_bits += unknown_count();
    end
    @(posedge clk);
    #3;
    rst_n = 1'b1;
    for (int k = 0; k < 6; k++) begin
      @(posedge clk);
      open_window(5 + k);
      #1;
      unknown_bits += unknown_count();
      @(negedge clk);
      #1;
      unknown_bits += unknown_count();
      if (k >= 2) begin
        check("code raw after reset", code === code_raw && code_raw === 5'(4 + k));
        check("tbl_dout low after reset", tbl_dout === 1'b0);
      end
    end
  endtask

  initial begin

    // Build the sequence
    // The triples give entries +1 at code 10, +1 at code 20 (mean 0.5 rounds up)
    // and +3 at code 5 (offset clamped to 7, entry clamped to 3).
    add_step(Trim, 0, -1);
    add_triple(10, 12, 11);
    add_triple(20, 21, 22);
    add_triple(20, 20, 19);
    add_triple(5, 25, 25);
    add_triple(14, 14, 14);
    for (int i = 0; i < 34; i++)
      add_step(Write, 7, -1);
    add_step(Run, 10, 11);
    add_step(Run, 20, 21);
    add_step(Run, 5, 8);
    add_step(Run, 14, 14);
    load_step = steps;
    for (int i = 0; i < 96; i++)
      add_step(Load, i, -1);
    for (int i = 0; i < 96; i++)
      add_step(Read, i, -1);
    add_step(Run, 0, saturate(pattern_entry(0)));
    add_step(Run, 31, saturate(31 + pattern_entry(31)));
    add_step(Run, 13, saturate(13 + pattern_entry(13)));
    add_step(Run, 7, -1);
    $display("sequence of %0d steps: trim, table write, run, load, read, run", steps);

    // Power-up reset
    // rst_n starts unknown and falls after time zero, so that its edge reaches the
    // engine as it would from a tester.
    $display("power-up reset with the table unknown");
    #1;
    reset_and_watch;

    // Whole sequence without reset
    $display("whole sequence without reset");
    check("pattern has ones and zeros", Pattern != '0 && Pattern != '1);
    run_sequence(0, -1, 1'b0);
    check("readback returns the loaded pattern", readback === Pattern);
    check("pattern entry 31 is negative", pattern_entry(31) < 0);

    // Reset in every step, early and late
    $display("rst_n asserted in each of %0d steps, in the window and after it", steps);
    for (int i = 0; i < steps; i++)
      for (int late = 0; late < 2; late++) begin
        run_sequence(0, i, late[0]);
        reset_and_watch;
        if (i % 40 == 39 && late == 1)
          $display("  reset in step %0d done, %0d unknown output bits so far", i,
                   unknown_bits);
      end

    // Whole sequence after the resets
    $display("whole sequence after the resets");
    run_sequence(0, -1, 1'b0);
    check("readback after the resets returns the pattern", readback === Pattern);

    // Load alone after a reset
    $display("table load alone after a reset");
    reset_and_watch;
    run_sequence(load_step, -1, 1'b0);
    check("readback of the load alone returns the pattern", readback === Pattern);

    check("windows watched", windows > 10000);
    check("no valid from a window without a line", unlit_valid == 0);

    $display("%0d windows, %0d with valid and no line enabled", windows, unlit_valid);
    $display("unknown output bits after reset: %0d", unknown_bits);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  // Cycle limit
  initial begin
    repeat (400000) @(posedge clk);
    $display("cycle limit reached");
    $finish;
  end

endmodule
