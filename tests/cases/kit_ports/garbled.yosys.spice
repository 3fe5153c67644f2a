* A netlist cut short and with a line that is no cell instance

.SUBCKT ctrl clk en below pump_clk ready
X0 1 _NC0 sky130_fd_sc_hd__conb_1
R1 below 2 1k
X1 below sampled clk en sky130_fd_sc_hd__dfrtn_1
