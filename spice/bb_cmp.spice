* Rail comparator
.subckt bb_cmp inp vref below vdd vss

* Bias from vref
XRB1 vref rb1 vss sky130_fd_pr__res_high_po w=0.35 l=70 $ two segments, about 140 kohm for 3.7 uA at tt
XRB2 rb1 nbias vss sky130_fd_pr__res_high_po w=0.35 l=70
XMB nbias nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the tail and sink mirrors

* Tail, three units
XMT1 tail nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 tail nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3 tail nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Input pair
* inp sits on the diode side, so that kickback from the swinging output goes to vref and not to the tap.
XM1 d1 inp tail vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um by 1 um for offset
XM2 o1 vref tail vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Mirror load
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ L=2 keeps its offset share small, lvt keeps the pair out of triode
XM4 o1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38

* Second stage
XM5 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ L=1 halves the gate on o1, which must slew about 0.8 V at ff, 105 C, res high and VDD 1.98 V
XM6 o2 nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3/4 unit, equal to the shorter XM5 with the first stage balanced

* Output inverters
XP7 o3 o2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN7 o3 o2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP8 below o3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN8 below o3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Wire loads
cw_o1 o1 vss 2f $ wire-load estimate
cw_o2 o2 vss 1f $ wire-load estimate
cw_below below vss 2f $ wire-load estimate
.ends bb_cmp
