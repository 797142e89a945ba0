// elbiq_sar: successive-approximation search and sequencer of ELBIQ's calibration.
//
// At reset release it wakes the replica and comparator (en = 1) at the mid code 100000 and waits
// SETTLE_CYCLES for bias, replica and SC node to settle. Then, for each bit from the MSB down, it sets
// the trial bit, holds az = 1 with the step low for LOW_CYCLES (the preamplifier stores its offset and
// both held low levels), then az = 0 with the step high for HIGH_CYCLES, and at the end of the last high
// cycle keeps the bit if cmp = 1 (the replica's step is larger than the switched-capacitor step: its
// resistance is still above Rsc, the bias current too small) and clears it otherwise. After the LSB it
// raises done, parks the replica and comparator (en = 0) and holds the code; oor flags a final code of
// 0 or 63, the ends of the DAC's range.
//
// Everything is counted in cycles of the 1 MHz calibration clock. Total: 32 + 6 x (14 + 12) = 188
// cycles, against the specification's 200 us.
//
// Ports: clk, rst_n (asynchronous, active low), cmp (the comparator's held decision), code[5:0], az,
// step, en, done, oor.

module elbiq_sar #(
    parameter int SETTLE_CYCLES = 32,  // replica, SC node and bias after reset release
    parameter int LOW_CYCLES    = 14,  // step low, az high: store offset and low levels
    parameter int HIGH_CYCLES   = 12   // step high: the decision taken at its end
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

  typedef enum logic [1:0] {
    S_SETTLE = 2'd0,
    S_LOW    = 2'd1,
    S_HIGH   = 2'd2,
    S_DONE   = 2'd3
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
            step <= 1'b0;
            // Decide the bit under trial: keep it while the current is still too small.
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
          end else begin
            count <= count - 6'd1;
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
