/* The known port order, shuffled */

module sky130_fd_sc_hd__and2_0(X, B, A);
  output X;
  input B;
  input A;
endmodule

module sky130_fd_sc_hd__conb_1(LO, HI);
  output LO;
  output HI;
endmodule

module sky130_fd_sc_hd__dfrtn_1(CLK_N, RESET_B, Q, D);
  input CLK_N;
  input RESET_B;
  output Q;
  input D;
endmodule

module sky130_fd_sc_hd__dfrtp_1(RESET_B, Q, D, CLK);
  input RESET_B;
  output Q;
  input D;
  input CLK;
endmodule

module sky130_fd_sc_hd__dlclkp_1(GCLK, CLK, GATE);
  output GCLK;
  input CLK;
  input GATE;
endmodule
