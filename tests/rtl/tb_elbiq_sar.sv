// tb_elbiq_sar: the SAR and sequencer against an ideal comparator, for every threshold code.
// The comparator says 1 (keep the bit) while the trial code is below the threshold T, as the replica
// does while its bias current is too small. The search must end at T - 1 (0 for T = 0), with done
// exactly 160 cycles after reset release, oor at 0 and 63 only, az and step never high together, and
// no unknown output after reset. Prints "N passed, N failed".
`timescale 1ns / 1ps
module tb_elbiq_sar;
  logic clk = 1'b0, rst_n = 1'b0, cmp;
  logic [5:0] code;
  logic az, step, en, done, oor;
  int threshold, cycles, passed = 0, failed = 0;

  elbiq_sar dut (.*);

  always #500 clk = ~clk;  // 1 MHz
  assign cmp = (code < threshold);

  always @(posedge clk) if (az && step) begin
    $display("FAIL: az and step high together at code %0d", code);
    failed++;
  end

  initial begin
    for (threshold = 0; threshold <= 64; threshold++) begin
      rst_n = 1'b0;
      repeat (2) @(posedge clk);
      #1;
      if ((^{code, az, step, en, done, oor} === 1'bx) || en !== 1'b0 || done !== 1'b0) begin
        $display("FAIL: outputs in reset %b", {code, az, step, en, done, oor});
        failed++;
      end
      @(negedge clk) rst_n = 1'b1;
      cycles = 0;
      while (!done && cycles < 400) begin
        @(posedge clk);
        #1 cycles++;
      end
      if (!done || cycles != 160) begin
        $display("FAIL: T=%0d done after %0d cycles (want 160)", threshold, cycles);
        failed++;
      end else if (code !== 6'((threshold > 0) ? threshold - 1 : 0)) begin
        $display("FAIL: T=%0d ended at code %0d", threshold, code);
        failed++;
      end else if (oor !== (code == 0 || code == 63) || en !== 1'b0) begin
        $display("FAIL: T=%0d code %0d oor %b en %b", threshold, code, oor, en);
        failed++;
      end else begin
        passed++;
      end
      repeat (3) @(posedge clk);
      if (code !== 6'((threshold > 0) ? threshold - 1 : 0) || !done) begin
        $display("FAIL: T=%0d code not held after done", threshold);
        failed++;
      end
    end
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end
endmodule
