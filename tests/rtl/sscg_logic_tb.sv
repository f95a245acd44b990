// Logic top testbench on the behavioural loop

`timescale 1ns / 1fs

module sscg_logic_tb;

  localparam realtime REF_PERIOD = 1000.0 / 150.0;
  localparam real     REF_HZ = 150.0e6;
  localparam real     LSB = 1.0 / 16777216.0;

  localparam logic [5:0] CONTROL      = 6'h00;
  localparam logic [5:0] RATIO        = 6'h04;
  localparam logic [5:0] STATUS       = 6'h10;
  localparam logic [5:0] IRQ_FLAGS    = 6'h14;
  localparam logic [5:0] CODES        = 6'h1C;
  localparam logic [5:0] TIMEOUT      = 6'h24;
  localparam logic [5:0] FREQ_ERROR   = 6'h30;
  localparam logic [5:0] MONITOR      = 6'h34;
  localparam logic [5:0] DUTY_CONTROL = 6'h38;
  localparam logic [5:0] DUTY_RESULT  = 6'h3C;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [5:0]  paddr = 6'd0;
  logic [31:0] pwdata = 32'd0;
  logic        ready, div_clk;
  logic [3:0]  fm;
  logic        en, hold, mon_sel, mon_pol, mon_swap, cmp_clk, lock, cal_err, irq;
  logic [1:0]  vsel;
  logic [2:0]  band, p;
  logic [3:0]  icp;
  logic [5:0]  mon_code;
  logic [31:0] prdata;
  logic [4:0]  qnc;
  logic        qnc_en;
  logic        cmp_out = 1'b0;

  // Monitor phases, the detector chain's error after its polarity stage and the comparator offset,
  // as fractions of vdd
  real duty_high_p = 0.5;
  real duty_high_n = 0.5;
  real duty_chain = 0.0;
  real duty_offset = 0.0;

  `include "check.svh"

  always #(REF_PERIOD / 2.0) ref_clk = ~ref_clk;

  sscg_logic dut (
    .ref_clk  (ref_clk),
    .rst_n    (rst_n),
    .ready    (ready),
    .fm       (fm),
    .div_clk  (div_clk),
    .cmp_out  (cmp_out),
    .psel     (psel),
    .penable  (penable),
    .pwrite   (pwrite),
    .paddr    (paddr),
    .pwdata   (pwdata),
    .en       (en),
    .vsel     (vsel),
    .hold     (hold),
    .band     (band),
    .icp      (icp),
    .p        (p),
    .mon_sel  (mon_sel),
    .mon_pol  (mon_pol),
    .mon_swap (mon_swap),
    .mon_code (mon_code),
    .cmp_clk  (cmp_clk),
    .prdata   (prdata),
    .lock     (lock),
    .cal_err  (cal_err),
    .irq      (irq),
    .qnc      (qnc),
    .qnc_en   (qnc_en)
  );

  analog_model model (
    .ref_clk (ref_clk),
    .en      (en),
    .vsel    (vsel),
    .hold    (hold),
    .band    (band),
    .icp     (icp),
    .p       (p),
    .ready   (ready),
    .fm      (fm),
    .div_clk (div_clk)
  );

  `include "apb.svh"

  // Average and offset as the comparator sees them
  function automatic real duty_level(input bit sel, input bit pol, input bit swap);
    real duty;
    duty = sel ? duty_high_n : duty_high_p;
    return (pol ? 1.0 - duty : duty) + duty_chain + (swap ? -duty_offset : duty_offset);
  endfunction

  function automatic real duty_tap(input int code);
    return 0.40 + 0.20 * code / 63.0;
  endfunction

  // Decide on the rising comparator clock against the string's tap
  always @(posedge cmp_clk) begin
    real seen;
    seen = duty_level(mon_sel, mon_pol, mon_swap);
    #0.9;
    cmp_out = duty_tap(mon_code) < seen;
  end

  // Difference (c00 + c01) - (c11 + c10) that a phase's four searches should give
  function automatic int duty_difference(input bit sel);
    int codes [4];
    for (int index = 0; index < 4; index++) begin
      codes[index] = 0;
      for (int code = 0; code < 64; code++)
        if (duty_tap(code) < duty_level(sel, index[1], index[0])) codes[index] = code;
    end
    return codes[0] + codes[1] - codes[3] - codes[2];
  endfunction

  // Count the cycles of a reading and the polarity changes in it
  int duty_busy_cycles = 0;
  int pol_rises = 0;
  always @(posedge ref_clk) begin
    if (dut.duty_busy) duty_busy_cycles++;
  end
  always @(posedge mon_pol) pol_rises++;

  // Start a reading with a DUTY_CONTROL word and poll DUTY_RESULT until it ends
  task automatic duty_reading(input logic [31:0] control, output logic [31:0] data, output int polls);
    duty_busy_cycles = 0;
    pol_rises = 0;
    apb_write(DUTY_CONTROL, control);
    apb_read(DUTY_RESULT, data);
    polls = 0;
    while (data[16] && polls < 400) begin
      apb_read(DUTY_RESULT, data);
      polls++;
    end
  endtask

  // Check the cancelling word's step in every cycle out of reset
  // Divide value k answers the integer part at its own edge and the fraction and dither of two edges
  // before, and qnc shows its word from the second falling edge after it, so the step of the pin at a
  // rising edge is 16 times N less its input two values back, within two steps of the truncation. A
  // value that the modulator clamps to the divider's 8 to 15 (at an integer part of 14, for example)
  // breaks this on purpose and is counted apart.
  localparam longint ONE = 64'sd1 << 24;
  longint  next_fraction = 0;
  longint  next_integer = 0;
  bit      next_clamped = 1'b0;
  longint  fractions [3] = '{0, 0, 0};
  longint  value_errors [3] = '{0, 0, 0};
  bit      clamped [3] = '{0, 0, 0};
  int      last_word = 0;
  int      qnc_checked = 0;
  int      qnc_clamped = 0;
  int      qnc_misses = 0;
  int      qnc_outside = 0;
  int      qnc_min = 0;
  int      qnc_max = 0;
  int      qnc_changes = 0;
  int      qnc_off_edge = 0;
  realtime last_fall = 0.0;

  always @(negedge ref_clk) begin
    last_fall = $realtime;
    next_fraction = dut.rst_n_sync ? longint'(dut.ratio[23:0]) + longint'(dut.dither_en & dut.modulator.lfsr[0])
                                   : 0;
    next_integer = longint'(dut.ratio[27:24]);
    next_clamped = dut.modulator.divide_next < 6'sd8 || dut.modulator.divide_next > 6'sd15;
  end

  always @(qnc) begin
    qnc_changes++;
    if (dut.rst_n_sync && $realtime != last_fall) qnc_off_edge++;
  end

  always @(posedge ref_clk) begin
    longint step_error;
    int     word;
    #0.1;
    word = int'($signed(qnc));
    fractions[2] = fractions[1];
    fractions[1] = fractions[0];
    fractions[0] = next_fraction;
    value_errors[2] = value_errors[1];
    value_errors[1] = value_errors[0];
    value_errors[0] = dut.rst_n_sync ? longint'(dut.divide) * ONE - next_integer * ONE - fractions[2] : 0;
    clamped[2] = clamped[1];
    clamped[1] = clamped[0];
    clamped[0] = dut.rst_n_sync && next_clamped;
    if (dut.rst_n_sync) begin
      step_error = 16 * value_errors[2] - longint'(word - last_word) * ONE;
      if (clamped[2]) begin
        qnc_clamped++;
      end else begin
        qnc_checked++;
        if (step_error >= 2 * ONE || step_error <= -2 * ONE) qnc_misses++;
      end
      if (word < -15 || word > 15) qnc_outside++;
      if (word < qnc_min) qnc_min = word;
      if (word > qnc_max) qnc_max = word;
    end
    last_word = word;
  end

  // Log each state change with its cycle count
  int      cycle = 0;
  int      entered [16];
  int      spent [16];
  logic [3:0] state_seen = 4'd0;
  bit      hold_seen = 1'b0;
  int      ramp_edges = 0;
  always @(posedge dut.triangle.ramp_clk) ramp_edges++;
  always @(posedge ref_clk) begin
    cycle++;
    if (hold) hold_seen = 1'b1;
    if (dut.state != state_seen) begin
      spent[state_seen] = cycle - entered[state_seen];
      entered[dut.state] = cycle;
      $display("       cycle %6d (%7.3f us): state %0d after %0d cycles in state %0d", cycle,
               real'(cycle) * REF_PERIOD / 1000.0, dut.state, spent[state_seen], state_seen);
      state_seen = dut.state;
    end
  end

  // Frequency error of the core clock against the programmed word
  function automatic real error_ppm(input logic [27:0] target);
    return (model.core_hz / REF_HZ / (real'(target) * LSB) - 1.0) * 1.0e6;
  endfunction

  task automatic wait_state(input logic [3:0] wanted, input int limit, output int waited);
    waited = 0;
    while (dut.state != wanted && waited < limit) begin
      @(posedge ref_clk);
      waited++;
    end
    #0.1;
  endtask

  // Watch lock over a span and count its drops
  task automatic hold_lock(input int cycles, output int drops, output int unlocked);
    bit last;
    drops = 0;
    unlocked = 0;
    last = lock;
    repeat (cycles) begin
      @(posedge ref_clk);
      #0.1;
      if (last && !lock) drops++;
      if (!lock) unlocked++;
      last = lock;
    end
  endtask

  // Request a recalibration and wait for it to end in LOCK, SPREAD or FAULT
  task automatic recalibrate(input logic [31:0] control, input int limit, output int waited);
    apb_write(CONTROL, control | 32'h2);
    while (dut.state == 4'd6 || dut.state == 4'd7 || dut.state == 4'd8) @(posedge ref_clk);
    waited = 0;
    while (!(dut.state == 4'd6 || dut.state == 4'd7 || dut.state == 4'd8) && waited < limit) begin
      @(posedge ref_clk);
      waited++;
    end
    #0.1;
  endtask

  // Read the monitor after a whole window of 2^10 cycles
  task automatic read_monitor(output logic signed [31:0] reading, output bit valid);
    logic [31:0] data;
    apb_write(MONITOR, 32'd10);
    repeat (1100) @(posedge ref_clk);
    apb_read(STATUS, data);
    valid = data[7];
    apb_read(FREQ_ERROR, data);
    reading = data;
  endtask

  task automatic restart();
    @(posedge ref_clk);
    #1.0;
    rst_n = 1'b0;
    #(3.0 * REF_PERIOD);
    rst_n = 1'b1;
  endtask

  initial begin
    logic [31:0] data;
    logic signed [31:0] reading;
    bit          valid;
    int          waited, drops, unlocked, first_in_ppm, k;
    real         ppm;

    $display("sscg_logic testbench on the behavioural loop");
    #(2.0 * REF_PERIOD);
    check("reset: qnc 0 and qnc_en high", qnc === 5'd0 && qnc_en === 1'b1,
          $sformatf("qnc %b, qnc_en %b", qnc, qnc_en));
    rst_n = 1'b1;

    // Lock from reset with no register write
    $display("---- lock from reset, reset values");
    first_in_ppm = -1;
    for (k = 0; k < 2000 && dut.state != 4'd6; k++) begin
      @(posedge ref_clk);
      if (!hold && en && first_in_ppm < 0 && dut.state == 4'd5) begin
        ppm = error_ppm(28'hD555555);
        if (ppm < 100.0 && ppm > -100.0) first_in_ppm = cycle;
      end else if (hold) begin
        first_in_ppm = -1;
      end
    end
    #0.1;
    check("reset: reaches LOCK", dut.state == 4'd6 && lock && !cal_err,
          $sformatf("state %0d at cycle %0d", dut.state, cycle));
    check("reset: bias within 150 cycles", spent[1] <= 150, $sformatf("%0d cycles", spent[1]));
    check("reset: VCO wait 135 cycles", spent[2] == 135, $sformatf("%0d cycles", spent[2]));
    check("reset: calibration within 600 cycles", spent[3] <= 600, $sformatf("%0d cycles", spent[3]));
    check("reset: return wait 135 cycles", spent[4] == 135, $sformatf("%0d cycles", spent[4]));
    check("reset: hold released within 1020 cycles", entered[5] <= 1020,
          $sformatf("cycle %0d (%.2f us)", entered[5], real'(entered[5]) * REF_PERIOD / 1000.0));
    $display("       behavioural loop within 100 ppm at cycle %0d (%.2f us)", first_in_ppm,
             real'(first_in_ppm) * REF_PERIOD / 1000.0);
    apb_read(CODES, data);
    check("reset: codes", data[2:0] == 3'd3 && data[7:4] == 4'd8, $sformatf("band %0d, icp %0d", data[2:0], data[7:4]));
    hold_lock(3000, drops, unlocked);
    check("reset: lock holds", drops == 0 && unlocked == 0, $sformatf("%0d drops", drops));
    check("reset: no interrupt", !irq, "");

    // Frequency monitor in lock
    read_monitor(reading, valid);
    check("monitor: near 0 ppm in lock", valid && reading > -150 && reading < 150,
          $sformatf("%0d ppm, valid %b", reading, valid));

    // Cancellation off and on again by CONTROL.QNC, the word running either way
    $display("---- cancelling enable");
    apb_read(CONTROL, data);
    check("qnc: QNC reads set from reset, qnc_en high", data == 32'h0000_8431 && qnc_en === 1'b1,
          $sformatf("control %08h, qnc_en %b", data, qnc_en));
    apb_write(CONTROL, 32'h0000_8411);
    check("qnc: qnc_en still high in the cycle of the write", qnc_en === 1'b1, "");
    @(posedge ref_clk);
    #0.1;
    check("qnc: qnc_en low one cycle after QNC clears", qnc_en === 1'b0, "");
    apb_read(CONTROL, data);
    check("qnc: QNC reads clear", data == 32'h0000_8411, $sformatf("control %08h", data));
    k = qnc_changes;
    hold_lock(1000, drops, unlocked);
    check("qnc: word runs and lock holds with cancellation off",
          qnc_changes - k > 500 && qnc_en === 1'b0 && drops == 0 && unlocked == 0 && dut.state == 4'd6,
          $sformatf("%0d changes of qnc in 1000 cycles, %0d drops", qnc_changes - k, drops));
    apb_write(CONTROL, 32'h0000_8431);
    @(posedge ref_clk);
    #0.1;
    check("qnc: qnc_en high one cycle after QNC sets", qnc_en === 1'b1, "");

    // Spreading over a full period and back
    $display("---- spreading on for a period, then off");
    apb_write(CONTROL, 32'h0000_8435);
    wait_state(4'd7, 100, waited);
    check("spread: enters SPREAD", dut.state == 4'd7, "");
    hold_lock(4800, drops, unlocked);
    check("spread: lock holds over a period", drops == 0 && unlocked == 0,
          $sformatf("%0d drops, %0d unlocked cycles", drops, unlocked));
    apb_write(CONTROL, 32'h0000_8431);
    wait_state(4'd6, 3000, waited);
    check("spread: back to LOCK after the ramp", dut.state == 4'd6 && dut.ratio == 28'hD555555,
          $sformatf("%0d cycles", waited));
    hold_lock(500, drops, unlocked);
    check("spread: lock kept after spreading", drops == 0 && unlocked == 0, "");

    // R38: spreading turned off at the triangle's bottom, with its clock gated once home
    $display("---- spreading off at the bottom");
    apb_write(CONTROL, 32'h0000_8435);
    wait_state(4'd7, 100, waited);
    wait (dut.triangle.phase == dut.triangle.RISE);
    apb_write(CONTROL, 32'h0000_8431);
    #0.1;
    check("bottom: still in SPREAD while the ramp returns", dut.state == 4'd7 && dut.triangle.active,
          $sformatf("state %0d, ratio %07h", dut.state, dut.ratio));
    wait_state(4'd6, 3000, waited);
    check("bottom: LOCK only once home, at the programmed word", dut.state == 4'd6 &&
          dut.ratio == 28'hD555555 && dut.triangle.home, $sformatf("%0d cycles, ratio %07h", waited, dut.ratio));
    repeat (5) @(posedge ref_clk);
    #0.1;
    ramp_edges = 0;
    repeat (200) @(posedge ref_clk);
    check("bottom: triangle's clock stopped once home", ramp_edges == 0, $sformatf("%0d edges", ramp_edges));
    hold_lock(300, drops, unlocked);
    check("bottom: lock kept", drops == 0 && unlocked == 0, "");

    // Ratios at both ends, by a recalibration
    $display("---- ratio 12.94, recalibrated");
    apb_write(RATIO, 32'h0CF0_A3D7);
    recalibrate(32'h0000_8431, 3000, waited);
    hold_lock(1500, drops, unlocked);
    check("12.94: locks and holds", dut.state == 4'd6 && drops == 0 && unlocked == 0,
          $sformatf("state %0d, %0d drops", dut.state, drops));
    $display("---- ratio 13.67, recalibrated, spreading");
    apb_write(RATIO, 32'h0DAB_851F);
    recalibrate(32'h0000_8435, 3000, waited);
    hold_lock(4800, drops, unlocked);
    check("13.67: locks and holds while spreading", dut.state == 4'd7 && drops == 0 && unlocked == 0,
          $sformatf("state %0d, %0d drops", dut.state, drops));
    apb_write(CONTROL, 32'h0000_8431);
    wait_state(4'd6, 3000, waited);
    apb_write(RATIO, 32'h0D55_5555);
    recalibrate(32'h0000_8431, 3000, waited);

    // Loss of lock when the oscillator jumps
    $display("---- loss of lock");
    apb_write(IRQ_FLAGS, 32'hF);
    model.band_ratio[dut.band] = model.band_ratio[dut.band] * 1.05;
    hold_lock(1200, drops, unlocked);
    check("loss of lock: detected", drops == 1, $sformatf("%0d drops", drops));
    apb_read(IRQ_FLAGS, data);
    check("loss of lock: flag and irq", data[0] && irq, $sformatf("flags %b", data[3:0]));
    model.band_ratio[dut.band] = model.band_ratio[dut.band] / 1.05;

    // R27, R31: a stopped core clock drops lock at once, and the monitor reads invalid
    $display("---- core clock stopped in LOCK");
    recalibrate(32'h0000_8431, 3000, waited);
    apb_write(IRQ_FLAGS, 32'hF);
    apb_write(MONITOR, 32'd10);
    repeat (1100) @(posedge ref_clk);
    model.core_stop = 1'b1;
    hold_lock(40, drops, unlocked);
    check("stopped: lock dropped within 40 cycles", drops == 1 && !lock, $sformatf("%0d unlocked cycles", unlocked));
    repeat (1100) @(posedge ref_clk);
    apb_read(STATUS, data);
    check("stopped: monitor reading invalid", !data[7], $sformatf("status %08h", data));
    apb_read(FREQ_ERROR, data);
    check("stopped: frequency register reads the invalid word", data == 32'h8000_0000, $sformatf("%08h", data));
    apb_read(IRQ_FLAGS, data);
    check("stopped: loss of lock and prescaler flags", data[0] && data[2] && irq, $sformatf("flags %b", data[3:0]));
    model.core_stop = 1'b0;

    // Divider counting wrong: the monitor sees it
    $display("---- prescaler 1/13 fast");
    recalibrate(32'h0000_8431, 3000, waited);
    check("recalibrated after the jump", dut.state == 4'd6, $sformatf("state %0d", dut.state));
    model.fm_factor = 14.0 / 13.0;
    read_monitor(reading, valid);
    check("1/13 fast: monitor reads about +76,900 ppm", valid && reading > 76700 && reading < 77100,
          $sformatf("%0d ppm", reading));
    check("1/13 fast: lock dropped", !lock, "");
    model.fm_factor = 1.0;

    // A target out of reach ends in cal_err
    $display("---- target 1.2 %% above band 7, reach 1.0 %%");
    model.gain_hz_per_v = 0.010 * model.band_ratio[7] * REF_HZ / 0.27;
    apb_write(IRQ_FLAGS, 32'hF);
    apb_write(RATIO, {4'd0, 28'($rtoi(model.band_ratio[7] * 1.012 / LSB))});
    recalibrate(32'h0000_8431, 3000, waited);
    apb_read(STATUS, data);
    check("out of reach: cal_err", cal_err && !lock && data[3:0] == 4'd8 && data[17] == 1'b1,
          $sformatf("status %08h", data));
    repeat (3) @(posedge ref_clk);
    check("out of reach: irq and hold", irq && hold, "");
    hold_lock(2000, drops, unlocked);
    check("out of reach: never locks", unlocked == 2000, "");
    model.gain_hz_per_v = 250.0e6;
    apb_write(RATIO, 32'h0D55_5555);

    // No lock in time ends in cal_err
    $display("---- close timeout");
    model.fm_factor = 1.003;
    apb_write(IRQ_FLAGS, 32'hF);
    recalibrate(32'h0000_8431, 4000, waited);
    apb_read(STATUS, data);
    check("close timeout: cal_err with its cause", cal_err && data[21] == 1'b1, $sformatf("status %08h", data));
    model.fm_factor = 1.0;

    // Manual mode from reset skips the hold
    $display("---- manual mode from reset");
    model.band_ratio[2] = 13.3333 * (1.0 + 0.002);
    restart();
    @(posedge ref_clk);
    #0.1;
    hold_seen = 1'b0;
    apb_write(CONTROL, 32'h0000_8239);
    wait_state(4'd6, 3000, waited);
    check("manual: locks without hold", dut.state == 4'd6 && !hold_seen && band == 3'd2 && icp == 4'd8,
          $sformatf("state %0d, hold seen %b, band %0d, icp %0d", dut.state, hold_seen, band, icp));
    model.band_ratio[2] = 13.3333 * (1.0 - 0.03);

    // Phase window: a static offset between the detector's and the logic's div_clk
    $display("---- phase window");
    apb_write(CONTROL, 32'h0000_8431);
    restart();
    wait_state(4'd6, 3000, waited);
    for (k = 0; k < 4; k++) begin
      model.div_offset_ns = (k == 0) ? 0.3 : (k == 1) ? 0.9 : (k == 2) ? -2.5 : -3.6;
      repeat (600) @(posedge ref_clk);
      hold_lock(800, drops, unlocked);
      $display("       offset %.1f ns: %0d of 800 cycles unlocked", model.div_offset_ns, unlocked);
      if (k == 0 || k == 2)
        check($sformatf("window: %.1f ns keeps lock", model.div_offset_ns), unlocked == 0, "");
      else
        check($sformatf("window: %.1f ns loses lock", model.div_offset_ns), unlocked == 800, "");
      model.div_offset_ns = 0.0;
      repeat (800) @(posedge ref_clk);
    end
    hold_lock(300, drops, unlocked);
    check("window: lock back at zero offset", unlocked == 0, "");

    // A loop stalled 2000 ppm low at the rail never locks
    $display("---- stalled at the rail, 2000 ppm low");
    model.band_ratio[1] = (13.3333 * REF_HZ * 0.998 - model.gain_hz_per_v * (0.57 - model.vtune_min)) / REF_HZ;
    apb_write(IRQ_FLAGS, 32'hF);
    restart();
    @(posedge ref_clk);
    #0.1;
    apb_write(CONTROL, 32'h0000_8139);
    wait_state(4'd8, 3000, waited);
    check("stall: no lock, cal_err at the timeout", dut.state == 4'd8 && cal_err && !lock,
          $sformatf("state %0d after %0d cycles, core clock %.0f ppm", dut.state, waited,
                    error_ppm(28'hD555555)));
    model.band_ratio[1] = 13.3333 * (1.0 - 0.05);
    apb_write(CONTROL, 32'h0000_8431);

    // Enable off and on again
    $display("---- enable off and on");
    apb_write(CONTROL, 32'h0000_8430);
    repeat (3) @(posedge ref_clk);
    #0.1;
    check("disable: OFF with bias off", dut.state == 4'd0 && !en && !hold && !lock, "");
    apb_write(CONTROL, 32'h0000_8431);
    wait_state(4'd6, 3000, waited);
    check("enable: calibrates and locks again", dut.state == 4'd6 && lock, $sformatf("%0d cycles", waited));

    // Duty readings through the registers while locked
    $display("---- duty monitor");
    check("duty: idle outputs", !mon_sel && !mon_pol && !mon_swap && mon_code == 6'd32 && !cmp_clk,
          $sformatf("sel %b pol %b swap %b code %0d cmp_clk %b", mon_sel, mon_pol, mon_swap, mon_code, cmp_clk));
    apb_read(DUTY_CONTROL, data);
    check("duty: reset waits read back", data == 32'h2806_0A20, $sformatf("control %08h", data));
    duty_high_p = 0.4853;
    duty_high_n = 0.5172;
    duty_chain = 7.3 * 0.2 / 63.0;
    duty_offset = -4.0 * 0.2 / 63.0;
    apb_write(DUTY_CONTROL, 32'h2806_0A21);
    apb_read(DUTY_RESULT, data);
    check("duty: busy after the start", data[16] && !data[17], $sformatf("result %08h", data));
    waited = 0;
    while (data[16] && waited < 400) begin
      apb_read(DUTY_RESULT, data);
      waited++;
    end
    check("duty: chain +7.3 and offset -4 steps cancel, 48.53 % and 51.72 %",
          data[17] && !data[16] && $signed(data[7:0]) == duty_difference(1'b0)
          && $signed(data[15:8]) == duty_difference(1'b1) && $signed(data[7:0]) == -18
          && $signed(data[15:8]) == 22,
          $sformatf("result %08h, p %0d n %0d, model %0d %0d", data, $signed(data[7:0]), $signed(data[15:8]),
                    duty_difference(1'b0), duty_difference(1'b1)));
    check("duty: 396 cycles busy at the reset waits, two polarity changes", duty_busy_cycles == 396 && pol_rises == 2,
          $sformatf("%0d cycles, %0d rises of mon_pol", duty_busy_cycles, pol_rises));
    check("duty: lock held through the search", lock && dut.state == 4'd6, "");
    check("duty: idle again", !mon_sel && !mon_pol && !mon_swap && mon_code == 6'd32 && !cmp_clk, "");

    // Written waits: phase 4, pol 12, swap 1, no step wait, and readings at both ends
    duty_high_p = 0.381;
    duty_high_n = 0.5964;
    duty_chain = -2.0 * 0.2 / 63.0;
    duty_offset = 1.5 * 0.2 / 63.0;
    duty_reading(32'h0C01_040D, data, waited);
    check("duty: written waits give 192 + 8 + 24 + 4 cycles", duty_busy_cycles == 228 && data[17],
          $sformatf("%0d cycles, result %08h", duty_busy_cycles, data));
    check("duty: 38.1 % clips to -126, 59.64 % reads the model",
          $signed(data[7:0]) == -126 && $signed(data[15:8]) == duty_difference(1'b1)
          && $signed(data[7:0]) == duty_difference(1'b0),
          $sformatf("p %0d n %0d, model %0d %0d", $signed(data[7:0]), $signed(data[15:8]), duty_difference(1'b0),
                    duty_difference(1'b1)));
    apb_write(DUTY_CONTROL, 32'h2806_0A20);

    // Judge the cancelling word over every cycle of the run
    check("qnc: step is 16 x (N less its input) in every cycle", qnc_misses == 0 && qnc_checked > 50000,
          $sformatf("%0d of %0d cycles miss, %0d clamped values apart", qnc_misses, qnc_checked, qnc_clamped));
    check("qnc: in -15..+15 with both signs", qnc_outside == 0 && qnc_min < 0 && qnc_max > 0,
          $sformatf("%0d outside, words %0d to %0d", qnc_outside, qnc_min, qnc_max));
    check("qnc: changes on the falling edge only", qnc_off_edge == 0,
          $sformatf("%0d changes off the falling edge", qnc_off_edge));

    finish_bench();
  end

endmodule
