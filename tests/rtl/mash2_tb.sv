// MASH 1-1 modulator testbench

`timescale 1ns / 1ps

module mash2_tb;

  // Clock, latency from fraction to divide, and run lengths
  localparam realtime HALF_PERIOD = 3.333;
  localparam int      LATENCY     = 2;
  localparam int      CYCLES      = 65536;
  localparam int      MAX_PERIOD  = 48;
  localparam longint  ONE         = 64'sd1 << 24;

  logic        ref_clk = 1'b0;
  logic        rst_n_async;
  logic        rst_n;
  logic [3:0]  integer_part = 4'd13;
  logic [23:0] fraction = 24'h555555;
  logic        dither_en = 1'b1;
  logic [3:0]  divide;
  logic [2:0]  p;
  logic [4:0]  qnc;

  int passed = 0;
  int failed = 0;

  int     carries [CYCLES];
  longint inputs  [CYCLES];

  // First sums of a case, and the word seen after each falling edge and before the next
  longint first_sums [CYCLES];
  int     words_after_fall [CYCLES + 2];
  int     words_before_fall [CYCLES + 2];

  reset_sync synchroniser (
    .clk         (ref_clk),
    .rst_n_async (rst_n_async),
    .rst_n       (rst_n)
  );

  mash2 dut (
    .ref_clk      (ref_clk),
    .rst_n        (rst_n),
    .integer_part (integer_part),
    .fraction     (fraction),
    .dither_en    (dither_en),
    .divide       (divide),
    .p            (p),
    .qnc          (qnc)
  );

  always #(HALF_PERIOD) ref_clk = ~ref_clk;

  // Icarus gives a wrong $isunknown on a concatenation, so reduce instead
  function automatic bit unknown(input logic [12:0] value);
    return (^value) === 1'bx;
  endfunction

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
      $display("PASS  %-44s %s", name, detail);
    end else begin
      failed++;
      $display("FAIL  %-44s %s", name, detail);
    end
  endtask

  // Watch p for changes away from the falling edge
  realtime last_fall = -1.0;
  realtime last_rise = -1.0;
  bit      watch_p   = 1'b0;
  int      p_off_edge = 0;
  int      p_mismatch = 0;
  int      p_checked  = 0;
  int      unknown_samples = 0;
  int      rst_off_edge = 0;
  int      qnc_off_edge = 0;

  always @(negedge ref_clk) last_fall = $realtime;
  always @(posedge ref_clk) last_rise = $realtime;

  always @(p)
    if (watch_p && $realtime != last_fall)
      p_off_edge++;

  always @(qnc)
    if (watch_p && $realtime != last_fall)
      qnc_off_edge++;

  always @(rst_n)
    if ($realtime > 1.0 && $realtime != last_rise && rst_n_async)
      rst_off_edge++;

  // Compare p with the divide word of the rising edge before
  always @(negedge ref_clk) begin
    #0.5;
    if (watch_p) begin
      p_checked++;
      if (p !== divide[2:0])
        p_mismatch++;
    end
    if ($realtime > 20.0 && unknown({divide, p, qnc, rst_n}))
      unknown_samples++;
  end

  // Words checked over every case, and those that a word one cycle early, one cycle late or of the other
  // sign would also pass
  longint qnc_checked = 0;
  longint early_fits = 0;
  longint late_fits = 0;
  longint flipped_fits = 0;

  function automatic bit fits(input longint first_sum, input int word);
    longint error;
    error = 16 * first_sum - longint'(word) * ONE;
    return error < ONE && error > -ONE;
  endfunction

  // Reset and wait for the first active edge
  task automatic restart(input logic [3:0] int_part, input logic [23:0] frac, input bit dith);
    watch_p = 1'b0;
    @(posedge ref_clk);
    #1.0;
    rst_n_async  = 1'b0;
    integer_part = int_part;
    fraction     = frac;
    dither_en    = dith;
    repeat (3) @(posedge ref_clk);
    #1.7;
    rst_n_async = 1'b1;
    @(posedge rst_n);
    watch_p = 1'b1;
  endtask

  // Run one case and check range, mean and shaping
  task automatic run_case(input string label, input logic [3:0] int_part,
                          input logic [23:0] frac, input bit dith,
                          input int sweep_step, input bit check_mean);
    longint s1, s2, s1_peak, s2_min, s2_max, total, error, word_error, worst;
    int     out_of_range, low, high, k, value, word, misses, unheld, outside, early_zero, word_min, word_max;
    int     histogram [4];
    real    mean, target, error_ppm;

    $display("---- %s: integer %0d, fraction 0x%06h, dither %0d", label, int_part, frac, dith);
    restart(int_part, frac, dith);

    s1 = 0;
    s2 = 0;
    s1_peak = 0;
    s2_min = 0;
    s2_max = 0;
    total = 0;
    out_of_range = 0;
    foreach (histogram[i]) histogram[i] = 0;
    low  = (int_part - 1 < 8) ? 8 : int_part - 1;
    high = (int_part + 2 > 15) ? 15 : int_part + 2;

    for (k = 0; k < CYCLES; k++) begin
      @(negedge ref_clk);

      // Sweep the word as the spreading triangle would
      if (sweep_step != 0) begin
        if (k < CYCLES / 2)
          fraction = fraction - sweep_step;
        else
          fraction = fraction + sweep_step;
      end
      inputs[k] = longint'(fraction) + longint'(dither_en & dut.lfsr[0]);

      // Sample the word after this falling edge and before the next
      #0.5;
      words_after_fall[k] = int'($signed(qnc));

      @(posedge ref_clk);
      #0.1;
      words_before_fall[k] = int'($signed(qnc));
      value = int'(divide) - int'(int_part);
      carries[k] = value;
      if (int'(divide) < low || int'(divide) > high)
        out_of_range++;
      if (value >= -1 && value <= 2)
        histogram[value + 1]++;

      // Double sum of the output error is minus the second residue
      if (k >= LATENCY) begin
        error = longint'(value) * ONE - inputs[k - LATENCY];
        s1 += error;
        s2 += s1;
        total += value;
        if (s1 > s1_peak) s1_peak = s1;
        if (-s1 > s1_peak) s1_peak = -s1;
        if (s2 < s2_min) s2_min = s2;
        if (s2 > s2_max) s2_max = s2;
      end
      first_sums[k] = s1;
    end

    // Sample the words of the last two divide values
    for (k = CYCLES; k < CYCLES + 2; k++) begin
      @(negedge ref_clk);
      #0.5;
      words_after_fall[k] = int'($signed(qnc));
      @(posedge ref_clk);
      #0.1;
      words_before_fall[k] = int'($signed(qnc));
    end

    // Judge the word of divide value k from the second falling edge after its rising edge to the third
    misses = 0;
    unheld = 0;
    outside = 0;
    worst = 0;
    word_min = 0;
    word_max = 0;
    for (k = 0; k < CYCLES; k++) begin
      word = words_after_fall[k + 2];
      word_error = 16 * first_sums[k] - longint'(word) * ONE;
      if (word_error < 0) word_error = -word_error;
      if (word_error > worst) worst = word_error;
      if (!fits(first_sums[k], word)) misses++;
      if (words_before_fall[k + 2] != word) unheld++;
      if (word < -15 || word > 15) outside++;
      if (word < word_min) word_min = word;
      if (word > word_max) word_max = word;
      qnc_checked++;
      if (k > 0 && fits(first_sums[k], words_after_fall[k + 1])) early_fits++;
      if (k < CYCLES - 1 && fits(first_sums[k], words_after_fall[k + 3])) late_fits++;
      if (fits(first_sums[k], -word)) flipped_fits++;
    end
    early_zero = 0;
    for (k = 0; k < 2; k++)
      if (words_after_fall[k] != 0 || words_before_fall[k] != 0) early_zero++;

    check({label, ": range"}, out_of_range == 0,
          $sformatf("%0d of %0d outside N %0d..%0d", out_of_range, CYCLES, low, high));
    check({label, ": first sum bounded"}, s1_peak < ONE,
          $sformatf("peak %.4f LSB of N", real'(s1_peak) / real'(ONE)));
    check({label, ": second sum in (-1, 0]"}, s2_min > -ONE && s2_max <= 0,
          $sformatf("%.4f to %.4f", real'(s2_min) / real'(ONE), real'(s2_max) / real'(ONE)));
    check({label, ": qnc within one step of 16 x first sum"}, misses == 0,
          $sformatf("%0d of %0d words miss, worst %.6f", misses, CYCLES, real'(worst) / real'(ONE)));
    check({label, ": qnc held to the next falling edge"}, unheld == 0,
          $sformatf("%0d of %0d words change before it", unheld, CYCLES));
    check({label, ": qnc in -15..+15"}, outside == 0,
          $sformatf("%0d outside, words %0d to %0d", outside, word_min, word_max));
    check({label, ": qnc 0 from release to the first word"}, early_zero == 0,
          $sformatf("%0d of 2 cycles nonzero", early_zero));

    if (check_mean) begin
      mean = real'(total) / real'(CYCLES - LATENCY) + real'(int_part);
      target = real'(int_part) + real'(frac) / real'(ONE);
      error_ppm = (mean - target) / target * 1.0e6;
      check({label, ": mean N"}, error_ppm < 1.5 && error_ppm > -1.5,
            $sformatf("%.7f against %.7f (%.3f ppm)", mean, target, error_ppm));
    end

    if (frac == 24'h555555 && dith)
      check({label, ": full carry range"}, histogram[0] > 0 && histogram[3] > 0,
            $sformatf("-1:%0d 0:%0d 1:%0d 2:%0d", histogram[0], histogram[1],
                      histogram[2], histogram[3]));
  endtask

  // Lowest share of cycles where the output differs from itself a period back
  function automatic real least_change();
    int  changes, period, k;
    real share, lowest;
    lowest = 1.0;
    for (period = 1; period <= MAX_PERIOD; period++) begin
      changes = 0;
      for (k = period; k < CYCLES; k++)
        if (carries[k] != carries[k - period])
          changes++;
      share = real'(changes) / real'(CYCLES - period);
      if (share < lowest)
        lowest = share;
    end
    return lowest;
  endfunction

  // Write the divide values of one word, one a line, for the filter's design script
  task automatic dump_divides(input string path);
    int          handle, cycles, whole;
    logic [23:0] frac;
    if (!$value$plusargs("integer=%d", whole) || !$value$plusargs("fraction=%h", frac)
        || !$value$plusargs("cycles=%d", cycles))
      $fatal(1, "dump needs +integer, +fraction and +cycles");
    handle = $fopen(path, "w");
    if (handle == 0)
      $fatal(1, "cannot write %s", path);
    #0.2;
    rst_n_async = 1'b0;
    restart(whole[3:0], frac, 1'b1);
    repeat (cycles) begin
      @(posedge ref_clk);
      #0.1;
      $fdisplay(handle, "%0d", divide);
    end
    $fclose(handle);
  endtask

  initial begin
    real     share;
    realtime released, first_high;
    string   dump_path;

    if ($value$plusargs("dump=%s", dump_path)) begin
      dump_divides(dump_path);
      $finish(0);
    end

    $display("mash2 testbench, %0d cycles a case", CYCLES);

    // Power-up reset, before any clock edge
    #0.2;
    rst_n_async = 1'b0;
    #0.8;
    check("reset: outputs known before a clock",
          !unknown({divide, p, rst_n}),
          $sformatf("divide %0d, p %0d, rst_n %b", divide, p, rst_n));
    check("reset: outputs at reset value", divide == 4'd13 && p == 3'd5 && rst_n == 1'b0,
          $sformatf("divide %0d, p %0d", divide, p));
    check("reset: qnc 0 before a clock", qnc === 5'd0, $sformatf("qnc %b", qnc));

    // Synchronous release on the second rising edge
    repeat (4) @(posedge ref_clk);
    #1.7;
    rst_n_async = 1'b1;
    released = $realtime;
    @(posedge rst_n);
    first_high = $realtime;
    check("reset: release after two rising edges",
          first_high - released > 2.0 * HALF_PERIOD && first_high - released < 4.0 * HALF_PERIOD,
          $sformatf("%.3f ns after rst_n_async rose", first_high - released));

    // Ratios of the whole range
    run_case("13 + 1/3, dither",     4'd13, 24'h555555, 1'b1, 0, 1'b1);
    run_case("13 + 1/3, no dither",  4'd13, 24'h555555, 1'b0, 0, 1'b1);

    // Limit cycles at simple fractions, without and with dither
    run_case("13 + 1/2, no dither",  4'd13, 24'h800000, 1'b0, 0, 1'b1);
    share = least_change();
    check("13 + 1/2, no dither: limit cycle seen", share < 0.0005,
          $sformatf("%.3f %% of cycles break the best period <= %0d", 100.0 * share, MAX_PERIOD));
    run_case("13 + 1/2, dither",     4'd13, 24'h800000, 1'b1, 0, 1'b1);
    share = least_change();
    check("13 + 1/2, dither: limit cycle broken", share > 0.002,
          $sformatf("%.3f %% of cycles break the best period <= %0d", 100.0 * share, MAX_PERIOD));
    run_case("13 + 1/4, dither",     4'd13, 24'h400000, 1'b1, 0, 1'b1);
    share = least_change();
    check("13 + 1/4, dither: limit cycle broken", share > 0.002,
          $sformatf("%.3f %% of cycles break the best period <= %0d", 100.0 * share, MAX_PERIOD));

    run_case("12.94",                4'd12, 24'hF0A3D7, 1'b1, 0, 1'b1);
    run_case("13.67",                4'd13, 24'hAB851F, 1'b1, 0, 1'b1);
    run_case("13 + 1 LSB",           4'd13, 24'h000001, 1'b0, 0, 1'b1);
    run_case("13 + full scale",      4'd13, 24'hFFFFFF, 1'b1, 0, 1'b1);
    run_case("13, no fraction",      4'd13, 24'h000000, 1'b0, 0, 1'b1);
    run_case("13 + 1/3, swept word", 4'd13, 24'h555555, 1'b1, 34, 1'b0);

    check("p: changes on the falling edge only", p_off_edge == 0,
          $sformatf("%0d changes off the falling edge", p_off_edge));
    check("p: equals N - 8 of the rising edge before", p_mismatch == 0 && p_checked > 0,
          $sformatf("%0d of %0d falling edges differ", p_mismatch, p_checked));
    check("reset: rst_n moves on rising edges only", rst_off_edge == 0,
          $sformatf("%0d moves off the edge", rst_off_edge));
    check("qnc: changes on the falling edge only", qnc_off_edge == 0,
          $sformatf("%0d changes off the falling edge", qnc_off_edge));
    check("qnc: a word one cycle early misses in most", early_fits * 2 < qnc_checked,
          $sformatf("%0d of %0d words would pass", early_fits, qnc_checked));
    check("qnc: a word one cycle late misses in most", late_fits * 2 < qnc_checked,
          $sformatf("%0d of %0d words would pass", late_fits, qnc_checked));
    check("qnc: a word of the other sign misses in most", flipped_fits * 2 < qnc_checked,
          $sformatf("%0d of %0d words would pass", flipped_fits, qnc_checked));

    // Asynchronous assertion mid-cycle
    @(posedge ref_clk);
    #1.0;
    rst_n_async = 1'b0;
    #0.5;
    check("reset: asserts without a clock edge",
          divide == 4'd13 && p == 3'd5 && rst_n == 1'b0 && $realtime - last_rise < HALF_PERIOD,
          $sformatf("divide %0d, p %0d, rst_n %b", divide, p, rst_n));
    check("reset: qnc cleared without a clock edge", qnc === 5'd0 && $realtime - last_rise < HALF_PERIOD,
          $sformatf("qnc %b", qnc));
    check("reset: no unknown output after power-up", unknown_samples == 0,
          $sformatf("%0d unknown samples", unknown_samples));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(0);
    $finish(0);
  end

endmodule
