// Vernier TDC calibration engine

module tdc_engine (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        trim_en,
  input  logic [1:0]  line_sel,
  input  logic        tbl_shift,
  input  logic        tbl_din,
  output logic        tbl_dout,
  input  logic [30:0] therm,
  input  logic        hit,
  input  logic        seen,
  input  logic        seen_start,
  input  logic        close,
  output logic [2:0]  line_en,
  output logic [4:0]  code_raw,
  output logic [4:0]  code,
  output logic        valid
);

  localparam logic [2:0] LineMain = 3'b001;
  localparam logic [2:0] LineA    = 3'b010;
  localparam logic [2:0] LineB    = 3'b100;

  function automatic logic [4:0] ones_count(input logic [30:0] bits);
    logic [4:0] total;
    total = 5'd0;
    for (int i = 0; i < 31; i++)
      total = total + {4'd0, bits[i]};
    return total;
  endfunction

  function automatic logic [4:0] median3(input logic [4:0] a, input logic [4:0] b,
                                         input logic [4:0] c);
    logic [4:0] low;
    logic [4:0] high;
    low  = (a < b) ? a : b;
    high = (a < b) ? b : a;
    if (c <= low)
      return low;
    else if (c >= high)
      return high;
    else
      return c;
  endfunction

  // Reset release synchroniser
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Sequence state
  logic       trim_q;
  logic       writing;
  logic [4:0] write_index;
  logic       table_valid;
  logic [4:0] main_code;
  logic       main_valid;
  logic [4:0] a_code;
  logic       a_valid;

  // Capture on close, not reset
  // The macro outputs settle before close rises, and in run mode they hold until clr
  // after the next window opens. In trim mode, and when line_sel changes, the line
  // enabled on the falling edge fires before close, and some decisions change therm
  // soon after close, so the capture must come first (the SDC's hold window).
  // They are decoded on the next falling edge of clk. The macro raises close in every
  // cycle of clk, so these registers are known before the reset synchroniser releases
  // the decode.
  logic [30:0] therm_q;
  logic        hit_q;
  logic        seen_q;
  logic        seen_start_q;

  always_ff @(posedge close) begin
    therm_q      <= therm;
    hit_q        <= hit;
    seen_q       <= seen;
    seen_start_q <= seen_start;
  end

  // Window state, one cycle behind
  // A sample is decoded one falling edge after line_en and trim_q moved on, so the
  // line, the trim state and the run mode of its window travel with it.
  logic [2:0] sample_line;
  logic       sample_trim;
  logic       sample_run;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      sample_line <= LineMain;
      sample_trim <= 1'b0;
      sample_run  <= 1'b0;
    end else begin
      sample_line <= line_en;
      sample_trim <= trim_q;
      sample_run  <= line_sel == 2'd0 && line_en == LineMain && !trim_en && !trim_q;
    end

  // Sample decode
  // A window counts only when both conditioners saw their edge. A Start that came
  // before the conditioner was armed leaves the Start line idle, so the thermometer
  // would read as Stop before Start.
  logic       both_seen;
  logic [4:0] sample_code;

  assign both_seen = seen_q && seen_start_q;

  always_comb
    if (both_seen && hit_q)
      sample_code = ones_count(therm_q);
    else
      sample_code = 5'd31;

  // Table lookup and saturation
  logic [2:0] table_entry [32];
  logic [2:0] entry;
  logic [6:0] corrected;
  logic [4:0] corrected_code;
  logic       apply_table;

  assign entry = table_entry[sample_code];
  assign corrected = {2'b00, sample_code} + {{4{entry[2]}}, entry};

  assign corrected_code = corrected[6] ? 5'd0 : corrected[5] ? 5'd31 : corrected[4:0];

  assign apply_table = table_valid && sample_run && !writing;

  // Median offset of one triple
  logic [4:0]        median;
  logic signed [5:0] offset;
  logic signed [3:0] offset_clamped;
  logic              triple_ready;

  assign median = median3(main_code, a_code, sample_code);
  assign offset = $signed({1'b0, median}) - $signed({1'b0, main_code});

  assign offset_clamped = (offset < -6'sd8) ? -4'sd8
                        : (offset > 6'sd7) ? 4'sd7 : offset[3:0];

  assign triple_ready = sample_trim && sample_line == LineB && main_valid && a_valid
                        && both_seen;

  // Accumulator read port, shared by the sweep and the table write
  logic signed [11:0] offset_sum [32];
  logic [7:0]         hit_count [32];
  logic [4:0]         read_index;
  logic signed [11:0] read_sum;
  logic [7:0]         read_count;

  assign read_index = writing ? write_index : main_code;
  assign read_sum   = offset_sum[read_index];
  assign read_count = hit_count[read_index];

  // Rounded mean by binary search
  // The rounded mean is floor(t / 2c) with t = 2*sum + count. Its three bits, offset
  // by 4, come from comparing t with 0, then with 4c either side, then with 2c.
  logic signed [13:0] rounding_sum;
  logic signed [13:0] count_x2;
  logic signed [13:0] count_x4;
  logic signed [13:0] half_step;
  logic [2:0]         rank;
  logic [2:0]         rounded_entry;

  assign rounding_sum = {read_sum[11], read_sum, 1'b0} + {6'd0, read_count};
  assign count_x2     = {5'd0, read_count, 1'b0};
  assign count_x4     = {4'd0, read_count, 2'd0};
  assign rank[2]      = !rounding_sum[13];
  assign half_step    = rank[2] ? rounding_sum - count_x4 : rounding_sum + count_x4;
  assign rank[1]      = !half_step[13];
  assign rank[0]      = half_step >= (rank[1] ? count_x2 : -count_x2);

  assign rounded_entry = (read_count == 8'd0) ? 3'd0 : (rank ^ 3'b100);

  // Conversion, line select and sequence
  // line_en resets to the main line, so it is one-hot in every state. The conditioners
  // set seen whatever the enables, and a window with no line enabled would otherwise
  // read 31 with valid high.
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      line_en     <= LineMain;
      code_raw    <= 5'd0;
      code        <= 5'd0;
      valid       <= 1'b0;
      trim_q      <= 1'b0;
      writing     <= 1'b0;
      write_index <= 5'd0;
      table_valid <= 1'b0;
      main_code   <= 5'd0;
      main_valid  <= 1'b0;
      a_code      <= 5'd0;
      a_valid     <= 1'b0;
    end else begin
      code_raw <= sample_code;
      code     <= apply_table ? corrected_code : sample_code;
      valid    <= both_seen;
      trim_q   <= trim_en;

      if (trim_en && trim_q) begin
        case (line_en)
          LineMain: line_en <= LineA;
          LineA:    line_en <= LineB;
          default:  line_en <= LineMain;
        endcase
      end else if (trim_en) begin
        line_en <= LineMain;
      end else begin
        case (line_sel)
          2'd2:    line_en <= LineA;
          2'd3:    line_en <= LineB;
          default: line_en <= LineMain;
        endcase
      end

      if (sample_trim && sample_line == LineMain) begin
        main_code  <= sample_code;
        main_valid <= both_seen;
      end
      if (sample_trim && sample_line == LineA) begin
        a_code  <= sample_code;
        a_valid <= both_seen;
      end

      // Start the write once the last trim sample is in
      if (trim_en || trim_q) begin
        writing <= 1'b0;
      end else if (sample_trim) begin
        writing     <= 1'b1;
        write_index <= 5'd0;
        table_valid <= 1'b0;
      end else if (writing) begin
        write_index <= write_index + 5'd1;
        if (write_index == 5'd31) begin
          writing     <= 1'b0;
          table_valid <= 1'b1;
        end
      end

      if (tbl_shift)
        table_valid <= 1'b1;
    end

  // Clock gates for the sweep and the table
  // Each gate takes the inverted clock, so a gated rising edge is a falling edge of clk
  // and the registers behind it act on the same edge as the rest of the engine. The
  // gate's latch follows its enable while clk is high and closes on the falling edge.
  logic clk_n;
  logic sweep_clk;
  logic table_clk;

  assign clk_n = ~clk;

  tdc_clock_gate sweep_gate (.clk(clk_n), .enable(trim_en | sample_trim), .gated_clk(sweep_clk));
  tdc_clock_gate table_gate (.clk(clk_n), .enable(tbl_shift | writing), .gated_clk(table_clk));

  // Sweep accumulators, clocked only while trim_en or a trim sample is in
  // Each entry has its own gate behind the sweep gate, so its registers need no hold
  // multiplexer. The first two trim cycles open every entry to clear it.
  logic signed [11:0] sum_next;
  logic [7:0]         count_next;
  logic               accumulate;
  logic [31:0]        entry_clk;

  assign sum_next   = sample_trim ? read_sum + 12'(offset_clamped) : 12'sd0;
  assign count_next = sample_trim ? read_count + 8'd1 : 8'd0;
  assign accumulate = triple_ready && read_count != 8'd255;

  for (genvar i = 0; i < 32; i++) begin : sweep_entry
    tdc_clock_gate entry_gate (
      .clk      (sweep_clk),
      .enable   (!sample_trim || (accumulate && main_code == 5'(i))),
      .gated_clk(entry_clk[i])
    );

    logic signed [11:0] sum;
    logic [7:0]         count;

    always_ff @(posedge entry_clk[i]) begin
      sum   <= sum_next;
      count <= count_next;
    end

    assign offset_sum[i] = sum;
    assign hit_count[i]  = count;
  end

  // Correction table, not reset
  always_ff @(posedge table_clk)
    if (tbl_shift) begin
      table_entry[0] <= {table_entry[0][1:0], tbl_din};
      for (int k = 1; k < 32; k++)
        table_entry[k] <= {table_entry[k][1:0], table_entry[k - 1][2]};
    end else if (writing) begin
      table_entry[write_index] <= rounded_entry;
    end

  assign tbl_dout = table_entry[31][2] & (table_valid | tbl_shift);

endmodule
