/* Port order in the form written by Yosys write_verilog -blackboxes */

module sky130_fd_sc_hd__and2_0(A, B, X);
  input A;
  wire A;
  input B;
  wire B;
  output X;
  wire X;
endmodule

module sky130_fd_sc_hd__conb_1(HI, LO);
  output HI;
  wire HI;
  output LO;
  wire LO;
endmodule

module sky130_fd_sc_hd__dfrtn_1(D, Q, CLK_N, RESET_B);
  input D;
  wire D;
  output Q;
  wire Q;
  input CLK_N;
  wire CLK_N;
  input RESET_B;
  wire RESET_B;
endmodule

module sky130_fd_sc_hd__dfrtp_1(CLK, D, Q, RESET_B);
  input CLK;
  wire CLK;
  input D;
  wire D;
  output Q;
  wire Q;
  input RESET_B;
  wire RESET_B;
endmodule

module sky130_fd_sc_hd__dlclkp_1(CLK, GATE, GCLK);
  input CLK;
  wire CLK;
  input GATE;
  wire GATE;
  output GCLK;
  wire GCLK;
endmodule
