// isemo_tmctl: test-mode control of ISEMO.
// TEST = TM & RST_N: RST_N low forces normal mode whatever TM does (an unknown or floating TM
// included); TM has an analog pull-down at the pad, outside this logic. The four outputs drive
// the transmission gates' enables: NORM/NORM_B close SA, SB, SOP, SON; TEST/TEST_B close the dump
// switches DA, DB, the tester inputs TA, TB and the pad taps PP, PN.
// Combinational by design: the tester holds TM static during a measurement, and no clock exists
// in the analog cell.
`timescale 1ns / 1ps
module isemo_tmctl (
    input  logic tm,
    input  logic rst_n,
    output logic test,
    output logic test_b,
    output logic norm,
    output logic norm_b
);
  logic test_i;
  assign test_i = tm & rst_n;
  assign test   = test_i;
  assign test_b = ~test_i;
  assign norm   = ~test_i;
  assign norm_b = test_i;
endmodule
