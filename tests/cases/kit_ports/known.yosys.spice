* SPICE netlist in the form written by Yosys write_spice

.SUBCKT ctrl clk en below pump_clk ready
X0 1 _NC0 sky130_fd_sc_hd__conb_1
X1 below sampled clk en sky130_fd_sc_hd__dfrtn_1
X2 clk 1 meta en sky130_fd_sc_hd__dfrtp_1
X3 clk meta released en sky130_fd_sc_hd__dfrtp_1
X4 held sampled 2 sky130_fd_sc_hd__and2_0
X5 clk 2 pump_clk sky130_fd_sc_hd__dlclkp_1
X6 Vss ready clk en sky130_fd_sc_hd__dfrtn_1
V0 released held DC 0
.ENDS ctrl

************************
* end of SPICE netlist *
************************
