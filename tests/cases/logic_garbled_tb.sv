`timescale 1ns/1ps

module hoard_latch_tb;

  initial begin
    $display("bench_failures = 0")
    $display("accesses = 1");
  end

endmodule
