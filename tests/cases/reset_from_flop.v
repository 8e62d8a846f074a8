module reset_from_flop (CLK, D, RESET_B, Q);
  input CLK;
  input D;
  input RESET_B;
  output Q;

  wire reset_b_sync;

  sky130_fd_sc_hd__dfrtp_1 f0 (.CLK(CLK), .D(D), .RESET_B(RESET_B), .Q(reset_b_sync));
  sky130_fd_sc_hd__dfrtp_1 f1 (.CLK(CLK), .D(D), .RESET_B(reset_b_sync), .Q(Q));
endmodule
