// Chopped duty search testbench

`timescale 1ns / 1ps

module duty_sar_tb;

  localparam realtime REF_PERIOD = 1000.0 / 150.0;
  localparam real     LSB = 0.2 / 63.0;
  localparam real     RESOLUTION = 10.0 / 63.0;
  localparam int      TRIALS = 48;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic [7:0] settle_phase = 8'd10;
  logic [7:0] settle_pol = 8'd40;
  logic [3:0] settle_swap = 4'd2;
  logic [3:0] settle_step = 4'd2;
  logic [2:0] step_bits = 3'd3;
  logic       cmp_out = 1'b0;
  logic       mon_sel, mon_pol, mon_swap, cmp_clk, busy, done;
  logic [5:0] mon_code;
  logic [7:0] duty_p, duty_n;

  // Duty cycle of each phase, the chain's error after the polarity stage and the comparator's offset,
  // all as fractions of vdd
  real duty_high_p = 0.5;
  real duty_high_n = 0.5;
  real chain_error = 0.0;
  real offset = 0.0;

  `include "check.svh"

  duty_sar dut (.*);

  always #(REF_PERIOD / 2.0) ref_clk = ~ref_clk;

  function automatic real tap(input int code);
    return 0.40 + 0.20 * code / 63.0;
  endfunction

  // Average of the detector and the offset as the comparator sees them
  function automatic real level(input bit sel, input bit pol, input bit swap);
    real duty;
    duty = sel ? duty_high_n : duty_high_p;
    return (pol ? 1.0 - duty : duty) + chain_error + (swap ? -offset : offset);
  endfunction

  // Decide on the rising clock after an odd delay, and hold the decision while the clock is low
  always @(posedge cmp_clk) begin
    real seen;
    seen = level(mon_sel, mon_pol, mon_swap);
    #1.37;
    cmp_out = tap(mon_code) < seen;
  end

  // Record every trial of a reading, sampled half a nanosecond after each reference edge
  int  cycle = 0;
  int  trials = 0, wide_clocks = 0, clock_high = 0;
  int  busy_cycle = 0, code_change = 0, config_change = 0;
  int  trial_rise [TRIALS];
  int  trial_gap [TRIALS];
  int  trial_next [TRIALS];
  logic [2:0] trial_config [TRIALS];
  logic [5:0] code_before = 6'd32;
  logic [2:0] config_before = 3'b000;
  logic       clock_before = 1'b0, busy_before = 1'b0;

  always @(posedge ref_clk) begin
    #0.5;
    cycle++;
    if (busy && !busy_before) busy_cycle = cycle;
    if (mon_code !== code_before) begin
      code_change = cycle;
      if (trials > 0 && trial_next[trials - 1] < 0 && trials % 6 != 0)
        trial_next[trials - 1] = cycle - trial_rise[trials - 1];
    end
    if ({mon_sel, mon_pol, mon_swap} !== config_before) begin
      config_change = cycle;
      if (trials > 0 && trial_next[trials - 1] < 0 && trials % 6 == 0)
        trial_next[trials - 1] = cycle - trial_rise[trials - 1];
    end
    if (cmp_clk && !clock_before && trials < TRIALS) begin
      trial_rise[trials] = cycle;
      trial_config[trials] = {mon_sel, mon_pol, mon_swap};
      trial_next[trials] = -1;
      if (trials % 6 == 0)
        trial_gap[trials] = cycle - (trials == 0 ? busy_cycle : config_change);
      else
        trial_gap[trials] = cycle - code_change;
      trials++;
    end else if (cmp_clk && !clock_before) begin
      trials++;
    end
    clock_high = cmp_clk ? clock_high + 1 : 0;
    if (clock_high > 1) wide_clocks++;
    code_before = mon_code;
    config_before = {mon_sel, mon_pol, mon_swap};
    clock_before = cmp_clk;
    busy_before = busy;
  end

  // Largest tap below a level, as one search should find it
  function automatic int search_code(input real value);
    int code;
    code = 0;
    for (int candidate = 0; candidate < 64; candidate++)
      if (tap(candidate) < value) code = candidate;
    return code;
  endfunction

  // A phase's difference (c00 + c01) - (c11 + c10), from the model's levels
  function automatic int model_difference(input bit sel);
    return search_code(level(sel, 1'b0, 1'b0)) + search_code(level(sel, 1'b0, 1'b1))
         - search_code(level(sel, 1'b1, 1'b1)) - search_code(level(sel, 1'b1, 1'b0));
  endfunction

  // Every level of a phase lies where a code tells it apart from its neighbours
  function automatic bit in_range(input bit sel);
    bit usable;
    usable = 1'b1;
    for (int config_index = 0; config_index < 4; config_index++) begin
      real value;
      value = level(sel, config_index[1], config_index[0]);
      if (value <= tap(0) || value > tap(63) + LSB) usable = 1'b0;
    end
    return usable;
  endfunction

  function automatic real reading(input logic [7:0] difference);
    return 50.0 + 5.0 * real'($signed(difference)) / 63.0;
  endfunction

  function automatic real abs_real(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic int expected_length();
    int steps;
    steps = step_bits > 5 ? 0 : 5 - step_bits;
    return 192 + 2 * settle_phase + 2 * settle_pol + 4 * settle_swap + 8 * steps * settle_step;
  endfunction

  task automatic pulse_start();
    @(posedge ref_clk);
    #0.2;
    start = 1'b1;
    @(posedge ref_clk);
    #0.2;
    start = 1'b0;
  endtask

  // Run one reading and return the cycles that busy stayed high and the done pulses seen
  task automatic run_search(output int length, output int pulses);
    length = 0;
    pulses = 0;
    trials = 0;
    pulse_start();
    while (busy) begin
      @(posedge ref_clk);
      #0.5;
      length++;
      if (done) pulses++;
    end
    @(posedge ref_clk);
    #0.5;
    if (done) pulses++;
  endtask

  // Check the order of the configurations and every wait of the last reading
  task automatic check_timing(input string label);
    logic [2:0] order [8] = '{3'b000, 3'b001, 3'b011, 3'b010, 3'b100, 3'b101, 3'b111, 3'b110};
    int  wrong_order, wrong_wait, wrong_decision, want;
    string first_miss;
    wrong_order = 0;
    wrong_wait = 0;
    wrong_decision = 0;
    first_miss = "";
    for (int trial = 0; trial < TRIALS; trial++) begin
      int search, bit_index;
      search = trial / 6;
      bit_index = 5 - trial % 6;
      if (trial_config[trial] !== order[search]) wrong_order++;
      if (bit_index == 5)
        want = 1 + (search % 4 == 0 ? settle_phase : search % 4 == 2 ? settle_pol : settle_swap);
      else
        want = 1 + (bit_index >= step_bits ? settle_step : 0);
      if (trial_gap[trial] != want) begin
        wrong_wait++;
        if (first_miss == "")
          first_miss = $sformatf(", first at search %0d bit %0d: %0d cycles for %0d", search, bit_index,
                                 trial_gap[trial], want);
      end
      if (trial_next[trial] != 3) wrong_decision++;
    end
    check({label, ": 48 trials"}, trials == TRIALS, $sformatf("%0d comparator clocks", trials));
    check({label, ": search order p 00 01 11 10, n 00 01 11 10"}, wrong_order == 0,
          $sformatf("%0d trials out of order", wrong_order));
    check({label, ": cmp_clk after every wait"}, wrong_wait == 0,
          $sformatf("%0d trials off%s", wrong_wait, first_miss));
    check({label, ": decision taken 3 cycles after cmp_clk"}, wrong_decision == 0,
          $sformatf("%0d trials off", wrong_decision));
  endtask

  task automatic measure(input string label, input real percent_p, input real percent_n, input real error_steps,
                         input real offset_steps);
    int   length, pulses, want_p, want_n;
    real  error_p, error_n;
    bit   judged;
    duty_high_p = percent_p / 100.0;
    duty_high_n = percent_n / 100.0;
    chain_error = error_steps * LSB;
    offset = offset_steps * LSB;
    run_search(length, pulses);
    want_p = model_difference(1'b0);
    want_n = model_difference(1'b1);
    check({label, ": differences"},
          $signed(duty_p) == want_p && $signed(duty_n) == want_n && pulses == 1 && length == expected_length(),
          $sformatf("p %0d n %0d, want %0d %0d, %0d done pulses, %0d cycles", $signed(duty_p), $signed(duty_n),
                    want_p, want_n, pulses, length));
    judged = in_range(1'b0) && in_range(1'b1);
    error_p = reading(duty_p) - percent_p;
    error_n = reading(duty_n) - percent_n;
    if (judged)
      check({label, ": reading within resolution"},
            abs_real(error_p) <= RESOLUTION + 1e-9 && abs_real(error_n) <= RESOLUTION + 1e-9,
            $sformatf("p %.3f %% (%+.3f), n %.3f %% (%+.3f)", reading(duty_p), error_p, reading(duty_n),
                      error_n));
  endtask

  task automatic expect_idle(input string label);
    check({label, ": idle outputs"}, mon_sel === 1'b0 && mon_pol === 1'b0 && mon_swap === 1'b0
          && mon_code === 6'd32 && cmp_clk === 1'b0 && busy === 1'b0 && done === 1'b0,
          $sformatf("sel %b pol %b swap %b code %0d cmp_clk %b busy %b done %b", mon_sel, mon_pol, mon_swap,
                    mon_code, cmp_clk, busy, done));
  endtask

  initial begin
    int length, pulses, straight;
    $display("duty_sar testbench");
    #(3.2 * REF_PERIOD);
    expect_idle("reset");
    check("reset: readings zero", duty_p === 8'd0 && duty_n === 8'd0, $sformatf("p %0d n %0d", duty_p, duty_n));
    @(posedge ref_clk);
    #1.0;
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    #0.5;
    expect_idle("after release");

    // Reset waits: eight searches of 24 cycles, the configuration waits and the large steps' waits
    $display("---- reading at the reset waits");
    run_search(length, pulses);
    check("reset waits: 332 cycles busy", length == 332 && length == expected_length(),
          $sformatf("%0d cycles, formula %0d", length, expected_length()));
    check("reset waits: done once at the end", pulses == 1, $sformatf("%0d pulses", pulses));
    check_timing("reset waits");
    expect_idle("after a reading");

    // Levels across the range on both phases
    $display("---- levels, no error");
    measure("45.0 / 55.0", 45.0, 55.0, 0.0, 0.0);
    measure("47.5 / 52.5", 47.5, 52.5, 0.0, 0.0);
    measure("50.0 / 50.0", 50.0, 50.0, 0.0, 0.0);
    measure("52.3 / 46.1", 52.3, 46.1, 0.0, 0.0);
    measure("55.0 / 45.0", 55.0, 45.0, 0.0, 0.0);
    measure("48.81 / 51.19", 48.81, 51.19, 0.0, 0.0);

    // A chain error common to both polarities and a comparator offset, both cancelled
    $display("---- chain error and comparator offset");
    measure("chain +6.3 steps, 47.5 / 52.5", 47.5, 52.5, 6.3, 0.0);
    measure("chain -9.2 steps, 53.4 / 46.2", 53.4, 46.2, -9.2, 0.0);
    measure("offset +3.4 steps, 46.3 / 52.6", 46.3, 52.6, 0.0, 3.4);
    measure("offset -5.2 steps, 54.2 / 45.7", 54.2, 45.7, 0.0, -5.2);
    measure("chain +7.7, offset -4.1 steps, 45.3 / 54.6", 45.3, 54.6, 7.7, -4.1);
    measure("chain -5.6, offset +2.9 steps, 50.9 / 49.4", 50.9, 49.4, -5.6, 2.9);
    straight = search_code(level(1'b0, 1'b0, 1'b0));
    check("chain +7.7, offset -4.1: a straight search alone is off", abs_real(tap(straight) - 0.453) > 0.01,
          $sformatf("straight code %0d is %.2f %% for 45.3 %%", straight, 100.0 * tap(straight)));

    // Both ends of the range, and clipping past them
    $display("---- ends of the range and clipping");
    measure("40.2 / 59.8", 40.2, 59.8, 0.0, 0.0);
    measure("59.7 / 40.4, offset +0.4 steps", 59.7, 40.4, 0.0, 0.4);
    measure("38 / 62 clipped", 38.0, 62.0, 0.0, 0.0);
    check("38 / 62 reads -126 and +126", $signed(duty_p) == -126 && $signed(duty_n) == 126,
          $sformatf("p %0d n %0d", $signed(duty_p), $signed(duty_n)));
    check("38 / 62 reads 40 % and 60 %", reading(duty_p) == 40.0 && reading(duty_n) == 60.0,
          $sformatf("p %.3f %% n %.3f %%", reading(duty_p), reading(duty_n)));
    measure("61 / 39 clipped with an offset", 61.0, 39.0, 0.0, 3.0);
    check("61 / 39 reads +126 and -126", $signed(duty_p) == 126 && $signed(duty_n) == -126,
          $sformatf("p %0d n %0d", $signed(duty_p), $signed(duty_n)));
    measure("41 / 59, chain +6 steps clips the inverted searches", 41.0, 59.0, 6.0, 0.0);

    // The step wait on other bits, and off
    $display("---- step waits");
    step_bits = 3'd0;
    settle_step = 4'd3;
    measure("step wait on every bit, 46.7 / 53.3", 46.7, 53.3, 2.0, -1.5);
    check_timing("step wait on every bit");
    step_bits = 3'd5;
    measure("step_bits 5: no step wait, 51.1 / 48.2", 51.1, 48.2, 0.0, 0.0);
    check_timing("step_bits 5");
    step_bits = 3'd6;
    measure("step_bits 6: no step wait, 49.4 / 50.7", 49.4, 50.7, 0.0, 0.0);
    check_timing("step_bits 6");
    step_bits = 3'd3;
    settle_step = 4'd0;
    measure("settle_step 0: no step wait, 48.4 / 51.9", 48.4, 51.9, 0.0, 1.2);
    check_timing("settle_step 0");

    // No waits at all, then the longest
    $display("---- no waits, then the longest");
    settle_phase = 8'd0;
    settle_pol = 8'd0;
    settle_swap = 4'd0;
    settle_step = 4'd0;
    run_search(length, pulses);
    check("no waits: 192 cycles", length == 192 && pulses == 1, $sformatf("%0d cycles", length));
    check_timing("no waits");
    settle_phase = 8'd255;
    settle_pol = 8'd255;
    settle_swap = 4'd15;
    settle_step = 4'd15;
    step_bits = 3'd0;
    measure("longest waits, 46.7 / 53.3", 46.7, 53.3, -3.1, -2.0);
    check_timing("longest waits");
    settle_phase = 8'd10;
    settle_pol = 8'd40;
    settle_swap = 4'd2;
    settle_step = 4'd2;
    step_bits = 3'd3;

    // A start while busy is ignored
    $display("---- start while busy, reset during a reading");
    duty_high_p = 0.47;
    duty_high_n = 0.53;
    chain_error = 0.0;
    offset = 0.0;
    pulse_start();
    repeat (60) @(posedge ref_clk);
    pulse_start();
    length = 62;
    while (busy) begin
      @(posedge ref_clk);
      #0.5;
      length++;
    end
    repeat (3) @(posedge ref_clk);
    #0.5;
    check("start while busy ignored", length == 332 && !busy, $sformatf("%0d cycles, busy %b", length, busy));
    check("wide comparator clocks", wide_clocks == 0, $sformatf("%0d wide", wide_clocks));

    // Reset in the middle of a reading, inverted on phase p
    duty_high_p = 0.52;
    pulse_start();
    wait (mon_pol === 1'b1);
    repeat (5) @(posedge ref_clk);
    #1.0;
    rst_n = 1'b0;
    #1.0;
    expect_idle("reset during a reading");
    check("reset during a reading: readings zero", duty_p === 8'd0 && duty_n === 8'd0,
          $sformatf("p %0d n %0d", duty_p, duty_n));
    @(posedge ref_clk);
    #1.0;
    rst_n = 1'b1;
    measure("after the reset, 52.0 / 53.0", 52.0, 53.0, 1.0, 1.0);

    finish_bench();
  end

endmodule
