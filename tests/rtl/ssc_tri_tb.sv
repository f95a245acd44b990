// Spreading triangle testbench

`timescale 1ns / 1ps

module ssc_tri_tb;

  localparam realtime REF_PERIOD = 1000.0 / 150.0;
  localparam logic [27:0] WORD = {4'd13, 24'h555555};

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        run = 1'b0;
  logic        clear = 1'b0;
  logic [27:0] word = WORD;
  logic [23:0] depth = 24'h111111;
  logic [14:0] half_period = 15'd2344;
  logic [27:0] ratio;
  logic        active;

  `include "check.svh"

  ssc_tri dut (
    .ref_clk     (ref_clk),
    .rst_n       (rst_n),
    .run         (run),
    .clear       (clear),
    .word        (word),
    .depth       (depth),
    .half_period (half_period),
    .ratio       (ratio),
    .active      (active)
  );

  always #(REF_PERIOD / 2.0) ref_clk = ~ref_clk;

  function automatic longint offset_now();
    return longint'(word) - longint'(ratio);
  endfunction

  // Run whole periods and check period, depth, shape and mean
  task automatic run_periods(input string label, input logic [23:0] depth_value,
                             input logic [14:0] half_value, input int periods);
    longint  value, lowest, highest, sum;
    int      k, cycles, tops, first_top, last_top, gap_error;
    real     mean;
    depth       = depth_value;
    half_period = half_value;
    clear = 1'b1;
    run = 1'b0;
    repeat (2) @(posedge ref_clk);
    #0.1;
    clear = 1'b0;
    run = 1'b1;

    // Wait for the first step down
    k = 0;
    while (offset_now() == 0 && k < 100) begin
      @(posedge ref_clk);
      #0.1;
      k++;
    end
    lowest = 0;
    highest = 0;
    sum = 0;
    tops = 0;
    gap_error = 0;
    first_top = -1;
    last_top = -1;
    cycles = 2 * int'(half_value) * periods;
    for (k = 0; k < cycles; k++) begin
      value = offset_now();
      if (value > highest) highest = value;
      if (k == 0 || value < lowest) lowest = value;
      sum += value;
      if (value == 0) begin
        if (last_top >= 0 && k - last_top != 2 * int'(half_value))
          gap_error++;
        if (first_top < 0) first_top = k;
        last_top = k;
        tops++;
      end
      @(posedge ref_clk);
      #0.1;
    end
    mean = real'(sum) / real'(cycles);
    check({label, ": deepest point is the depth"}, highest == longint'(depth_value),
          $sformatf("%0d against %0d LSB", highest, depth_value));
    check({label, ": never above the word"}, lowest >= 0, $sformatf("lowest offset %0d", lowest));
    check({label, ": period"}, gap_error == 0 && tops == periods,
          $sformatf("%0d tops in %0d cycles, %0d wrong gaps", tops, cycles, gap_error));
    check({label, ": mean is the centre"},
          mean > 0.499 * real'(depth_value) && mean < 0.501 * real'(depth_value),
          $sformatf("mean offset %.1f, half depth %.1f", mean, real'(depth_value) / 2.0));
  endtask

  // Follow the triangle with an ideal line, one LSB of rounding allowed
  task automatic check_line(input string label, input logic [23:0] depth_value,
                            input logic [14:0] half_value);
    longint value, previous, worst;
    real    ideal;
    int     k, c;
    depth       = depth_value;
    half_period = half_value;
    clear = 1'b1;
    run = 1'b0;
    repeat (2) @(posedge ref_clk);
    #0.1;
    clear = 1'b0;
    run = 1'b1;
    while (offset_now() == 0) begin
      @(posedge ref_clk);
      #0.1;
    end
    worst = 0;
    previous = 0;
    for (k = 0; k < 4 * int'(half_value); k++) begin
      c = (k % (2 * int'(half_value))) + 1;
      if (c > int'(half_value))
        c = 2 * int'(half_value) - c;
      ideal = real'(depth_value) * real'(c) / real'(half_value);
      value = offset_now() - longint'($floor(ideal));
      if (value < 0) value = -value;
      if (value > worst) worst = value;
      @(posedge ref_clk);
      #0.1;
    end
    check({label, ": straight ramps"}, worst <= 1, $sformatf("worst %0d LSB from the line", worst));
  endtask

  // Turn spreading off and watch the word come back
  task automatic stop_at(input string label, input int cycles_in, output int rise_cycles,
                         output bit ok);
    longint value, previous, start_offset;
    int     k, wrong_way, below;
    clear = 1'b1;
    run = 1'b0;
    repeat (2) @(posedge ref_clk);
    #0.1;
    clear = 1'b0;
    run = 1'b1;
    while (offset_now() == 0) begin
      @(posedge ref_clk);
      #0.1;
    end
    if (cycles_in < 0) begin
      while (offset_now() != longint'(depth)) begin
        @(posedge ref_clk);
        #0.1;
      end
    end else begin
      repeat (cycles_in) @(posedge ref_clk);
      #0.1;
    end
    start_offset = offset_now();
    run = 1'b0;
    previous = start_offset;
    wrong_way = 0;
    below = 0;
    rise_cycles = 0;
    for (k = 0; k < 6000; k++) begin
      @(posedge ref_clk);
      #0.1;
      value = offset_now();
      if (k > 1 && value > previous) wrong_way++;
      if (value > longint'(depth) || value < 0) below++;
      if (value != 0) rise_cycles = k + 1;
      previous = value;
    end
    ok = wrong_way == 0 && below == 0 && offset_now() == 0 && !active;
    check({label, ": returns to the word and holds"}, ok,
          $sformatf("offset %0d at stop, back in %0d cycles, %0d steps down, %0d out of range",
                    start_offset, rise_cycles, wrong_way, below));
  endtask

  initial begin
    int  rise;
    bit  ok;
    real rate_khz, depth_pct;

    $display("ssc_tri testbench");
    #(2.0 * REF_PERIOD);
    rst_n = 1'b1;
    repeat (3) @(posedge ref_clk);
    #0.1;
    check("reset: holds the word", ratio == WORD && !active, $sformatf("ratio %h", ratio));

    run_periods("depth 1000, half 10", 24'd1000, 15'd10, 3);
    run_periods("depth 1003, half 10", 24'd1003, 15'd10, 3);
    run_periods("reset depth and period", 24'h111111, 15'd2344, 2);
    check_line("depth 1003, half 10", 24'd1003, 15'd10);
    check_line("reset depth and period", 24'h111111, 15'd2344);

    rate_khz = 150.0e3 / (2.0 * 2344.0);
    depth_pct = 100.0 * (real'(24'h111111) / 16777216.0) / (13.0 + real'(24'h555555) / 16777216.0);
    check("reset values: 0.5 % down at 32 kHz",
          depth_pct > 0.4995 && depth_pct < 0.5005 && rate_khz > 31.99 && rate_khz < 32.0,
          $sformatf("%.4f %% at %.3f kHz", depth_pct, rate_khz));

    depth = 24'h111111;
    half_period = 15'd2344;
    stop_at("off at the bottom", -1, rise, ok);
    check("off at the bottom: full ramp up", rise >= 2343 && rise <= 2347,
          $sformatf("%0d cycles", rise));
    stop_at("off mid-fall", 1000, rise, ok);
    check("off mid-fall: turns round at once", rise >= 999 && rise <= 1004,
          $sformatf("%0d cycles", rise));
    stop_at("off mid-rise", 2344 + 800, rise, ok);
    check("off mid-rise: completes the ramp", rise >= 1541 && rise <= 1547,
          $sformatf("%0d cycles", rise));

    // Clear returns to the word at once
    run = 1'b1;
    repeat (400) @(posedge ref_clk);
    #0.1;
    clear = 1'b1;
    repeat (2) @(posedge ref_clk);
    #0.1;
    check("clear: word at once", offset_now() == 0 && !active, $sformatf("offset %0d", offset_now()));
    clear = 1'b0;
    run = 1'b0;

    // A word written while spreading moves the whole triangle
    run = 1'b1;
    repeat (500) @(posedge ref_clk);
    #0.1;
    word = {4'd13, 24'h600000};
    repeat (2) @(posedge ref_clk);
    #0.1;
    check("word change: offset kept", offset_now() > 0 && offset_now() <= longint'(depth),
          $sformatf("offset %0d", offset_now()));
    run = 1'b0;
    repeat (3000) @(posedge ref_clk);
    #0.1;
    check("word change: ends at the new word", ratio == {4'd13, 24'h600000}, $sformatf("%h", ratio));

    finish_bench();
  end

endmodule
