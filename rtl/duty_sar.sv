// Chopped duty-cycle search

module duty_sar (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [7:0] settle_phase,
  input  logic [7:0] settle_pol,
  input  logic [3:0] settle_swap,
  input  logic [3:0] settle_step,
  input  logic [2:0] step_bits,
  input  logic       cmp_out,
  output logic       mon_sel,
  output logic       mon_pol,
  output logic       mon_swap,
  output logic [5:0] mon_code,
  output logic       cmp_clk,
  output logic [7:0] duty_p,
  output logic [7:0] duty_n,
  output logic       busy,
  output logic       done
);

  localparam logic [5:0] MIDDLE = 6'd32;

  typedef enum logic [1:0] {IDLE, SETTLE, TRIAL} state_t;

  state_t     state;
  logic [2:0] bit_index, next_bit;
  logic [1:0] step;
  logic [7:0] wait_left, next_wait, change_wait;
  logic [7:0] difference, base, total;
  logic       decision, last_trial, last_search;
  logic [5:0] kept;
  logic       search_clk;

  // Stop the clock outside a reading; done must still fall after the last search
  clock_gate gate (
    .clk       (ref_clk),
    .rst_n     (rst_n),
    .enable    (start || state != IDLE || done),
    .gated_clk (search_clk)
  );

  sync2 comparator_synchroniser (
    .clk      (search_clk),
    .rst_n    (rst_n),
    .async_in (cmp_out),
    .sync_out (decision)
  );

  // Keep the trial bit on a high decision
  assign kept = decision ? mon_code : mon_code & ~(6'd1 << bit_index);

  // Add the straight searches of a phase and subtract the inverted ones
  assign base  = mon_pol || mon_swap ? difference : 8'd0;
  assign total = mon_pol ? base - {2'b00, kept} : base + {2'b00, kept};

  assign next_bit    = bit_index - 3'd1;
  assign last_trial  = bit_index == 3'd0;
  assign last_search = mon_sel && mon_pol && !mon_swap;

  // Pick the wait for the next configuration: (pol, swap) steps 00, 01, 11, 10 in each phase
  always_comb begin
    case ({mon_pol, mon_swap})
      2'b01:   change_wait = settle_pol;
      2'b10:   change_wait = settle_phase;
      default: change_wait = {4'd0, settle_swap};
    endcase
  end

  // Wait before the comparator clock: the change's wait ahead of bit 5, settle_step ahead of large steps
  always_comb begin
    if (state == IDLE)
      next_wait = settle_phase;
    else if (last_trial)
      next_wait = change_wait;
    else if (next_bit >= step_bits)
      next_wait = {4'd0, settle_step};
    else
      next_wait = 8'd0;
  end

  assign busy = state != IDLE;

  // A trial: code at edge A, cmp_clk high from A + 1 + w to A + 2 + w, the synchroniser's output
  // taken at A + 4 + w. A start waits settle_phase too, because a reading ends on phase n and a new
  // start can follow at once.
  always_ff @(posedge search_clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      bit_index  <= 3'd5;
      step       <= 2'd0;
      wait_left  <= 8'd0;
      difference <= 8'd0;
      mon_sel    <= 1'b0;
      mon_pol    <= 1'b0;
      mon_swap   <= 1'b0;
      mon_code   <= MIDDLE;
      cmp_clk    <= 1'b0;
      duty_p     <= 8'd0;
      duty_n     <= 8'd0;
      done       <= 1'b0;
    end else begin
      done    <= 1'b0;
      cmp_clk <= state == TRIAL && step == 2'd0;

      case (state)
        IDLE:
          if (start) begin
            bit_index <= 3'd5;
            step      <= 2'd0;
            wait_left <= next_wait;
            if (next_wait == 8'd0)
              state <= TRIAL;
            else
              state <= SETTLE;
          end

        SETTLE: begin
          wait_left <= wait_left - 8'd1;
          if (wait_left == 8'd1)
            state <= TRIAL;
        end

        default: begin
          step <= step + 2'd1;
          if (step == 2'd3) begin
            wait_left <= next_wait;
            if (next_wait != 8'd0)
              state <= SETTLE;

            if (!last_trial) begin
              mon_code  <= kept | 6'd1 << next_bit;
              bit_index <= next_bit;
            end else begin
              mon_code   <= MIDDLE;
              bit_index  <= 3'd5;
              difference <= total;

              // Step to the next configuration, and store a phase after its fourth search
              case ({mon_pol, mon_swap})
                2'b00:   mon_swap <= 1'b1;
                2'b01:   mon_pol  <= 1'b1;
                2'b11:   mon_swap <= 1'b0;
                default: begin
                  mon_pol <= 1'b0;
                  mon_sel <= !mon_sel;
                  if (mon_sel)
                    duty_n <= total;
                  else
                    duty_p <= total;
                end
              endcase

              if (last_search) begin
                done  <= 1'b1;
                state <= IDLE;
              end
            end
          end
        end
      endcase
    end
  end

endmodule
