* budboost Dickson pump core
.subckt bb_pump clk rail vddh vdd vss

* clock input buffer
XMC1P ck1 clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC1N ck1 clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC2P ck2 ck1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2N ck2 ck1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* non-overlap latch
* Phase A is high while clk is high. Phase B rests high while the clock is stopped, so C2 then holds its
* bottom plate at vdd.
XMNAP1 nora_mid ck1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNAP2 nora nb_delay nora_mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNAN1 nora ck1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNAN2 nora nb_delay vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNBP1 norb_mid ck2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNBP2 norb na_delay norb_mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNBN1 norb ck2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNBN2 norb na_delay vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase buffers
XMBA1P nora_b nora vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBA1N nora_b nora vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBA2P na nora_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBA2N na nora_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBB1P norb_b norb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBB1N norb_b norb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBB2P nb norb_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBB2N nb norb_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gap delay of phase A
XMDA1P da1 na vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=2 sets the gap
XMDA1N da1 na vss vss sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L=2 sets the gap
XCDA1 vss da1 vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate load, 3 ns gap at ff_hot
XMDA2P da2 da1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDA2N da2 da1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDA3P da3 da2 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=2 sets the gap
XMDA3N da3 da2 vss vss sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L=2 sets the gap
XCDA3 vss da3 vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate load, 3 ns gap at ff_hot
XMDA4P na_delay da3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDA4N na_delay da3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gap delay of phase B
XMDB1P db1 nb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=2 sets the gap
XMDB1N db1 nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L=2 sets the gap
XCDB1 vss db1 vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate load, 3 ns gap at ff_hot
XMDB2P db2 db1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDB2N db2 db1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDB3P db3 db2 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=2 sets the gap
XMDB3N db3 db2 vss vss sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L=2 sets the gap
XCDB3 vss db3 vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate load, 3 ns gap at ff_hot
XMDB4P nb_delay db3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDB4N nb_delay db3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* phase paths
XPA na phase_a vddh vddh vdd vss bb_phase wpl=120 nfpl=6 wnl=40 nfnl=2 $ 120 um pull-up for C1 and C3 together
XPB nb phase_b vddh vdd vdd vss bb_phase wpl=250 nfpl=10 wnl=40 nfnl=2 $ 250 um pull-up, since it has only vdd of gate drive

* flying capacitors
XC1 n1 phase_a sky130_fd_pr__cap_mim_m3_1 W=109.5 L=109.5 $ 24 pF
XC2 n2 phase_b sky130_fd_pr__cap_mim_m3_1 W=109.5 L=109.5 $ 24 pF
XC3 n3 phase_a sky130_fd_pr__cap_mim_m3_1 W=109.5 L=109.5 $ 24 pF

* transfer devices, each in its own deep n-well
XD1 vddh vddh n1 vddh sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=200 nf=10 ad=58 as=58 pd=205.8 ps=245.8 $ about 0.8 V at 2 mA, ss_cold
XD2 n1 n1 n2 n1 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=200 nf=10 ad=58 as=58 pd=205.8 ps=245.8 $ about 0.8 V at 2 mA, ss_cold
XD3 n2 n2 n3 n2 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=200 nf=10 ad=58 as=58 pd=205.8 ps=245.8 $ about 0.8 V at 2 mA, ss_cold
XD4 n3 n3 rail n3 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=200 nf=10 ad=58 as=58 pd=205.8 ps=245.8 $ about 0.8 V at 2 mA, ss_cold
XDN1 vss vddh sky130_fd_pr__model__parasitic__diode_ps2dn area=830 perim=116 $ 32 x 26 um well around ten 20 um fingers
XDN2 vss n1 sky130_fd_pr__model__parasitic__diode_ps2dn area=830 perim=116 $ 32 x 26 um well around ten 20 um fingers
XDN3 vss n2 sky130_fd_pr__model__parasitic__diode_ps2dn area=830 perim=116 $ 32 x 26 um well around ten 20 um fingers
XDN4 vss n3 sky130_fd_pr__model__parasitic__diode_ps2dn area=830 perim=116 $ 32 x 26 um well around ten 20 um fingers

* wire loads
cw_c1 phase_a vss 173f $ wire-load estimate, bottom plate of C1 to substrate
cw_c2 phase_b vss 173f $ wire-load estimate, bottom plate of C2 to substrate
cw_c3 phase_a vss 173f $ wire-load estimate, bottom plate of C3 to substrate
cw_phase_a phase_a vss 150f $ wire-load estimate, path A to C1 and C3
cw_phase_b phase_b vss 100f $ wire-load estimate, path B to C2
cw_n1 n1 vss 40f $ wire-load estimate
cw_n2 n2 vss 40f $ wire-load estimate
cw_n3 n3 vss 40f $ wire-load estimate
cw_rail rail vss 30f $ wire-load estimate
cw_na na vss 10f $ wire-load estimate
cw_nb nb vss 10f $ wire-load estimate

.ends bb_pump
