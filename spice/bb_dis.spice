* budboost rail sink
.subckt bb_dis rail dis en vdd vss

* Enable gate on vdd, on_b = not (dis and en)
XM1 on_b dis vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, no speed needed
XM2 on_b en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3 on_b dis nand_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4 nand_mid en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Sink gate driver
XM5 sink_gate on_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sink gate charged in under 3 ns at ss_cold
XM6 sink_gate on_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Sink switch below its limit resistor
* The resistor takes all but 0.1 V of the rail, so the current is the rail over R and hardly depends
* on vdd or the switch corner. It still scales with the rail, 1.43 to 1 from the 5.0 V to the 3.5 V code.
XM7 sink sink_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ under 0.1 V drop at 1.62 V gate and -40 C, 4 nA off at 105 C
XR1 rail sink vss sky130_fd_pr__res_high_po w=5.73 l=210 $ 12 kohm typical, 260 to 460 uA over 3.5 to 5.0 V and the corners

* Wire load estimates
cw_on_b on_b vss 2f
cw_sink_gate sink_gate vss 3f
cw_sink sink vss 3f
.ends bb_dis
