// Register block

module regs (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,

  output logic        enable,
  output logic        recal,
  output logic        spread_en,
  output logic        manual,
  output logic        dither_en,
  output logic        qnc_enable,
  output logic [2:0]  manual_band,
  output logic [3:0]  manual_icp,
  output logic [27:0] word,
  output logic [23:0] depth,
  output logic [14:0] half_period,
  output logic [7:0]  band_settle,
  output logic [7:0]  level_settle,
  output logic [7:0]  vco_wait,
  output logic [7:0]  return_wait,
  output logic [7:0]  bias_timeout,
  output logic [15:0] close_timeout,
  output logic [4:0]  window_log2,
  output logic        monitor_restart,
  output logic        duty_start,
  output logic [7:0]  settle_phase,
  output logic [7:0]  settle_pol,
  output logic [3:0]  settle_swap,
  output logic [3:0]  settle_step,
  output logic [2:0]  step_bits,
  output logic        irq,

  input  logic [3:0]  state,
  input  logic        lock,
  input  logic        cal_err,
  input  logic        spreading,
  input  logic        freq_valid,
  input  logic        comparator,
  input  logic [5:0]  cause,
  input  logic [2:0]  cal_band,
  input  logic [3:0]  cal_icp,
  input  logic [2:0]  band,
  input  logic [3:0]  icp,
  input  logic [11:0] final_count,
  input  logic [11:0] other_count,
  input  logic [11:0] gain_count,
  input  logic [11:0] far_count,
  input  logic        high_side,
  input  logic [20:0] error_ppm,
  input  logic [7:0]  lock_difference,
  input  logic [7:0]  duty_p,
  input  logic [7:0]  duty_n,
  input  logic        duty_busy,
  input  logic        duty_done,
  input  logic        lock_lost_event,
  input  logic        cal_err_event,
  input  logic        johnson_event,
  input  logic        lock_event
);

  localparam logic [3:0] CONTROL       = 4'h0;
  localparam logic [3:0] RATIO         = 4'h1;
  localparam logic [3:0] SPREAD_DEPTH  = 4'h2;
  localparam logic [3:0] SPREAD_PERIOD = 4'h3;
  localparam logic [3:0] STATUS        = 4'h4;
  localparam logic [3:0] IRQ_FLAGS     = 4'h5;
  localparam logic [3:0] IRQ_ENABLE    = 4'h6;
  localparam logic [3:0] CODES         = 4'h7;
  localparam logic [3:0] TIMING        = 4'h8;
  localparam logic [3:0] TIMEOUT       = 4'h9;
  localparam logic [3:0] SEARCH_COUNT  = 4'hA;
  localparam logic [3:0] REACH_COUNT   = 4'hB;
  localparam logic [3:0] FREQ_ERROR    = 4'hC;
  localparam logic [3:0] MONITOR       = 4'hD;
  localparam logic [3:0] DUTY_CONTROL  = 4'hE;
  localparam logic [3:0] DUTY_RESULT   = 4'hF;

  // A frequency reading with no valid window behind it reads as the most negative word
  localparam logic [31:0] INVALID_READING = 32'h8000_0000;

  // Duty search waits at reset, in reference cycles
  localparam logic [7:0] SETTLE_PHASE_RESET = 8'd10;
  localparam logic [7:0] SETTLE_POL_RESET   = 8'd40;
  localparam logic [3:0] SETTLE_SWAP_RESET  = 4'd6;
  localparam logic [3:0] SETTLE_STEP_RESET  = 4'd2;
  localparam logic [2:0] STEP_BITS_RESET    = 3'd0;

  logic [3:0]  index;
  logic        write, read;
  logic [3:0]  flags, flags_enable, events;
  logic [31:0] read_value;
  logic [15:0] write_index;
  logic        duty_valid;

  // Decode word addresses only
  assign index = paddr[5:2];
  assign write = psel && penable && pwrite && paddr[1:0] == 2'b00;
  assign read  = psel && !pwrite;
  assign events = {lock_event, johnson_event, cal_err_event, lock_lost_event};

  // Write the configuration words, each clocked only by its own write
  assign write_index = {16{write}} & (16'd1 << index);

  config_word #(.WIDTH(12), .RESET({4'd8, 3'd4, 1'b1, 1'b1, 1'b0, 1'b0, 1'b1})) control_word (
    .clk   (ref_clk),
    .rst_n (rst_n),
    .write (write_index[CONTROL]),
    .data  ({pwdata[15:12], pwdata[10:8], pwdata[5], pwdata[4], pwdata[3], pwdata[2], pwdata[0]}),
    .value ({manual_icp, manual_band, qnc_enable, dither_en, manual, spread_en, enable})
  );

  config_word #(.WIDTH(28), .RESET({4'd13, 24'h555555})) ratio_word (
    .clk   (ref_clk),
    .rst_n (rst_n),
    .write (write_index[RATIO]),
    .data  (pwdata[27:0]),
    .value (word)
  );

  config_word #(.WIDTH(24), .RESET(24'h111111)) depth_word (
    .clk   (ref_clk),
    .rst_n (rst_n),
    .write (write_index[SPREAD_DEPTH]),
    .data  (pwdata[23:0]),
    .value (depth)
  );

  config_word #(.WIDTH(15), .RESET(15'd2344)) period_word (
    .clk   (ref_clk),
    .rst_n (rst_n),
    .write (write_index[SPREAD_PERIOD]),
    .data  (pwdata[15:1]),
    .value (half_period)
  );

  config_word #(.WIDTH(4), .RESET(4'b0111)) irq_enable_word (
    .clk   (ref_clk),
    .rst_n (rst_n),
    .write (write_index[IRQ_ENABLE]),
    .data  (pwdata[3:0]),
    .value (flags_enable)
  );

  config_word #(.WIDTH(32), .RESET({8'd134, 8'd134, 8'd36, 8'd8})) timing_word (
    .clk   (ref_clk),
    .rst_n (rst_n),
    .write (write_index[TIMING]),
    .data  (pwdata),
    .value ({return_wait, vco_wait, level_settle, band_settle})
  );

  config_word #(.WIDTH(24), .RESET({16'd1200, 8'd150})) timeout_word (
    .clk   (ref_clk),
    .rst_n (rst_n),
    .write (write_index[TIMEOUT]),
    .data  ({pwdata[31:16], pwdata[7:0]}),
    .value ({close_timeout, bias_timeout})
  );

  config_word #(.WIDTH(5), .RESET(5'd13)) monitor_word (
    .clk   (ref_clk),
    .rst_n (rst_n),
    .write (write_index[MONITOR]),
    .data  (pwdata[4:0]),
    .value (window_log2)
  );

  config_word #(.WIDTH(27), .RESET({SETTLE_POL_RESET, SETTLE_SWAP_RESET, SETTLE_PHASE_RESET,
                                      SETTLE_STEP_RESET, STEP_BITS_RESET})) duty_word (
    .clk   (ref_clk),
    .rst_n (rst_n),
    .write (write_index[DUTY_CONTROL]),
    .data  ({pwdata[31:24], pwdata[19:8], pwdata[7:1]}),
    .value ({settle_pol, settle_swap, settle_phase, settle_step, step_bits})
  );

  // Pulse the requests in the cycle after their write
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      recal           <= 1'b0;
      monitor_restart <= 1'b0;
      duty_start      <= 1'b0;
    end else begin
      recal           <= write_index[CONTROL] && pwdata[1];
      monitor_restart <= write_index[MONITOR];
      duty_start      <= write_index[DUTY_CONTROL] && pwdata[0];
    end
  end

  // Set flags on events and clear them by writing ones; a new event wins
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      flags <= 4'd0;
      irq   <= 1'b0;
    end else begin
      if (write && index == IRQ_FLAGS)
        flags <= (flags & ~pwdata[3:0]) | events;
      else
        flags <= flags | events;
      irq <= |(flags & flags_enable);
    end
  end

  // Hold the duty readings valid from the end of a search to the next accepted start
  // VALID also reads done, because busy falls a cycle before the flag is set and a poll must never see
  // a finished reading as neither busy nor valid.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      duty_valid <= 1'b0;
    else if (duty_start && !duty_busy)
      duty_valid <= 1'b0;
    else if (duty_done)
      duty_valid <= 1'b1;
  end

  // Read back
  always_comb begin
    case (index)
      CONTROL:       read_value = {16'd0, manual_icp, 1'b0, manual_band, 2'd0, qnc_enable, dither_en, manual,
                                   spread_en, 1'b0, enable};
      RATIO:         read_value = {4'd0, word};
      SPREAD_DEPTH:  read_value = {8'd0, depth};
      SPREAD_PERIOD: read_value = {16'd0, half_period, 1'b0};
      STATUS:        read_value = {10'd0, cause, 7'd0, comparator, freq_valid, spreading, cal_err,
                                   lock, state};
      IRQ_FLAGS:     read_value = {28'd0, flags};
      IRQ_ENABLE:    read_value = {28'd0, flags_enable};
      CODES:         read_value = {16'd0, icp, 1'b0, band, cal_icp, 1'b0, cal_band};
      TIMING:        read_value = {return_wait, vco_wait, level_settle, band_settle};
      TIMEOUT:       read_value = {close_timeout, 8'd0, bias_timeout};
      SEARCH_COUNT:  read_value = {4'd0, other_count, 4'd0, final_count};
      REACH_COUNT:   read_value = {high_side, 3'd0, far_count, 4'd0, gain_count};
      FREQ_ERROR:    read_value = freq_valid ? {{11{error_ppm[20]}}, error_ppm} : INVALID_READING;
      MONITOR:       read_value = {8'd0, lock_difference, 11'd0, window_log2};
      DUTY_CONTROL:  read_value = {settle_pol, 4'd0, settle_swap, settle_phase, settle_step, step_bits, 1'b0};
      DUTY_RESULT:   read_value = {14'd0, duty_valid || duty_done, duty_busy, duty_n, duty_p};
      default:       read_value = 32'd0;
    endcase
  end

  // Present read data combinationally through the transfer
  assign prdata = read && paddr[1:0] == 2'b00 ? read_value : 32'd0;

endmodule
