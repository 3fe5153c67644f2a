* two devices under stress
.subckt half a y vdd vss
XM1 y a vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 $ continuation line
XR1 a vss vss sky130_fd_pr__res_high_po W=1.41 L=10
.ends
xtop in out hi 0 half
xlow out low hi 0 half
vhi hi 0 5
.control
xbad not a device
.endc
.end
