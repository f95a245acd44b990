// Register block testbench

`timescale 1ns / 1ps

module regs_tb;

  localparam realtime REF_PERIOD = 1000.0 / 150.0;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [5:0]  paddr = 6'd0;
  logic [31:0] pwdata = 32'd0;
  logic [31:0] prdata;

  logic        enable, recal, spread_en, manual, dither_en, qnc_enable;
  logic [2:0]  manual_band;
  logic [3:0]  manual_icp;
  logic [27:0] word;
  logic [23:0] depth;
  logic [14:0] half_period;
  logic [7:0]  band_settle, level_settle, vco_wait, return_wait, bias_timeout;
  logic [15:0] close_timeout;
  logic [4:0]  window_log2;
  logic        monitor_restart;
  logic        duty_start;
  logic [7:0]  settle_phase, settle_pol;
  logic [3:0]  settle_swap, settle_step;
  logic [2:0]  step_bits;
  logic        irq;

  logic [3:0]  state = 4'd6;
  logic        lock = 1'b1;
  logic        cal_err = 1'b0;
  logic        spreading = 1'b1;
  logic        freq_valid = 1'b1;
  logic        comparator = 1'b1;
  logic [5:0]  cause = 6'b100100;
  logic [2:0]  cal_band = 3'd5;
  logic [3:0]  cal_icp = 4'd9;
  logic [2:0]  band = 3'd6;
  logic [3:0]  icp = 4'd7;
  logic [11:0] final_count = 12'd1293;
  logic [11:0] other_count = 12'd1268;
  logic [11:0] gain_count = 12'd2611;
  logic [11:0] far_count = 12'd450;
  logic        high_side = 1'b1;
  logic [31:0] error_ppm = -32'sd1234;
  logic [7:0]  lock_difference = -8'sd2;
  logic [7:0]  duty_p = 8'd45;
  logic [7:0]  duty_n = -8'sd83;
  logic        duty_busy = 1'b0;
  logic        duty_done = 1'b0;
  logic        lock_lost_event = 1'b0;
  logic        cal_err_event = 1'b0;
  logic        johnson_event = 1'b0;
  logic        lock_event = 1'b0;

  `include "check.svh"

  regs dut (.*);

  always #(REF_PERIOD / 2.0) ref_clk = ~ref_clk;

  `include "apb.svh"

  task automatic expect_read(input string name, input logic [5:0] address, input logic [31:0] value);
    logic [31:0] data;
    apb_read(address, data);
    check(name, data === value, $sformatf("0x%02h reads 0x%08h, expected 0x%08h", address, data, value));
  endtask

  task automatic pulse_event(input int which);
    @(posedge ref_clk);
    #0.1;
    case (which)
      0: lock_lost_event = 1'b1;
      1: cal_err_event = 1'b1;
      2: johnson_event = 1'b1;
      default: lock_event = 1'b1;
    endcase
    @(posedge ref_clk);
    #0.1;
    {lock_event, johnson_event, cal_err_event, lock_lost_event} = 4'd0;
  endtask

  initial begin
    logic [31:0] data;
    int          recal_pulses;
    int          start_pulses;

    $display("regs testbench");
    #(2.0 * REF_PERIOD);
    rst_n = 1'b1;

    // Reset values
    expect_read("reset: CONTROL", 6'h00, 32'h0000_8431);
    expect_read("reset: RATIO", 6'h04, 32'h0D55_5555);
    expect_read("reset: SPREAD_DEPTH", 6'h08, 32'h0011_1111);
    expect_read("reset: SPREAD_PERIOD", 6'h0C, 32'd4688);
    expect_read("reset: IRQ_FLAGS", 6'h14, 32'h0);
    expect_read("reset: IRQ_ENABLE", 6'h18, 32'h7);
    expect_read("reset: TIMING", 6'h20, {8'd134, 8'd134, 8'd36, 8'd8});
    expect_read("reset: TIMEOUT", 6'h24, {16'd1200, 8'd0, 8'd150});
    expect_read("reset: MONITOR window", 6'h34, {8'd0, 8'hFE, 11'd0, 5'd13});
    expect_read("reset: DUTY_CONTROL waits 10, 40, 6, 2 and step bits 0", 6'h38, 32'h2806_0A20);
    expect_read("reset: DUTY_RESULT not valid", 6'h3C, {16'd0, 8'hAD, 8'd45});
    check("reset: duty outputs", !duty_start && settle_phase == 8'd10 && settle_pol == 8'd40 &&
          settle_swap == 4'd6 && settle_step == 4'd2 && step_bits == 3'd0,
          $sformatf("phase %0d pol %0d swap %0d step %0d step bits %0d", settle_phase, settle_pol, settle_swap,
                    settle_step, step_bits));
    check("reset: outputs", enable && !spread_en && !manual && dither_en && word == 28'hD555555 &&
          depth == 24'h111111 && half_period == 15'd2344 && !irq, "");
    check("reset: QNC set", qnc_enable === 1'b1, $sformatf("qnc_enable %b", qnc_enable));

    // Read-only registers show their inputs
    expect_read("STATUS", 6'h10, {10'd0, 6'b100100, 7'd0, 1'b1, 1'b1, 1'b1, 1'b0, 1'b1, 4'd6});
    expect_read("CODES", 6'h1C, {16'd0, 4'd7, 1'b0, 3'd6, 4'd9, 1'b0, 3'd5});
    expect_read("SEARCH_COUNT", 6'h28, {4'd0, 12'd1268, 4'd0, 12'd1293});
    expect_read("REACH_COUNT", 6'h2C, {1'b1, 3'd0, 12'd450, 4'd0, 12'd2611});
    expect_read("FREQ_ERROR", 6'h30, 32'hFFFF_FB2E);

    // Writes and read-back
    apb_write(6'h04, 32'hFDAB_851F);
    expect_read("RATIO: write 13.67", 6'h04, 32'h0DAB_851F);
    apb_write(6'h08, 32'h0022_2222);
    expect_read("SPREAD_DEPTH: write", 6'h08, 32'h0022_2222);
    apb_write(6'h0C, 32'd1001);
    expect_read("SPREAD_PERIOD: odd period rounds down", 6'h0C, 32'd1000);
    check("SPREAD_PERIOD: half period out", half_period == 15'd500, $sformatf("%0d", half_period));
    apb_write(6'h20, 32'h0102_0304);
    expect_read("TIMING: write", 6'h20, 32'h0102_0304);
    apb_write(6'h24, 32'h0000_00FF);
    expect_read("TIMEOUT: no lock timeout", 6'h24, 32'h0000_00FF);
    apb_write(6'h34, 32'hFFFF_FFEA);
    expect_read("MONITOR: window field only", 6'h34, {8'd0, 8'hFE, 11'd0, 5'h0A});
    apb_write(6'h00, 32'h0000_7D2C);
    expect_read("CONTROL: manual 5 and 7, spreading on", 6'h00, 32'h0000_752C);
    check("CONTROL: outputs", !enable && spread_en && manual && !dither_en && manual_band == 3'd5 &&
          manual_icp == 4'd7 && qnc_enable, "");

    // QNC clears and sets alone
    apb_write(6'h00, 32'h0000_8411);
    expect_read("CONTROL: QNC cleared", 6'h00, 32'h0000_8411);
    check("CONTROL: QNC cleared, other fields kept", !qnc_enable && enable && !spread_en && !manual &&
          dither_en && manual_band == 3'd4 && manual_icp == 4'd8, $sformatf("qnc_enable %b", qnc_enable));
    apb_write(6'h00, 32'h0000_8431);
    expect_read("CONTROL: QNC set again", 6'h00, 32'h0000_8431);
    check("CONTROL: QNC set, other fields kept", qnc_enable && enable && !spread_en && !manual && dither_en &&
          manual_band == 3'd4 && manual_icp == 4'd8, $sformatf("qnc_enable %b", qnc_enable));

    // Writes to read-only and reserved addresses change nothing
    apb_write(6'h10, 32'hFFFF_FFFF);
    apb_write(6'h1C, 32'hFFFF_FFFF);
    apb_write(6'h3C, 32'hFFFF_FFFF);
    expect_read("read-only: STATUS unchanged", 6'h10, {10'd0, 6'b100100, 7'd0, 1'b1, 1'b1, 1'b1, 1'b0, 1'b1, 4'd6});
    expect_read("read-only: DUTY_RESULT unchanged", 6'h3C, {16'd0, 8'hAD, 8'd45});

    // Misaligned addresses read zero and write nothing
    apb_write(6'h05, 32'h0C00_0000);
    expect_read("misaligned: write ignored", 6'h04, 32'h0DAB_851F);
    expect_read("misaligned: reads zero", 6'h06, 32'h0);

    // Recalibration is a single-cycle pulse
    recal_pulses = 0;
    fork
      apb_write(6'h00, 32'h0000_8433);
      repeat (6) begin
        @(posedge ref_clk);
        #0.2;
        if (recal) recal_pulses++;
      end
    join
    check("recal: one pulse", recal_pulses == 1, $sformatf("%0d cycles high", recal_pulses));
    expect_read("recal: reads zero", 6'h00, 32'h0000_8431);

    // Duty start is a single-cycle pulse and reads zero
    start_pulses = 0;
    fork
      apb_write(6'h38, 32'hFFFF_FFFF);
      repeat (6) begin
        @(posedge ref_clk);
        #0.2;
        if (duty_start) start_pulses++;
      end
    join
    check("duty start: one pulse", start_pulses == 1, $sformatf("%0d cycles high", start_pulses));
    expect_read("DUTY_CONTROL: wait fields, start reads zero", 6'h38, 32'hFF0F_FFFE);
    check("DUTY_CONTROL: wait outputs", settle_phase == 8'd255 && settle_pol == 8'd255 && settle_swap == 4'd15
          && settle_step == 4'd15 && step_bits == 3'd7, "");
    apb_write(6'h38, 32'h3105_125A);
    expect_read("DUTY_CONTROL: write without a start", 6'h38, 32'h3105_125A);
    check("DUTY_CONTROL: fields in place", settle_phase == 8'h12 && settle_pol == 8'h31 && settle_swap == 4'd5
          && settle_step == 4'd5 && step_bits == 3'd5 && !duty_start, "");

    // The readings turn valid on done and stay so until an accepted start
    duty_busy = 1'b1;
    duty_p = -8'sd126;
    duty_n = 8'd126;
    expect_read("DUTY_RESULT: busy", 6'h3C, {14'd0, 1'b0, 1'b1, 8'd126, 8'h82});
    @(posedge ref_clk);
    #0.1;
    psel = 1'b1;
    paddr = 6'h3C;
    duty_busy = 1'b0;
    duty_done = 1'b1;
    #0.1;
    check("DUTY_RESULT: valid in the cycle that busy falls", prdata[17:16] === 2'b10,
          $sformatf("result %08h", prdata));
    @(posedge ref_clk);
    #0.1;
    psel = 1'b0;
    duty_done = 1'b0;
    expect_read("DUTY_RESULT: valid after done", 6'h3C, {14'd0, 1'b1, 1'b0, 8'd126, 8'h82});
    duty_busy = 1'b1;
    apb_write(6'h38, 32'h2806_0A21);
    expect_read("DUTY_RESULT: start while busy keeps valid", 6'h3C, {14'd0, 1'b1, 1'b1, 8'd126, 8'h82});
    duty_busy = 1'b0;
    apb_write(6'h38, 32'h2806_0A21);
    expect_read("DUTY_RESULT: accepted start clears valid", 6'h3C, {16'd0, 8'd126, 8'h82});

    // Flags set on events, clear by writing ones, and drive irq through the enables
    pulse_event(0);
    pulse_event(2);
    pulse_event(3);
    expect_read("flags: loss of lock, non-Johnson, lock", 6'h14, 32'hD);
    check("irq: raised by enabled flags", irq === 1'b1, "");
    apb_write(6'h14, 32'h1);
    expect_read("flags: clear loss of lock", 6'h14, 32'hC);
    apb_write(6'h14, 32'h4);
    expect_read("flags: clear non-Johnson", 6'h14, 32'h8);
    repeat (2) @(posedge ref_clk);
    #0.1;
    check("irq: lock flag alone is masked", irq === 1'b0, "");
    apb_write(6'h18, 32'h8);
    repeat (2) @(posedge ref_clk);
    #0.1;
    check("irq: lock flag once enabled", irq === 1'b1, "");
    apb_write(6'h14, 32'hF);
    repeat (2) @(posedge ref_clk);
    #0.1;
    check("irq: low after clear", irq === 1'b0, "");

    // An event in the cycle of its clear keeps the flag
    fork
      apb_write(6'h14, 32'h2);
      begin
        @(posedge ref_clk);
        @(posedge ref_clk);
        #0.1;
        cal_err_event = 1'b1;
        @(posedge ref_clk);
        #0.1;
        cal_err_event = 1'b0;
      end
    join
    expect_read("flags: event wins over clear", 6'h14, 32'h2);

    // Asynchronous reset restores the defaults, QNC cleared before it
    apb_write(6'h00, 32'h0000_8411);
    #1.3;
    rst_n = 1'b0;
    #0.5;
    check("reset: asynchronous", enable && word == 28'hD555555 && !irq && prdata == 32'd0 &&
          settle_phase == 8'd10 && settle_pol == 8'd40 && settle_swap == 4'd6 && settle_step == 4'd2 &&
          step_bits == 3'd0 && !duty_start, "");
    check("reset: asynchronous, QNC set again", qnc_enable === 1'b1, $sformatf("qnc_enable %b", qnc_enable));
    #(2.0 * REF_PERIOD);
    rst_n = 1'b1;
    expect_read("reset: RATIO again", 6'h04, 32'h0D55_5555);
    expect_read("reset: CONTROL again", 6'h00, 32'h0000_8431);

    finish_bench();
  end

endmodule
