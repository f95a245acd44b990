// MASH 1-1 modulator

module mash2 #(
  parameter logic [3:0]  RESET_DIVIDE = 4'd13,
  parameter logic [14:0] DITHER_SEED  = 15'h2B5D
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic [3:0]  integer_part,
  input  logic [23:0] fraction,
  input  logic        dither_en,
  output logic [3:0]  divide,
  output logic [2:0]  p,
  output logic [4:0]  qnc
);

  logic [14:0] lfsr;
  logic [23:0] acc1, acc2;
  logic        carry1, carry1_last, carry2, carry2_last;
  logic [24:0] sum1, sum2;
  logic signed [2:0] carry_sum;
  logic signed [5:0] divide_next;
  logic [3:0]  level_last, level_before;
  logic [4:0]  qnc_next;

  // Step the dither LFSR (x^15 + x^14 + 1)
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      lfsr <= DITHER_SEED;
    else
      lfsr <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
  end

  // Add into both accumulators
  assign sum1 = {1'b0, acc1} + {1'b0, fraction} + {24'd0, dither_en & lfsr[0]};
  assign sum2 = {1'b0, acc2} + {1'b0, acc1};

  // The second stage adds the registered residue of the first, so carry1 is
  // delayed one more cycle to stay aligned with carry2. This keeps a single
  // 24-bit adder on each path instead of two in series.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      acc1        <= '0;
      acc2        <= '0;
      carry1      <= 1'b0;
      carry1_last <= 1'b0;
      carry2      <= 1'b0;
      carry2_last <= 1'b0;
    end else begin
      acc1        <= sum1[23:0];
      acc2        <= sum2[23:0];
      carry1      <= sum1[24];
      carry1_last <= carry1;
      carry2      <= sum2[24];
      carry2_last <= carry2;
    end
  end

  // Cancel the first stage error
  assign carry_sum = $signed({2'b00, carry1_last}) + $signed({2'b00, carry2})
                   - $signed({2'b00, carry2_last});

  assign divide_next = $signed({2'b00, integer_part}) + {{3{carry_sum[2]}}, carry_sum};

  // Clamp N to the divider's 8 to 15
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      divide <= RESET_DIVIDE;
    else if (divide_next < 6'sd8)
      divide <= 4'd8;
    else if (divide_next > 6'sd15)
      divide <= 4'd15;
    else
      divide <= divide_next[3:0];
  end

  // Retime p on the falling edge. The path from divide is a half-cycle path
  // with no logic, because p = N - 8 is the low three bits of N in 8..15.
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      p <= RESET_DIVIDE[2:0];
    else
      p <= divide[2:0];
  end

  // Difference the second accumulator's top four bits
  // The running sum of N less its input through the divide value of edge k is minus acc2's step from edge
  // k - 2 to edge k - 1. The top bits of those two states are held one and two edges back, and their
  // difference is registered with the next divide value, so that qnc leaves one falling edge after p.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      level_last   <= 4'd0;
      level_before <= 4'd0;
      qnc_next     <= 5'd0;
    end else begin
      level_last   <= acc2[23:20];
      level_before <= level_last;
      qnc_next     <= {1'b0, level_before} - {1'b0, level_last};
    end
  end

  // Retime qnc on the falling edge, a half-cycle path with no logic as for p
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      qnc <= 5'd0;
    else
      qnc <= qnc_next;
  end

endmodule
