* budboost pump phase driver
.subckt bb_phase in out vddh vlast vdd vss wpl=80 nfpl=4 wnl=40 nfnl=2 wslew=4

* input inverter
XMIP inb in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN inb in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* overlap drive for the level shifter inputs
* Each input nMOS turns on at once and off over about 3 ns, after the other one has flipped the latch, because a
* latch node left floating was kicked 0.6 V below vss through the gate of the nMOS turning off.
XMHP inb_hold in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small, a fast rise kicks the latch nodes above vddh
XMHN inb_hold in inb_slow vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHL inb_slow vdd vss vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate on vdd, sets the slow fall without a gate edge of its own
XMGP in_hold inb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small, a fast rise kicks the latch nodes above vddh
XMGN in_hold inb in_slow vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGL in_slow vdd vss vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate on vdd, sets the slow fall without a gate edge of its own

* level shifter to vddh
XMLN1 lsb in_hold vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wins over the pull-ups with 1.62 V of gate drive at ss_cold
XMLN2 ls inb_hold vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wins over the pull-ups with 1.62 V of gate drive at ss_cold
XMLP1 lsb ls vddh vddh sky130_fd_pr__pfet_g5v0d10v5 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak so the pull-downs can flip the latch
XMLP2 ls lsb vddh vddh sky130_fd_pr__pfet_g5v0d10v5 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak so the pull-downs can flip the latch

* tapered buffer on vddh
* Four inversions after the latch keep out in phase with in.
XMB1P b1 ls vddh vddh sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB1N b1 ls vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMB2P b2 b1 vddh vddh sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB2N b2 b1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* split predriver, pull-up gate
* Supply it from vlast, so the pull-up gate swings no further than its source. On path B a swing to vddh kicked
* phase_b 0.3 V above vdd as the pull-up turned off.
XMB3P b3p b2 vlast vlast sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=40 nf=2 ad=11.6 as=11.6 pd=41.16 ps=81.16 $ turns the pull-up off first
XMB3N b3p b2 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=2 ad=5.8 as=5.8 pd=21.16 ps=41.16 $ half of XMB3P, so the pull-up turns on after XMB3F has turned the pull-down off

* split predriver, pull-down gate
* Turn the pull-down on slowly, because a fast phase fall drives tens of mA through the next transfer
* device, out of the other phase's bottom plate, and pulls that phase below ground.
XMB3S b3n b2 vddh vddh sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W={wslew} nf=1 ad={0.29*wslew} as={0.29*wslew} pd={2*wslew+0.58} ps={2*wslew+0.58} $ sets the phase fall time
XMB3F b3n b2 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=2 ad=5.8 as=5.8 pd=21.16 ps=41.16 $ turns the pull-down off first

* last stage, pull-up from vlast
* Tie the pull-up body to vlast, because a body at vddh would raise its threshold where it has least overdrive.
XMB4P out b3p vlast vlast sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W={wpl} nf={nfpl} ad={0.29*wpl} as={0.29*wpl} pd={wpl+0.58*nfpl} ps={wpl+2*wpl/nfpl+0.58*nfpl}
XMB4N out b3n vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={wnl} nf={nfnl} ad={0.29*wnl} as={0.29*wnl} pd={wnl+0.58*nfnl} ps={wnl+2*wnl/nfnl+0.58*nfnl}

.ends bb_phase
