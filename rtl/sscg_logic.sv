// Spread-spectrum clock generator logic

module sscg_logic (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        ready,
  input  logic [3:0]  fm,
  input  logic        div_clk,
  input  logic        cmp_out,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [31:0] pwdata,
  output logic        en,
  output logic [1:0]  vsel,
  output logic        hold,
  output logic [2:0]  band,
  output logic [3:0]  icp,
  output logic [2:0]  p,
  output logic        mon_sel,
  output logic        mon_pol,
  output logic        mon_swap,
  output logic [5:0]  mon_code,
  output logic        cmp_clk,
  output logic [31:0] prdata,
  output logic        lock,
  output logic        cal_err,
  output logic        irq,
  output logic [4:0]  qnc,
  output logic        qnc_en
);

  logic        rst_n_sync;
  logic        enable, recal, spread_en, manual, dither_en, qnc_enable;
  logic [2:0]  manual_band;
  logic [3:0]  manual_icp;
  logic [27:0] word, ratio;
  logic [23:0] depth;
  logic [14:0] half_period;
  logic [7:0]  band_settle, level_settle, vco_wait, return_wait, bias_timeout;
  logic [15:0] close_timeout;
  logic [4:0]  window_log2;
  logic        monitor_restart;
  // N is 8 to 15, so its top bit is always set and never read
  /* verilator lint_off UNUSEDSIGNAL */
  logic [3:0]  divide;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [2:0]  divide_delay [5];
  logic [3:0]  divide_counted;
  logic [4:0]  advance;
  logic        advance_bad;
  logic        comparator;
  logic        duty_start, duty_busy, duty_done;
  logic [7:0]  settle_phase, settle_pol;
  logic [3:0]  settle_swap, settle_step;
  logic [2:0]  step_bits;
  logic [7:0]  duty_p, duty_n;

  logic        searching, search_start, search_clear, search_done, search_failed;
  logic [3:0]  search_cause, search_icp;
  logic [2:0]  search_band;
  logic [1:0]  search_vsel;
  logic [11:0] final_count, other_count, gain_count, far_count;
  logic        high_side;

  logic        lock_enable, lock_detected, lock_lost;
  logic [7:0]  lock_difference;
  logic        spread_run, spread_clear, spread_active;
  logic        counting;
  logic [3:0]  state;
  logic [5:0]  cause;
  logic [2:0]  cal_band;
  logic [3:0]  cal_icp;
  logic        lock_event, cal_err_event, lock_lost_event;
  logic signed [20:0] error_ppm;
  logic        freq_valid;

  reset_sync reset_synchroniser (
    .clk         (ref_clk),
    .rst_n_async (rst_n),
    .rst_n       (rst_n_sync)
  );

  regs registers (
    .ref_clk         (ref_clk),
    .rst_n           (rst_n_sync),
    .psel            (psel),
    .penable         (penable),
    .pwrite          (pwrite),
    .paddr           (paddr),
    .pwdata          (pwdata),
    .prdata          (prdata),
    .enable          (enable),
    .recal           (recal),
    .spread_en       (spread_en),
    .manual          (manual),
    .dither_en       (dither_en),
    .qnc_enable      (qnc_enable),
    .manual_band     (manual_band),
    .manual_icp      (manual_icp),
    .word            (word),
    .depth           (depth),
    .half_period     (half_period),
    .band_settle     (band_settle),
    .level_settle    (level_settle),
    .vco_wait        (vco_wait),
    .return_wait     (return_wait),
    .bias_timeout    (bias_timeout),
    .close_timeout   (close_timeout),
    .window_log2     (window_log2),
    .monitor_restart (monitor_restart),
    .duty_start      (duty_start),
    .settle_phase    (settle_phase),
    .settle_pol      (settle_pol),
    .settle_swap     (settle_swap),
    .settle_step     (settle_step),
    .step_bits       (step_bits),
    .irq             (irq),
    .state           (state),
    .lock            (lock),
    .cal_err         (cal_err),
    .spreading       (spread_active),
    .freq_valid      (freq_valid),
    .comparator      (comparator),
    .cause           (cause),
    .cal_band        (cal_band),
    .cal_icp         (cal_icp),
    .band            (band),
    .icp             (icp),
    .final_count     (final_count),
    .other_count     (other_count),
    .gain_count      (gain_count),
    .far_count       (far_count),
    .high_side       (high_side),
    .error_ppm       (error_ppm),
    .lock_difference (lock_difference),
    .duty_p          (duty_p),
    .duty_n          (duty_n),
    .duty_busy       (duty_busy),
    .duty_done       (duty_done),
    .lock_lost_event (lock_lost_event),
    .cal_err_event   (cal_err_event),
    .johnson_event   (advance_bad && counting),
    .lock_event      (lock_event)
  );

  seq sequencer (
    .ref_clk         (ref_clk),
    .rst_n           (rst_n_sync),
    .enable          (enable),
    .recal           (recal),
    .manual          (manual),
    .spread_en       (spread_en),
    .ready           (ready),
    .vco_wait        (vco_wait),
    .return_wait     (return_wait),
    .bias_timeout    (bias_timeout),
    .close_timeout   (close_timeout),
    .manual_band     (manual_band),
    .manual_icp      (manual_icp),
    .search_done     (search_done),
    .search_failed   (search_failed),
    .search_cause    (search_cause),
    .search_band     (search_band),
    .search_vsel     (search_vsel),
    .search_icp      (search_icp),
    .lock_detected   (lock_detected),
    .lock_lost       (lock_lost),
    .spread_active   (spread_active),
    .en              (en),
    .vsel            (vsel),
    .hold            (hold),
    .band            (band),
    .icp             (icp),
    .searching       (searching),
    .search_start    (search_start),
    .search_clear    (search_clear),
    .lock_enable     (lock_enable),
    .spread_run      (spread_run),
    .spread_clear    (spread_clear),
    .counting        (counting),
    .state           (state),
    .lock            (lock),
    .cal_err         (cal_err),
    .cause           (cause),
    .cal_band        (cal_band),
    .cal_icp         (cal_icp),
    .lock_event      (lock_event),
    .cal_err_event   (cal_err_event),
    .lock_lost_event (lock_lost_event)
  );

  ssc_tri triangle (
    .ref_clk     (ref_clk),
    .rst_n       (rst_n_sync),
    .run         (spread_run),
    .clear       (spread_clear),
    .word        (word),
    .depth       (depth),
    .half_period (half_period),
    .ratio       (ratio),
    .active      (spread_active)
  );

  mash2 modulator (
    .ref_clk      (ref_clk),
    .rst_n        (rst_n_sync),
    .integer_part (ratio[27:24]),
    .fraction     (ratio[23:0]),
    .dither_en    (dither_en),
    .divide       (divide),
    .p            (p),
    .qnc          (qnc)
  );

  // Drive the cancelling enable from a flop on the reference
  always_ff @(posedge ref_clk or negedge rst_n_sync) begin
    if (!rst_n_sync)
      qnc_en <= 1'b1;
    else
      qnc_en <= qnc_enable;
  end

  fmon_count prescaler_count (
    .ref_clk      (ref_clk),
    .rst_n        (rst_n_sync),
    .fm           (fm),
    .advance      (advance),
    .advance_bad  (advance_bad)
  );

  // Delay N by five cycles to line it up with the advance over the same divider cycle
  // divide leaves mash2 at rising edge k, the divider runs that ratio from edge k + 1 to k + 2,
  // and the advance over that interval reaches fmon_count's output at edge k + 5. N lies in 8 to 15,
  // so only its low three bits are delayed.
  always_ff @(posedge ref_clk or negedge rst_n_sync) begin
    if (!rst_n_sync) begin
      for (int stage = 0; stage < 5; stage++)
        divide_delay[stage] <= 3'd5;
    end else begin
      divide_delay[0] <= divide[2:0];
      for (int stage = 1; stage < 5; stage++)
        divide_delay[stage] <= divide_delay[stage - 1];
    end
  end

  assign divide_counted = {1'b1, divide_delay[4]};

  // Search to 14 fractional bits, which leaves under 0.03 counts over the longest window
  band_search search (
    .ref_clk      (ref_clk),
    .rst_n        (rst_n_sync),
    .run          (searching),
    .start        (search_start),
    .clear        (search_clear),
    .word         (word[27:10]),
    .depth        (depth[23:10]),
    .advance      (advance),
    .advance_bad  (advance_bad),
    .band_settle  (band_settle),
    .level_settle (level_settle),
    .band         (search_band),
    .vsel         (search_vsel),
    .done         (search_done),
    .failed       (search_failed),
    .cause        (search_cause),
    .icp          (search_icp),
    .final_count  (final_count),
    .other_count  (other_count),
    .gain_count   (gain_count),
    .far_count    (far_count),
    .high_side    (high_side)
  );

  lock_det lock_detector (
    .ref_clk         (ref_clk),
    .rst_n           (rst_n_sync),
    .enable          (lock_enable),
    .div_clk         (div_clk),
    .p1              (p[1]),
    .advance         (advance),
    .advance_bad     (advance_bad),
    .divide          (divide_counted),
    .lock            (lock_detected),
    .lock_lost       (lock_lost),
    .last_difference (lock_difference)
  );

  freq_mon frequency_monitor (
    .ref_clk     (ref_clk),
    .rst_n       (rst_n_sync),
    .advance     (advance),
    .advance_bad (advance_bad),
    .divide      (divide_counted),
    .word        (word),
    .window_log2 (window_log2),
    .restart     (monitor_restart),
    .error_ppm   (error_ppm),
    .valid       (freq_valid)
  );

  // Synchronise the comparator for the status register
  sync2 comparator_synchroniser (
    .clk      (ref_clk),
    .rst_n    (rst_n_sync),
    .async_in (cmp_out),
    .sync_out (comparator)
  );

  duty_sar duty_search (
    .ref_clk      (ref_clk),
    .rst_n        (rst_n_sync),
    .start        (duty_start),
    .settle_phase (settle_phase),
    .settle_pol   (settle_pol),
    .settle_swap  (settle_swap),
    .settle_step  (settle_step),
    .step_bits    (step_bits),
    .cmp_out      (cmp_out),
    .mon_sel      (mon_sel),
    .mon_pol      (mon_pol),
    .mon_swap     (mon_swap),
    .mon_code     (mon_code),
    .cmp_clk      (cmp_clk),
    .duty_p       (duty_p),
    .duty_n       (duty_n),
    .busy         (duty_busy),
    .done         (duty_done)
  );

endmodule
