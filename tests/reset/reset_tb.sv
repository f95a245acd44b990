// Reset test of the logic top

`timescale 1ns / 1fs

module reset_tb;

  localparam realtime REF_PERIOD = 1000.0 / 150.0;
  localparam int      OUTPUT_BITS = 65;

  // Every input starts unknown and stays so while reset is first asserted
  bit          inputs_known = 1'b0;
  bit          clock_running = 1'b0;
  logic        clock = 1'b0;
  logic        ref_clk, rst_n;
  logic        ready, div_clk, cmp_out;
  logic [3:0]  fm;
  logic        psel, penable, pwrite;
  logic [5:0]  paddr;
  logic [31:0] pwdata;
  logic        ready_model, div_model, cmp_model = 1'b0;
  logic [3:0]  fm_model;
  logic        psel_drive = 1'b0, penable_drive = 1'b0, pwrite_drive = 1'b0;
  logic [5:0]  paddr_drive = 6'd0;
  logic [31:0] pwdata_drive = 32'd0;
  logic        rst_drive = 1'bx;

  logic        en, hold, mon_sel, mon_pol, mon_swap, cmp_clk, lock, cal_err, irq, qnc_en;
  logic [1:0]  vsel;
  logic [2:0]  band, p;
  logic [3:0]  icp;
  logic [4:0]  qnc;
  logic [5:0]  mon_code;
  logic [31:0] prdata;

  always #(REF_PERIOD / 2.0) if (clock_running) clock = ~clock;

  assign ref_clk = clock_running ? clock : 1'bx;
  assign rst_n   = rst_drive;
  assign ready   = inputs_known ? ready_model : 1'bx;
  assign fm      = inputs_known ? fm_model : 4'bxxxx;
  assign div_clk = inputs_known ? div_model : 1'bx;
  assign cmp_out = inputs_known ? cmp_model : 1'bx;
  assign psel    = inputs_known ? psel_drive : 1'bx;
  assign penable = inputs_known ? penable_drive : 1'bx;
  assign pwrite  = inputs_known ? pwrite_drive : 1'bx;
  assign paddr   = inputs_known ? paddr_drive : 6'bx;
  assign pwdata  = inputs_known ? pwdata_drive : 32'bx;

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
    .ref_clk (clock),
    .en      (en === 1'b1),
    .vsel    (vsel),
    .hold    (hold === 1'b1),
    .band    (band),
    .icp     (icp),
    .p       (p),
    .ready   (ready_model),
    .fm      (fm_model),
    .div_clk (div_model)
  );

  // Compare the string's tap with a fixed level for each phase, mirrored when inverted
  always @(posedge cmp_clk) begin
    #1.1;
    cmp_model = mon_code < (mon_sel ^ mon_pol ? 6'd41 : 6'd23);
  end

  // Check every output bit half a nanosecond after each reference edge once reset is asserted
  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] ever_unknown = '0;
  bit      checking = 1'b0;
  longint  samples = 0;
  longint  unknown_samples = 0;

  assign outputs = {en, vsel, hold, band, icp, p, mon_sel, mon_pol, mon_swap, mon_code, cmp_clk, prdata,
                    lock, cal_err, irq, qnc, qnc_en};

  task automatic sample();
    samples++;
    for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
        ever_unknown[bit_index] = 1'b1;
        unknown_samples++;
      end
  endtask

  always @(clock) if (checking) #0.5 sample();
  initial begin
    #0.5;
    forever begin
      #1.0;
      if (checking && !clock_running) sample();
    end
  end

  // Drive the register bus through setup and access cycles
  task automatic apb(input bit write, input logic [5:0] address, input logic [31:0] data);
    @(posedge clock);
    #0.2;
    psel_drive = 1'b1;
    pwrite_drive = write;
    paddr_drive = address;
    pwdata_drive = data;
    @(posedge clock);
    #0.2;
    penable_drive = 1'b1;
    @(posedge clock);
    #0.2;
    psel_drive = 1'b0;
    penable_drive = 1'b0;
    pwrite_drive = 1'b0;
  endtask

  task automatic read_all();
    for (int index = 0; index < 16; index++)
      apb(1'b0, 6'(index * 4), 32'd0);
  endtask

  // Assert reset with the inputs unknown, then release it with known inputs
  task automatic reset_with_unknown_inputs(input string label);
    $display("%s: inputs unknown, reset asserted", label);
    inputs_known = 1'b0;
    rst_drive = 1'b0;
    checking = 1'b1;
    #(20.0 * REF_PERIOD);
    $display("%s: inputs known, reset still asserted", label);
    inputs_known = 1'b1;
    #(10.0 * REF_PERIOD);
    $display("%s: reset released", label);
    @(posedge clock);
    #1.3;
    rst_drive = 1'b1;
  endtask

  initial begin
    int waited;
    $display("reset test of sscg_logic, %0d output bits", OUTPUT_BITS);

    // Everything unknown, then reset asserted before any clock edge
    #20.0;
    $display("power-up: every input unknown, clock stopped");
    rst_drive = 1'b0;
    checking = 1'b1;
    #20.0;
    $display("power-up: clock started, inputs still unknown");
    clock_running = 1'b1;
    #(20.0 * REF_PERIOD);
    inputs_known = 1'b1;
    #(10.0 * REF_PERIOD);
    @(posedge clock);
    #1.3;
    $display("power-up: reset released");
    rst_drive = 1'b1;

    // Run the sequence from reset to lock with bus traffic
    waited = 0;
    while (dut.state != 4'd6 && waited < 3000) begin
      @(posedge clock);
      waited++;
    end
    $display("sequence: state %0d after %0d cycles, lock %b, cal_err %b", dut.state, waited, lock, cal_err);
    read_all();
    apb(1'b1, 6'h34, 32'd8);
    apb(1'b1, 6'h00, 32'h0000_8435);
    repeat (600) @(posedge clock);
    read_all();
    apb(1'b1, 6'h00, 32'h0000_8431);
    repeat (400) @(posedge clock);
    $display("sequence: spreading on and off, state %0d", dut.state);

    // Read the duty cycle once, then start again and reset in the middle of the reading, phase p inverted
    apb(1'b1, 6'h38, 32'h2802_0A27);
    repeat (400) @(posedge clock);
    read_all();
    $display("duty search: p %0d, n %0d, valid %b", $signed(dut.duty_p), $signed(dut.duty_n),
             dut.registers.duty_valid);
    apb(1'b1, 6'h38, 32'h2802_0A27);
    repeat (110) @(posedge clock);
    $display("duty search: busy %b, pol %b, code %0d at the second reset", dut.duty_busy, mon_pol, mon_code);

    // Reset again in lock with cancellation off, with the inputs unknown during reset
    apb(1'b1, 6'h00, 32'h0000_8411);
    repeat (4) @(posedge clock);
    $display("sequence: cancellation off, qnc_en %b", qnc_en);
    reset_with_unknown_inputs("second reset");
    waited = 0;
    while (dut.state != 4'd6 && waited < 3000) begin
      @(posedge clock);
      waited++;
    end
    read_all();
    $display("sequence: state %0d after %0d cycles, lock %b", dut.state, waited, lock);

    // Reset in the middle of calibration
    apb(1'b1, 6'h00, 32'h0000_8433);
    repeat (250) @(posedge clock);
    apb(1'b1, 6'h38, 32'h2802_0A27);
    repeat (50) @(posedge clock);
    $display("third reset: during calibration, state %0d", dut.state);
    reset_with_unknown_inputs("third reset");
    repeat (400) @(posedge clock);
    read_all();

    checking = 1'b0;
    $display("checked %0d samples of %0d output bits, %0d unknown bit samples", samples, OUTPUT_BITS,
             unknown_samples);
    for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
      if (ever_unknown[bit_index])
        $display("unknown: output bit %0d of the concatenation", bit_index);
    $display("unknown_outputs = %0d", $countones(ever_unknown));
    $display("outputs_checked = %0d", OUTPUT_BITS);
    $finish(0);
  end

endmodule
