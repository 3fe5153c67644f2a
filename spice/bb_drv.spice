* budboost load driver
.subckt bb_drv sw en load rail vdd vss

* Enable gate on vdd, on_b = not (sw and en)
XM1 on_b sw vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 on_b en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3 on_b sw nand_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 nand_mid en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 on on_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 on on_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Pull-down gate driver on vdd, so the load is held low with no rail
* Release the pull-down only once the level shifter has set shift, because in a start-up with sw high
* the pull-up cannot conduct until the rail reaches 1.0 to 1.3 V, and the sink pulled the floating load below vss.
XM7 pd_gate on vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, slow pull-down turn-on against shoot-through
XM27 pd_gate shift vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, only holds pd_gate until shift rises
XM28 pd_gate shift pd_mid vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pd_gate falls in 0.5 ns, before pu_gate
XM8 pd_mid on vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast pull-down turn-off

* Overlap drive for the level shifter inputs
* Turn each input nfet off slowly and only after the other one is on, because a latch node left floating
* is kicked 0.4 to 0.7 V below vss when the other side swings, which puts over 5.5 V on the latch pfet gates.
XM9 gate_a on_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 gate_a gate_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM11 gate_a gate_b overlap_a vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L=1 stretches the fall to 0.7 ns
XM12 overlap_a on_b vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ on_b at the bottom keeps its edge off gate_a
XM13 gate_b on vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM14 gate_b gate_a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM15 gate_b gate_a overlap_b vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM16 overlap_b on vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Hold capacitors on the NAND outputs
* The two pull-ups of each NAND turn off before its slow nMOS stack takes over, and their channel charge and
* overlap lifted gate_a and gate_b 0.35 V above vdd. 17 fF on each node keeps that near 0.15 V.
XM25 vss gate_a vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inverted, so at full value, while the node is high
XM26 vss gate_b vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Level shifter to the rail
XM17 shift_b gate_a vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3x the latch pfet at ss_cold, 1.62 V gate drive
XM18 shift gate_b vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM19 shift_b shift rail rail sky130_fd_pr__pfet_g5v0d10v5 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L=2 keeps the latch weak
XM20 shift shift_b rail rail sky130_fd_pr__pfet_g5v0d10v5 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Predriver on the rail, pu_gate low while on
XM21 pu_gate shift rail rail sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast pull-up turn-off
XM22 pu_gate shift vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output stage
XM23 load pu_gate rail rail sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1.5 mA at 5 V gate drive, 20 pF rises in 67 to 83 ns
XM24 load pd_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.7 mA at 1.62 V gate drive

* Wire load estimates
cw_on_b on_b vss 2f
cw_on on vss 3f
cw_gate_a gate_a vss 2f
cw_gate_b gate_b vss 2f
cw_pd_gate pd_gate vss 3f
cw_pd_mid pd_mid vss 1f
cw_shift_b shift_b vss 2f
cw_shift shift vss 3f
cw_pu_gate pu_gate vss 3f
cw_load load vss 10f
.ends bb_drv
