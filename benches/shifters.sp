budboost phase level shifter testbench
.include ../spice/bb_phase.spice

* supplies
Vvddh vddh_source 0 {vddh}
Rvddh vddh_source vddh 1
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source vdd 1

* clock
.param fclk=20e6
.param period={1/fclk}
.param tstart=50n
.param cycles=6
Vclk clk_source 0 pulse(0 {vdd} {tstart} 1n 1n {period/2-1n} {period})
Rclk clk_source clk 1k

* non-overlap generator and both phase paths, sized as in the pump core
Xnol clk na nb vdd 0 bb_nol
XPA na phase_a vddh vddh vdd 0 bb_phase wpl=120 nfpl=6 wnl=320 nfnl=16 wslew=4
XPB nb phase_b vddh vdd vdd 0 bb_phase wpl=250 nfpl=10 wnl=400 nfnl=16 wslew=4

* flying capacitors with their top plates held
* Hold every top plate at 0 V, so that each edge moves the whole charge of its capacitors.
Vtop top 0 0
XC1 top phase_a sky130_fd_pr__cap_mim_m3_1 W=109.5 L=109.5
XC3 top phase_a sky130_fd_pr__cap_mim_m3_1 W=109.5 L=109.5
XC2 top phase_b sky130_fd_pr__cap_mim_m3_1 W=109.5 L=109.5
cw_c1 phase_a 0 173f $ wire-load estimate, bottom plate of C1 to substrate
cw_c3 phase_a 0 173f $ wire-load estimate, bottom plate of C3 to substrate
cw_c2 phase_b 0 173f $ wire-load estimate, bottom plate of C2 to substrate
cw_phase_a phase_a 0 150f $ wire-load estimate, path A to C1 and C3
cw_phase_b phase_b 0 100f $ wire-load estimate, path B to C2

.tran 0.1n {tstart+cycles*period}
.save v(clk) v(na) v(nb) v(xpa.ls) v(xpb.ls) v(phase_a) v(phase_b) v(vdd) v(vddh)
.csparam period={period} tstart={tstart} cycles={cycles} vlogic={vdd} vhigh={vddh}

.control
run

* preset figures
let shift_a_high = -1
let shift_a_low = 1
let shift_b_high = -1
let shift_b_low = 1
let phase_a_swing = -1
let phase_b_swing = -1
let nol_gap_ns = -1
let phase_gap_ns = -1

* judge the last two cycles, after the latches have settled
let tfirst = tstart + (cycles - 2.25) * period
let tend = tstart + cycles * period
let hhalf = vhigh / 2
let lhalf = vlogic / 2

* both latches must flip up and down in each judged cycle
let edge = 1
while edge <= 2
  let ta_up = -1
  let ta_down = -1
  let tb_up = -1
  let tb_down = -1
  meas tran ta_up when v(xpa.ls)=$&hhalf rise=$&edge td=$&tfirst
  meas tran ta_down when v(xpa.ls)=$&hhalf fall=$&edge td=$&tfirst
  meas tran tb_up when v(xpb.ls)=$&hhalf rise=$&edge td=$&tfirst
  meas tran tb_down when v(xpb.ls)=$&hhalf fall=$&edge td=$&tfirst
  if ta_up < 0 | ta_down < 0
    echo "error: path A level shifter does not flip in cycle $&edge of the last two"
    quit 1
  end
  if tb_up < 0 | tb_down < 0
    echo "error: path B level shifter does not flip in cycle $&edge of the last two"
    quit 1
  end
  let edge = edge + 1
end

* levels of the latches and swing of the phases
meas tran ls_a_max max v(xpa.ls) from=$&tfirst to=$&tend
meas tran ls_a_min min v(xpa.ls) from=$&tfirst to=$&tend
meas tran ls_b_max max v(xpb.ls) from=$&tfirst to=$&tend
meas tran ls_b_min min v(xpb.ls) from=$&tfirst to=$&tend
meas tran pa_max max v(phase_a) from=$&tfirst to=$&tend
meas tran pa_min min v(phase_a) from=$&tfirst to=$&tend
meas tran pb_max max v(phase_b) from=$&tfirst to=$&tend
meas tran pb_min min v(phase_b) from=$&tfirst to=$&tend
let shift_a_high = ls_a_max
let shift_a_low = ls_a_min
let shift_b_high = ls_b_max
let shift_b_low = ls_b_min
let phase_a_swing = (pa_max - pa_min) / vhigh
let phase_b_swing = (pb_max - pb_min) / vlogic

* smallest gap of every cycle, at the generator and at the phases
* A phase counts as off below 10% of its swing and as on above it.
let alow = 0.1 * vhigh
let blow = 0.1 * vlogic
let nol_gap = 1
let phase_gap = 1
let edge = 1
while edge <= cycles - 1
  let gap_ab = -1
  let gap_ba = -1
  let pgap_ab = -1
  let pgap_ba = -1
  meas tran gap_ab trig v(na) val=$&lhalf fall=$&edge targ v(nb) val=$&lhalf rise=$&edge
  meas tran gap_ba trig v(nb) val=$&lhalf fall=$&edge targ v(na) val=$&lhalf rise=$&edge
  meas tran pgap_ab trig v(phase_a) val=$&alow fall=$&edge targ v(phase_b) val=$&blow rise=$&edge
  meas tran pgap_ba trig v(phase_b) val=$&blow fall=$&edge targ v(phase_a) val=$&alow rise=$&edge
  if gap_ab = -1 | gap_ba = -1 | pgap_ab = -1 | pgap_ba = -1
    echo "error: gap of cycle $&edge not measured"
    quit 1
  end
  if gap_ab < nol_gap
    let nol_gap = gap_ab
  end
  if gap_ba < nol_gap
    let nol_gap = gap_ba
  end
  if pgap_ab < phase_gap
    let phase_gap = pgap_ab
  end
  if pgap_ba < phase_gap
    let phase_gap = pgap_ba
  end
  let edge = edge + 1
end
let nol_gap_ns = nol_gap * 1e9
let phase_gap_ns = phase_gap * 1e9

* fail on a missing measure
if shift_a_high <= shift_a_low | shift_b_high <= shift_b_low
  echo "error: latch levels not measured"
  quit 1
end
if phase_a_swing <= 0 | phase_b_swing <= 0
  echo "error: phase swing not measured"
  quit 1
end

echo "shift_a_high = $&shift_a_high"
echo "shift_a_low = $&shift_a_low"
echo "shift_b_high = $&shift_b_high"
echo "shift_b_low = $&shift_b_low"
echo "phase_a_swing = $&phase_a_swing"
echo "phase_b_swing = $&phase_b_swing"
echo "nol_gap_ns = $&nol_gap_ns"
echo "phase_gap_ns = $&phase_gap_ns"
.endc
.end
