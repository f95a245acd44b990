// Duty search top for d_cosim
// inputs[3:0] = {start, cmp_out, rst_n, ref_clk}
// outputs[26:0] = {valid, duty_n[7:0], duty_p[7:0], cmp_clk, mon_code[5:0], mon_swap, mon_pol, mon_sel}

module duty_sar_cosim #(
  parameter logic [7:0] SETTLE_PHASE = 8'd10,
  parameter logic [7:0] SETTLE_POL   = 8'd40,
  parameter logic [3:0] SETTLE_SWAP  = 4'd2,
  parameter logic [3:0] SETTLE_STEP  = 4'd2,
  parameter logic [2:0] STEP_BITS    = 3'd3
) (
  input  logic [3:0]  inputs,
  output logic [26:0] outputs
);

  logic       ref_clk, rst_n_async, rst_n, start, cmp_out;
  logic       start_last, request, busy, done, valid;
  logic       mon_sel, mon_pol, mon_swap, cmp_clk;
  logic [5:0] mon_code;
  logic [7:0] duty_p, duty_n;

  // Unpack the input vector
  assign start       = inputs[3];
  assign cmp_out     = inputs[2];
  assign rst_n_async = inputs[1];
  assign ref_clk     = inputs[0];

  reset_sync synchroniser (
    .clk         (ref_clk),
    .rst_n_async (rst_n_async),
    .rst_n       (rst_n)
  );

  // Take start at its rising edge, so that a held level starts one reading
  assign request = start && !start_last;

  // Hold valid from the end of a reading to the next accepted start
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      start_last <= 1'b0;
      valid      <= 1'b0;
    end else begin
      start_last <= start;
      if (request && !busy)
        valid <= 1'b0;
      else if (done)
        valid <= 1'b1;
    end
  end

  duty_sar search (
    .ref_clk      (ref_clk),
    .rst_n        (rst_n),
    .start        (request),
    .settle_phase (SETTLE_PHASE),
    .settle_pol   (SETTLE_POL),
    .settle_swap  (SETTLE_SWAP),
    .settle_step  (SETTLE_STEP),
    .step_bits    (STEP_BITS),
    .cmp_out      (cmp_out),
    .mon_sel      (mon_sel),
    .mon_pol      (mon_pol),
    .mon_swap     (mon_swap),
    .mon_code     (mon_code),
    .cmp_clk      (cmp_clk),
    .duty_p       (duty_p),
    .duty_n       (duty_n),
    .busy         (busy),
    .done         (done)
  );

  // Pack the output vector
  assign outputs = {valid, duty_n, duty_p, cmp_clk, mon_code, mon_swap, mon_pol, mon_sel};

endmodule
