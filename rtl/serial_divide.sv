// Serial restoring divider

module serial_divide #(
  parameter int DIVIDEND_WIDTH = 24,
  parameter int DIVISOR_WIDTH  = 16
) (
  input  logic                      clk,
  input  logic                      rst_n,
  input  logic                      start,
  input  logic [DIVIDEND_WIDTH-1:0] dividend,
  input  logic [DIVISOR_WIDTH-1:0]  divisor,
  output logic                      busy,
  output logic                      done,
  output logic [DIVIDEND_WIDTH-1:0] quotient,
  output logic [DIVISOR_WIDTH-1:0]  remainder
);

  localparam int COUNT_WIDTH = $clog2(DIVIDEND_WIDTH + 1);
  localparam logic [COUNT_WIDTH-1:0] BITS = COUNT_WIDTH'(DIVIDEND_WIDTH);

  logic [COUNT_WIDTH-1:0] bits_left;
  logic [DIVISOR_WIDTH:0] partial;
  logic [DIVISOR_WIDTH:0] trial;

  // Bring down the next dividend bit and try the subtraction
  assign partial = {remainder, quotient[DIVIDEND_WIDTH-1]};
  assign trial   = partial - {1'b0, divisor};

  // The quotient register shifts the dividend out as the quotient bits come in
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy      <= 1'b0;
      done      <= 1'b0;
      bits_left <= '0;
      quotient  <= '0;
      remainder <= '0;
    end else if (start) begin
      busy      <= 1'b1;
      done      <= 1'b0;
      bits_left <= BITS;
      quotient  <= dividend;
      remainder <= '0;
    end else if (busy) begin
      if (!trial[DIVISOR_WIDTH]) begin
        remainder <= trial[DIVISOR_WIDTH-1:0];
        quotient  <= {quotient[DIVIDEND_WIDTH-2:0], 1'b1};
      end else begin
        remainder <= partial[DIVISOR_WIDTH-1:0];
        quotient  <= {quotient[DIVIDEND_WIDTH-2:0], 1'b0};
      end
      bits_left <= bits_left - 1'b1;
      if (bits_left == COUNT_WIDTH'(1)) begin
        busy <= 1'b0;
        done <= 1'b1;
      end
    end else begin
      done <= 1'b0;
    end
  end

endmodule
