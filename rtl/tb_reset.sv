// Reset test of isemo_tmctl: with RST_N low, every output must be known (0 or 1) and in normal
// mode whatever TM does: 0, 1, unknown (x) or floating (z). Prints "unknown_outputs = N", the
// count of outputs that are x or z, or wrong, after reset, for the sign-off's logic_reset row.
`timescale 1ns / 1ps
module tb_reset;
  logic tm, rst_n;
  logic test, test_b, norm, norm_b;
  int unknown = 0;

  isemo_tmctl dut (.*);

  task automatic check_reset(input logic tm_in);
    tm = tm_in;
    rst_n = 1'b0;
    #5;
    if ($isunknown(test)   || test   !== 1'b0) unknown++;
    if ($isunknown(test_b) || test_b !== 1'b1) unknown++;
    if ($isunknown(norm)   || norm   !== 1'b1) unknown++;
    if ($isunknown(norm_b) || norm_b !== 1'b0) unknown++;
  endtask

  initial begin
    tm = 1'bx;
    rst_n = 1'bx;
    check_reset(1'b0);
    check_reset(1'b1);
    check_reset(1'bx);
    check_reset(1'bz);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
