* Rail divider
.subckt bb_div rail tap vss

* Lower leg, 8 units
XR1 vss n1 vss sky130_fd_pr__res_high_po w=1.41 l=195 $ 45 kohm unit, 1.41 um wide for matching
XR2 n1 n2 vss sky130_fd_pr__res_high_po w=1.41 l=195
XR3 n2 n3 vss sky130_fd_pr__res_high_po w=1.41 l=195
XR4 n3 n4 vss sky130_fd_pr__res_high_po w=1.41 l=195
XR5 n4 n5 vss sky130_fd_pr__res_high_po w=1.41 l=195
XR6 n5 n6 vss sky130_fd_pr__res_high_po w=1.41 l=195
XR7 n6 n7 vss sky130_fd_pr__res_high_po w=1.41 l=195
XR8 n7 tap vss sky130_fd_pr__res_high_po w=1.41 l=195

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
XCTOP tap rail sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 $ 250 fF
XCBOT tap vss sky130_fd_pr__cap_mim_m3_1 W=18.9 L=18.9 $ 726 fF, 25/8 of XCTOP less the tap load of about 55 fF

* Compensate the inner nodes from the rail
* Each inner node carries about 29.4 fF of poly to substrate. Without these caps the ladder draws
* that charge through the tap, which falls back to 63% of a rail step for about 300 ns.
* Node k gets 29.4 fF * k / (33 - k) from the rail, so that it divides like the ladder.
* Nodes 1 to 3 would need under 4 fF and are left out.
XC4 n4 rail sky130_fd_pr__cap_mim_m3_1 W=1.27 L=1.27 $ 4.1 fF
XC5 n5 rail sky130_fd_pr__cap_mim_m3_1 W=1.47 L=1.47 $ 5.2 fF
XC6 n6 rail sky130_fd_pr__cap_mim_m3_1 W=1.66 L=1.66 $ 6.5 fF
XC7 n7 rail sky130_fd_pr__cap_mim_m3_1 W=1.84 L=1.84 $ 7.9 fF
XC9 n9 rail sky130_fd_pr__cap_mim_m3_1 W=2.20 L=2.20 $ 11.0 fF
XC10 n10 rail sky130_fd_pr__cap_mim_m3_1 W=2.38 L=2.38 $ 12.8 fF
XC11 n11 rail sky130_fd_pr__cap_mim_m3_1 W=2.56 L=2.56 $ 14.7 fF
XC12 n12 rail sky130_fd_pr__cap_mim_m3_1 W=2.75 L=2.75 $ 16.8 fF
XC13 n13 rail sky130_fd_pr__cap_mim_m3_1 W=2.94 L=2.94 $ 19.1 fF
XC14 n14 rail sky130_fd_pr__cap_mim_m3_1 W=3.14 L=3.14 $ 21.7 fF
XC15 n15 rail sky130_fd_pr__cap_mim_m3_1 W=3.35 L=3.35 $ 24.5 fF
XC16 n16 rail sky130_fd_pr__cap_mim_m3_1 W=3.57 L=3.57 $ 27.7 fF
XC17 n17 rail sky130_fd_pr__cap_mim_m3_1 W=3.80 L=3.80 $ 31.2 fF
XC18 n18 rail sky130_fd_pr__cap_mim_m3_1 W=4.05 L=4.05 $ 35.3 fF
XC19 n19 rail sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32 $ 39.9 fF
XC20 n20 rail sky130_fd_pr__cap_mim_m3_1 W=4.61 L=4.61 $ 45.2 fF
XC21 n21 rail sky130_fd_pr__cap_mim_m3_1 W=4.92 L=4.92 $ 51.4 fF
XC22 n22 rail sky130_fd_pr__cap_mim_m3_1 W=5.27 L=5.27 $ 58.8 fF
XC23 n23 rail sky130_fd_pr__cap_mim_m3_1 W=5.66 L=5.66 $ 67.6 fF
XC24 n24 rail sky130_fd_pr__cap_mim_m3_1 W=6.11 L=6.11 $ 78.4 fF
XC25 n25 rail sky130_fd_pr__cap_mim_m3_1 W=6.63 L=6.63 $ 91.9 fF
XC26 n26 rail sky130_fd_pr__cap_mim_m3_1 W=7.24 L=7.24 $ 109.2 fF
XC27 n27 rail sky130_fd_pr__cap_mim_m3_1 W=7.98 L=7.98 $ 132.3 fF
XC28 n28 rail sky130_fd_pr__cap_mim_m3_1 W=8.92 L=8.92 $ 164.6 fF
XC29 n29 rail sky130_fd_pr__cap_mim_m3_1 W=10.17 L=10.17 $ 213.1 fF
XC30 n30 rail sky130_fd_pr__cap_mim_m3_1 W=11.97 L=11.97 $ 294.0 fF
XC31 n31 rail sky130_fd_pr__cap_mim_m3_1 W=14.94 L=14.94 $ 455.7 fF
XC32 n32 rail sky130_fd_pr__cap_mim_m3_1 W=21.54 L=21.54 $ 940.8 fF

* Wire loads
cw_plate rail vss 47f $ wire-load estimate, bottom plates of XCTOP and XC4 to XC32 to substrate
cw_tap tap vss 5f $ wire-load estimate, tap to the comparator
.ends bb_div
