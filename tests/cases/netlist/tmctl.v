// Test input of flow/netlist.py: a gate-level isemo_tmctl in the form of the flow's routed
// netlist (written for the test; the pin order differs from the kit's port order on purpose).
module isemo_tmctl (norm,
    norm_b,
    rst_n,
    test,
    test_b,
    tm);
 output norm;
 output norm_b;
 input rst_n;
 output test;
 output test_b;
 input tm;

 wire a;
 wire b;

 sky130_fd_sc_hd__nand2_1 _1_ (.Y(a),
    .B(rst_n),
    .A(tm));
 sky130_fd_sc_hd__inv_1 _2_ (.A(a),
    .Y(b));
 sky130_fd_sc_hd__buf_2 o1 (.A(a), .X(norm));
 sky130_fd_sc_hd__buf_2 o2 (.A(b), .X(norm_b));
 sky130_fd_sc_hd__buf_2 o3 (.A(b), .X(test));
 sky130_fd_sc_hd__buf_2 o4 (.A(a), .X(test_b));
endmodule
