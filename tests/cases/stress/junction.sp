* junctions of devices on supply bodies
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
xn a g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp b g vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd vddh vddh n1 vddh sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 ad=5.8 as=5.8 pd=20.58 ps=20.58
xw c g 0 well sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcell g 0 0 vdd vdd y sky130_fd_sc_hd__inv_1
.end
