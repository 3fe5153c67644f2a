* The known case with every cell's pins in another order

.SUBCKT ctrl clk en below pump_clk ready
X0 _NC0 1 sky130_fd_sc_hd__conb_1
X1 clk en sampled below sky130_fd_sc_hd__dfrtn_1
X2 en meta 1 clk sky130_fd_sc_hd__dfrtp_1
X3 en released meta clk sky130_fd_sc_hd__dfrtp_1
X4 2 sampled held sky130_fd_sc_hd__and2_0
X5 pump_clk clk 2 sky130_fd_sc_hd__dlclkp_1
X6 clk en ready Vss sky130_fd_sc_hd__dfrtn_1
V0 released held DC 0
.ENDS ctrl
