* budboost Dickson pump core
.include bb_phase.spice
.subckt bb_pump na nb rail vddh vdd vss

* phase paths
XPA na phase_a vddh vddh vdd vss bb_phase wpl=120 nfpl=6 wnl=320 nfnl=16 wslew=4 $ 120 um pull-up for C1 and C3 together, 320 um pull-down holds phase_a near ground while C2 falls
XPB nb phase_b vddh vdd vdd vss bb_phase wpl=250 nfpl=10 wnl=400 nfnl=16 wslew=4 $ 250 um pull-up, since it has only vdd of gate drive; 400 um pull-down holds phase_b near ground while C3 fills

* flying capacitors
XC1 n1 phase_a sky130_fd_pr__cap_mim_m3_1 W=109.5 L=109.5 $ 24 pF
XC2 n2 phase_b sky130_fd_pr__cap_mim_m3_1 W=109.5 L=109.5 $ 24 pF
XC3 n3 phase_a sky130_fd_pr__cap_mim_m3_1 W=109.5 L=109.5 $ 24 pF

* transfer devices, each in its own deep n-well
* The wells are drawn and carry no diode here, because Magic extracts the kit's ps2dn device only from the
* photodiode layer. Their capacitance comes in with the extraction.
XD1 vddh vddh n1 vddh sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=200 nf=10 ad=58 as=58 pd=205.8 ps=245.8 $ about 0.8 V at 2 mA, ss_cold
XD2 n1 n1 n2 n1 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=200 nf=10 ad=58 as=58 pd=205.8 ps=245.8 $ about 0.8 V at 2 mA, ss_cold
XD3 n2 n2 n3 n2 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=200 nf=10 ad=58 as=58 pd=205.8 ps=245.8 $ about 0.8 V at 2 mA, ss_cold
XD4 n3 n3 rail n3 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=200 nf=10 ad=58 as=58 pd=205.8 ps=245.8 $ about 0.8 V at 2 mA, ss_cold

.ends bb_pump
