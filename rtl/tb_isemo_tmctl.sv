// Self-checking bench of isemo_tmctl against its reference model: every input pair, each
// applied after every other one (so both edges of each input are seen), outputs compared after
// a settling delay. Prints "failures = N" for the sign-off's logic_bench row.
`timescale 1ns / 1ps
module tb_isemo_tmctl;
  logic tm, rst_n;
  logic test, test_b, norm, norm_b;
  int failures = 0;
  int checks = 0;

  isemo_tmctl dut (.*);

  // Reference model: the specification's words, not the RTL's expression.
  function automatic logic [3:0] model(input logic tm_in, input logic rst_n_in);
    logic in_test;
    in_test = (rst_n_in === 1'b1) && (tm_in === 1'b1);   // reset low: normal mode
    return {in_test, !in_test, !in_test, in_test};         // test, test_b, norm, norm_b
  endfunction

  task automatic apply_and_check(input logic a, input logic b);
    logic [3:0] want;
    tm = a;
    rst_n = b;
    #5;
    want = model(a, b);
    checks++;
    if ({test, test_b, norm, norm_b} !== want) begin
      failures++;
      $display("MISMATCH tm=%b rst_n=%b: got %b%b%b%b, want %b", a, b, test, test_b, norm, norm_b, want);
    end
  endtask

  initial begin
    for (int from = 0; from < 4; from++)
      for (int to = 0; to < 4; to++) begin
        apply_and_check(from[1], from[0]);
        apply_and_check(to[1], to[0]);
      end
    if (checks != 32) failures++;   // a bench that stopped early is not a pass
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
