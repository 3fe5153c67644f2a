* ctrl in kit cell port order
.subckt ctrl clk en below pump_clk ready vdd vss
X0 vss vss vdd vdd net1 _NC0 sky130_fd_sc_hd__conb_1
X1 clk below en vss vss vdd vdd sampled sky130_fd_sc_hd__dfrtn_1
X2 clk net1 en vss vss vdd vdd meta sky130_fd_sc_hd__dfrtp_1
X3 clk meta en vss vss vdd vdd released sky130_fd_sc_hd__dfrtp_1
X4 released sampled vss vss vdd vdd net2 sky130_fd_sc_hd__and2_0
X5 clk net2 vss vss vdd vdd pump_clk sky130_fd_sc_hd__dlclkp_1
X6 clk vss en vss vss vdd vdd ready sky130_fd_sc_hd__dfrtn_1
.ends ctrl
