* budboost pump clock non-overlap generator
.subckt bb_nol clk na nb vdd vss

* clock input buffer
XMC1P ck1 clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC1N ck1 clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC2P ck2 ck1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2N ck2 ck1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* non-overlap latch
* Phase A is high while clk is high. Phase B rests high while the clock is stopped, so C2 then holds its
* bottom plate at vdd. The delayed inputs drive the pMOS next to vdd, so that a clock edge switching nora or norb
* couples into ck1 or ck2 and not into the weakly held delayed node.
XMNAP1 nora_mid nb_delay vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNAP2 nora ck1 nora_mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNAN1 nora ck1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNAN2 nora nb_delay vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNBP1 norb_mid na_delay vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNBP2 norb ck2 norb_mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
* Each slow stage drives a MIM through a resistor, because a long-channel inverter kicks its weakly held output up
* to 0.7 V beyond the rails through its own gate.
XMDA1P da1_drive na vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDA1N da1_drive na vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRDA1 da1_drive da1 vss sky130_fd_pr__res_high_po w=0.35 l=60 $ 60 kohm into 36 fF, 3 ns gap at ff_hot
XCDA1 da1 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XMDA2P da2 da1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDA2N da2 da1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDA3P da3_drive da2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDA3N da3_drive da2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRDA3 da3_drive da3 vss sky130_fd_pr__res_high_po w=0.35 l=60 $ 60 kohm into 36 fF, 3 ns gap at ff_hot
XCDA3 da3 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XMDA4P na_delay da3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDA4N na_delay da3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gap delay of phase B
XMDB1P db1_drive nb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDB1N db1_drive nb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRDB1 db1_drive db1 vss sky130_fd_pr__res_high_po w=0.35 l=60 $ 60 kohm into 36 fF, 3 ns gap at ff_hot
XCDB1 db1 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XMDB2P db2 db1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDB2N db2 db1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDB3P db3_drive db2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDB3N db3_drive db2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRDB3 db3_drive db3 vss sky130_fd_pr__res_high_po w=0.35 l=60 $ 60 kohm into 36 fF, 3 ns gap at ff_hot
XCDB3 db3 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XMDB4P nb_delay db3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDB4N nb_delay db3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire loads
cw_na na vss 10f $ wire-load estimate
cw_nb nb vss 10f $ wire-load estimate

.ends bb_nol
