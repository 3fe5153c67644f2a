* Rail divider
.subckt bb_div rail tap tap_sel0 tap_sel1 tap_sel2 vss

* Lower leg, 8 units
XR1 lower n1 vss sky130_fd_pr__res_high_po w=1.41 l=195 $ 45 kohm unit, 1.41 um wide for matching
XR2 n1 n2 vss sky130_fd_pr__res_high_po w=1.41 l=195
XR3 n2 n3 vss sky130_fd_pr__res_high_po w=1.41 l=195
XR4 n3 n4 vss sky130_fd_pr__res_high_po w=1.41 l=195
XR5 n4 n5 vss sky130_fd_pr__res_high_po w=1.41 l=195
XR6 n5 n6 vss sky130_fd_pr__res_high_po w=1.41 l=195
XR7 n6 n7 vss sky130_fd_pr__res_high_po w=1.41 l=195
XR8 n7 tap vss sky130_fd_pr__res_high_po w=1.41 l=195

* Level segments under the lower leg
* The trip is 99% of the level, so the lower leg is 8, 9.217, 10.870 and 13.245 units for 5.0, 4.5, 4.0
* and 3.5 V. Lengths count the 278 ohm of the two heads once a segment.
XRS1 lower seg1 vss sky130_fd_pr__res_high_po w=1.41 l=237.5 $ 1.217 units
XRS2 seg1 seg2 vss sky130_fd_pr__res_high_po w=1.41 l=323.2 $ 1.653 units
XRS3 seg2 vss vss sky130_fd_pr__res_high_po w=1.41 l=464.9 $ 2.375 units

* Level switches, source on vss
* 69 ohm at ss_cold and 1.62 V, under 0.1% of the 107 kohm of the shortest segment. Off, each leaks under
* 0.1 nA at ff_hot against the 2 uA of the ladder.
XMS0 lower tap_sel0 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS1 seg1 tap_sel1 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS2 seg2 tap_sel2 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Upper leg, 25 units
XR9 tap n9 vss sky130_fd_pr__res_high_po w=1.41 l=195
XR10 n9 n10 vss sky130_fd_pr__res_high_po w=1.41 l=195
XR11 n10 n11 vss sky130_fd_pr__res_high_po w=1.41 l=195
XR12 n11 n12 vss sky130_fd_pr__res_high_po w=1.41 l=195
XR13 n12 n13 vss sky130_fd_pr__res_high_po w=1.41 l=195
XR14 n13 n14 vss sky130_fd_pr__res_high_po w=1.41 l=195
XR15 n14 n15 vss sky130_fd_pr__res_high_po w=1.41 l=195
XR16 n15 n16 vss sky130_fd_pr__res_high_po w=1.41 l=195
XR17 n16 n17 vss sky130_fd_pr__res_high_po w=1.41 l=195
XR18 n17 n18 vss sky130_fd_pr__res_high_po w=1.41 l=195
XR19 n18 n19 vss sky130_fd_pr__res_high_po w=1.41 l=195
XR20 n19 n20 vss sky130_fd_pr__res_high_po w=1.41 l=195
XR21 n20 n21 vss sky130_fd_pr__res_high_po w=1.41 l=195
XR22 n21 n22 vss sky130_fd_pr__res_high_po w=1.41 l=195
XR23 n22 n23 vss sky130_fd_pr__res_high_po w=1.41 l=195
XR24 n23 n24 vss sky130_fd_pr__res_high_po w=1.41 l=195
XR25 n24 n25 vss sky130_fd_pr__res_high_po w=1.41 l=195
XR26 n25 n26 vss sky130_fd_pr__res_high_po w=1.41 l=195
XR27 n26 n27 vss sky130_fd_pr__res_high_po w=1.41 l=195
XR28 n27 n28 vss sky130_fd_pr__res_high_po w=1.41 l=195
XR29 n28 n29 vss sky130_fd_pr__res_high_po w=1.41 l=195
XR30 n29 n30 vss sky130_fd_pr__res_high_po w=1.41 l=195
XR31 n30 n31 vss sky130_fd_pr__res_high_po w=1.41 l=195
XR32 n31 n32 vss sky130_fd_pr__res_high_po w=1.41 l=195
XR33 n32 rail vss sky130_fd_pr__res_high_po w=1.41 l=195

* Speed-up capacitors, top plates on the tap
* At 250 fF and 781 fF the inner nodes' charge still moved the tap by 8% at code 11, so both are doubled.
XCTOP tap rail sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ 500 fF
XCBOT tap lower sky130_fd_pr__cap_mim_m3_1 W=27.29 L=27.29 $ 1.51 pF, 25/8 of XCTOP less the tap load of about 55 fF

* Speed-up capacitors across the level segments
* Each segment's RC is near the lower leg's, so the divider stays compensated at every code, and a switch
* shorts the capacitors of the segments it shorts. Starting from 1.56 pF * 8 / segment units, the values were
* trimmed in the div bench at tt until the tap took 100 to 102% of a rail step at once at every code.
XCS1 lower seg1 sky130_fd_pr__cap_mim_m3_1 W=28.12 L=28.12 m=6 $ 9.6 pF
XCS2 seg1 seg2 sky130_fd_pr__cap_mim_m3_1 W=27.67 L=27.67 m=4 $ 6.2 pF
XCS3 seg2 vss sky130_fd_pr__cap_mim_m3_1 W=21.05 L=21.05 m=4 $ 3.6 pF

* Compensate the inner nodes from the rail
* Each inner node carries about 29.4 fF of poly to substrate. Without these caps the ladder draws
* that charge through the tap, which falls back to 63% of a rail step for about 300 ns.
* A node at fraction f of the rail gets 29.4 fF * f / (1 - f) from the rail, so that it divides like the ladder.
* f is taken for a lower leg of 11 units, between the levels, so the tap errs by under 2.5% either way at 5.0
* and 3.5 V. Nodes k of the lower leg sit at (3 + k) / 36 and nodes j above the tap at (11 + j) / 36.
XC2 n2 rail sky130_fd_pr__cap_mim_m3_1 W=1.38 L=1.38 $ 4.7 fF
XC3 n3 rail sky130_fd_pr__cap_mim_m3_1 W=1.56 L=1.56 $ 5.9 fF
XC4 n4 rail sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73 $ 7.1 fF
XC5 n5 rail sky130_fd_pr__cap_mim_m3_1 W=1.89 L=1.89 $ 8.4 fF
XC6 n6 rail sky130_fd_pr__cap_mim_m3_1 W=2.05 L=2.05 $ 9.8 fF
XC7 n7 rail sky130_fd_pr__cap_mim_m3_1 W=2.22 L=2.22 $ 11.3 fF
XC9 n9 rail sky130_fd_pr__cap_mim_m3_1 W=2.55 L=2.55 $ 14.7 fF
XC10 n10 rail sky130_fd_pr__cap_mim_m3_1 W=2.72 L=2.72 $ 16.6 fF
XC11 n11 rail sky130_fd_pr__cap_mim_m3_1 W=2.90 L=2.90 $ 18.7 fF
XC12 n12 rail sky130_fd_pr__cap_mim_m3_1 W=3.08 L=3.08 $ 21.0 fF
XC13 n13 rail sky130_fd_pr__cap_mim_m3_1 W=3.27 L=3.27 $ 23.5 fF
XC14 n14 rail sky130_fd_pr__cap_mim_m3_1 W=3.47 L=3.47 $ 26.3 fF
XC15 n15 rail sky130_fd_pr__cap_mim_m3_1 W=3.67 L=3.67 $ 29.4 fF
XC16 n16 rail sky130_fd_pr__cap_mim_m3_1 W=3.89 L=3.89 $ 32.9 fF
XC17 n17 rail sky130_fd_pr__cap_mim_m3_1 W=4.12 L=4.12 $ 36.8 fF
XC18 n18 rail sky130_fd_pr__cap_mim_m3_1 W=4.37 L=4.37 $ 41.2 fF
XC19 n19 rail sky130_fd_pr__cap_mim_m3_1 W=4.64 L=4.64 $ 46.2 fF
XC20 n20 rail sky130_fd_pr__cap_mim_m3_1 W=4.94 L=4.94 $ 52.0 fF
XC21 n21 rail sky130_fd_pr__cap_mim_m3_1 W=5.26 L=5.26 $ 58.8 fF
XC22 n22 rail sky130_fd_pr__cap_mim_m3_1 W=5.62 L=5.62 $ 66.8 fF
XC23 n23 rail sky130_fd_pr__cap_mim_m3_1 W=6.02 L=6.02 $ 76.4 fF
XC24 n24 rail sky130_fd_pr__cap_mim_m3_1 W=6.48 L=6.48 $ 88.2 fF
XC25 n25 rail sky130_fd_pr__cap_mim_m3_1 W=7.01 L=7.01 $ 102.9 fF
XC26 n26 rail sky130_fd_pr__cap_mim_m3_1 W=7.64 L=7.64 $ 121.8 fF
XC27 n27 rail sky130_fd_pr__cap_mim_m3_1 W=8.41 L=8.41 $ 147.0 fF
XC28 n28 rail sky130_fd_pr__cap_mim_m3_1 W=9.38 L=9.38 $ 182.3 fF
XC29 n29 rail sky130_fd_pr__cap_mim_m3_1 W=10.68 L=10.68 $ 235.2 fF
XC30 n30 rail sky130_fd_pr__cap_mim_m3_1 W=12.55 L=12.55 $ 323.4 fF
XC31 n31 rail sky130_fd_pr__cap_mim_m3_1 W=15.64 L=15.64 $ 499.8 fF
XC32 n32 rail sky130_fd_pr__cap_mim_m3_1 W=22.52 L=22.52 $ 1029.0 fF

* Wire loads
cw_plate rail vss 47f $ wire-load estimate, bottom plates of XCTOP and XC1 to XC32 to substrate
cw_tap tap vss 5f $ wire-load estimate, tap to the comparator
.ends bb_div
