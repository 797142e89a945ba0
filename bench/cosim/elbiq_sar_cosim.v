// elbiq_sar_cosim: the bench-side wrapper that puts elbiq_sar into ngspice's d_cosim (Verilator).
// d_cosim reorders a module's ports, so the wrapper gives it one input vector and one output vector.
// In the ngspice instance the nodes of each vector are listed MSB first:
//   a_sar [clk_d rst_d cmp_d] [oor_d done_d en_d step_d az_d b5_d b4_d b3_d b2_d b1_d b0_d] sar_model
`timescale 1ns / 1ps
module elbiq_sar_cosim (
    input  wire [2:0]  din,   // {clk, rst_n, cmp}
    output wire [10:0] dout   // {oor, done, en, step, az, code[5:0]}
);
  wire [5:0] code;
  wire az, step, en, done, oor;

  elbiq_sar u_sar (
      .clk  (din[2]),
      .rst_n(din[1]),
      .cmp  (din[0]),
      .code (code),
      .az   (az),
      .step (step),
      .en   (en),
      .done (done),
      .oor  (oor)
  );

  assign dout = {oor, done, en, step, az, code};

  // Progress for `make main`: a line at each new trial code and at done, with the clock cycle after reset
  // release. Bench-side only; the SAR itself prints nothing.
  integer cycle = 0;
  reg [6:0] shown = 7'h7f;
  always @(posedge din[2]) begin
    cycle <= din[1] ? cycle + 1 : 0;
    if (din[1] && {done, code} != shown) begin
      if (done) $display("elbiq_sar: cycle %0d: done, code %0d, oor %0d", cycle, code, oor);
      else      $display("elbiq_sar: cycle %0d: trial code %0d", cycle, code);
      shown <= {done, code};
    end
  end
endmodule
