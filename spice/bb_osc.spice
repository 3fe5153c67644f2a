* Starved ring oscillator
.subckt bb_osc en vref clk vdd vss

* Set the starving current from vref
XR1 vref r1 vss sky130_fd_pr__res_high_po w=0.35 l=89 $ three segments, about 270 kohm, set 20 MHz at tt
XR2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=89
XR3 r2 nbias vss sky130_fd_pr__res_high_po w=0.35 l=89
XMB1 nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt keeps vgs low, so the current varies less

* Copy the current to the pMOS side
XMB2 pbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one third of the reference
XMB3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Stage 1, enable NAND
XP1A sp1 pbias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1B n1 n3 sp1 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=0.5 adds gate load to slow the ring
XP1C n1 en sp1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest size keeps its channel charge from lifting n1 and sp1 above vdd as en rises
XN1B n1 n3 m1 vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN1C m1 en sn1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest size keeps its channel charge from pulling m1 below vss as en falls
XN1A sn1 nbias vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Hold m1 while en falls with n3 low
XC1 m1 vdd m1 vss sky130_fd_pr__nfet_01v8 L=0.2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1.5 fF, most of what XN1C lost when it shrank, which keeps the period

* Stage 2
XP2A sp2 pbias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2B n2 n1 sp2 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2B n2 n1 sn2 vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2A sn2 nbias vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Stage 3
XP3A sp3 pbias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3B n3 n2 sp3 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3B n3 n2 sn3 vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN3A sn3 nbias vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Buffer n2, which rests low, to clk
XPB1 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel limits crowbar current on the slow ring edge
XNB1 nb n2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB2 clk nb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 30 fF of clock pins in about 0.3 ns
XNB2 clk nb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire loads
cw_n1 n1 vss 2f $ wire-load estimate
cw_n2 n2 vss 2f $ wire-load estimate
cw_n3 n3 vss 2f $ wire-load estimate
cw_nb nb vss 1f $ wire-load estimate
cw_clk clk vss 3f $ wire-load estimate
.ends bb_osc
