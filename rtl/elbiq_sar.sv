// The successive-approximation search and sequencer of ELBIQ's calibration, counted in clock cycles.

module elbiq_sar #(
    parameter int SETTLE_CYCLES = 52,  // replica, SC node and bias after reset release: the CDBA's
                                       // 4u/100u ib diodes (about 12 pF) take 30 us to reach the MSB trial
    parameter int LOW_CYCLES    = 9,   // step low, az high: store offset and low levels
    parameter int HIGH_CYCLES   = 8    // step high, az low: both steps settle
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       az,
    output logic       step,
    output logic       en,
    output logic       done,
    output logic       oor
);

  typedef enum logic [2:0] {
    S_SETTLE = 3'd0,
    S_LOW    = 3'd1,
    S_HIGH   = 3'd2,
    S_DECIDE = 3'd3,  // step low, az low: the one strobe of the bit, on the held high levels
    S_DONE   = 3'd4
  } state_t;

  state_t     state;
  logic [5:0] count;  // cycles left in the present phase, minus one
  logic [2:0] bit_i;  // the bit under trial, 5 down to 0

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= S_SETTLE;
      count <= 6'(SETTLE_CYCLES - 1);
      bit_i <= 3'd5;
      code  <= 6'b100000;
      az    <= 1'b0;
      step  <= 1'b0;
      en    <= 1'b0;
      done  <= 1'b0;
      oor   <= 1'b0;
    end else begin
      case (state)
        S_SETTLE: begin
          en <= 1'b1;
          az <= 1'b1;
          if (count == 6'd0) begin
            state <= S_LOW;
            count <= 6'(LOW_CYCLES - 1);
            az    <= 1'b1;
            step  <= 1'b0;
          end else begin
            count <= count - 6'd1;
          end
        end
        S_LOW: begin
          if (count == 6'd0) begin
            state <= S_HIGH;
            count <= 6'(HIGH_CYCLES - 1);
            az    <= 1'b0;
            step  <= 1'b1;
          end else begin
            count <= count - 6'd1;
          end
        end
        S_HIGH: begin
          if (count == 6'd0) begin
            state <= S_DECIDE;
            step  <= 1'b0;
          end else begin
            count <= count - 6'd1;
          end
        end
        S_DECIDE: begin
          // Keep the bit under trial while the current is still too small.
          code[bit_i] <= cmp;
          if (bit_i == 3'd0) begin
            state <= S_DONE;
            en    <= 1'b0;
            done  <= 1'b1;
            oor   <= ({code[5:1], cmp} == 6'd0) || ({code[5:1], cmp} == 6'd63);
          end else begin
            state            <= S_LOW;
            count            <= 6'(LOW_CYCLES - 1);
            az               <= 1'b1;
            bit_i            <= bit_i - 3'd1;
            code[bit_i-3'd1] <= 1'b1;  // the next trial bit
          end
        end
        default: begin  // S_DONE: code held, replica and comparator parked
          en   <= 1'b0;
          az   <= 1'b0;
          step <= 1'b0;
        end
      endcase
    end
  end

endmodule
