// Routed logic in LOCK

`timescale 1ns / 1fs

module activity_tb;

  localparam realtime REF_PERIOD = 1000.0 / 150.0;
  localparam logic [5:0] STATUS = 6'h10;
  localparam logic [3:0] LOCK = 4'd6;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [5:0]  paddr = 6'd0;
  logic [31:0] pwdata = 32'd0;
  logic        cmp_out = 1'b0;
  logic        ready, div_clk;
  logic [3:0]  fm;
  logic        en, hold, mon_sel, mon_pol, mon_swap, cmp_clk, lock, cal_err, irq, qnc_en;
  logic [1:0]  vsel;
  logic [2:0]  band, p;
  logic [3:0]  icp;
  logic [4:0]  qnc;
  logic [5:0]  mon_code;
  logic [31:0] prdata;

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

  // Stop with a message and a failing status
  task automatic fail(input string message);
    $display("activity: failed: %s", message);
    $fatal(1);
  endtask

  // Read STATUS and check that the loop sits in LOCK without spreading
  task automatic expect_lock(input string when);
    logic [31:0] status;
    apb_read(STATUS, status);
    if (status[3:0] != LOCK || !status[4] || status[5] || status[6])
      fail($sformatf("%s: STATUS is 0x%08h, not LOCK", when, status));
    $display("activity: %s: STATUS 0x%08h, LOCK", when, status);
  endtask

  // Annotate the cells' delays, so that no edge races through the clock tree
  initial begin
    string sdf;
    if ($value$plusargs("sdf=%s", sdf)) begin
      $display("activity: delays from %s", sdf);
      $sdf_annotate(sdf, dut);
    end
  end

  initial begin
    string       vcd;
    int          limit, settle, window, waited;
    realtime     start;

    if (!$value$plusargs("vcd=%s", vcd)) vcd = "activity.vcd";
    if (!$value$plusargs("limit=%d", limit)) limit = 4000;
    if (!$value$plusargs("settle=%d", settle)) settle = 500;
    if (!$value$plusargs("window=%d", window)) window = 3000;

    // Release reset with the registers at their reset values, so spreading is off
    $display("activity: reset released, waiting at most %0d cycles for lock", limit);
    #(2.0 * REF_PERIOD);
    rst_n = 1'b1;
    waited = 0;
    while (lock !== 1'b1 && waited < limit) begin
      @(posedge ref_clk);
      waited++;
    end
    if (lock !== 1'b1)
      fail($sformatf("no lock after %0d cycles", waited));
    $display("activity: lock after %0d cycles", waited);

    // Let the loop settle, then check the state over the bus
    repeat (settle) @(posedge ref_clk);
    expect_lock("before the window");

    // Dump the logic alone over the window, with the bus quiet
    repeat (10) @(posedge ref_clk);
    #(REF_PERIOD / 4.0);
    start = $realtime;
    $dumpfile(vcd);
    $dumpvars(2, dut);
    $display("activity: window of %0d cycles from %.3f us into %s", window, start / 1000.0, vcd);
    repeat (window) begin
      #(REF_PERIOD);
      if (lock !== 1'b1)
        fail($sformatf("lock lost at %.3f us", $realtime / 1000.0));
    end

    // End at the window's close, because $dumpoff would write every net as x
    $display("activity: lock held over the window");
    $dumpflush;
    $finish;
  end

endmodule
