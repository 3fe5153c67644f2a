budboost pump core testbench

* supplies
Vvddh vddh_source 0 {vddh}
Rvddh vddh_source vddh 1
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source vdd 1

* non-overlapping phase inputs
* Drive the core's inputs as bb_nol does at tt, B resting high, both low for a 4 ns gap at each edge.
.param fclk=20e6
.param period={1/fclk}
.param tstart=50n
.param gap=4n
.param edge=0.5n
Vna na_source 0 pulse(0 {vdd} {tstart+gap} {edge} {edge} {period/2-gap-edge} {period})
Rna na_source na 1k
Vnb nb_source 0 pulse({vdd} 0 {tstart} {edge} {edge} {period/2+gap-edge} {period})
Rnb nb_source nb 1k

* pump core
Xpump na nb rail vddh vdd 0 bb_pump

* reservoir and load
* Hold 1 uA for the open-circuit rail, then step to 25 uA and 50 uA for the slope.
XCR rail 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 $ 20 pF, small so that the rail settles quickly
.param tload25=2.5u
.param tload50=4.5u
.param tstop=6u
Iload rail 0 pwl(0 1u {tload25} 1u {tload25+10n} 25u {tload50} 25u {tload50+10n} 50u)

* start near the open-circuit levels
* Precharge the rail below its open-circuit level (0.8 V across each transfer device) and the pump nodes
* to match the resting phases, A low and B high. Near zero load the rail creeps up for tens of
* microseconds and can only come down through the load, so it must never start above its final level.
.param rail_start={vddh+0.98*(2*vddh+vdd)-3.2}
.ic v(rail)={rail_start} v(xpump.n1)={vddh-0.5} v(xpump.n2)={rail_start+1-vddh} v(xpump.n3)={rail_start+0.5-vddh}

* Limit the step to 0.5 ns, as the whole-circuit runs do
.tran 0.1n {tstop} 0 0.5n
.save v(rail) v(xpump.n1) v(xpump.n2) v(xpump.n3) v(na) v(nb) v(xpump.phase_a) v(xpump.phase_b) v(vdd) v(vddh) i(vvdd) i(vvddh)
.csparam period={period} tstart={tstart} tload25={tload25} tload50={tload50} tstop={tstop}

.control
run
write run.raw

* preset figures
let pump_voc = -1
let pump_rout_kohm = -1
let i_vddh_ua = -1
let i_vdd_ua = -1

* average whole cycles before each load step
let window = 8 * period
let t0 = tload25 - window
let tdrift = t0 - window
let t1 = tload50 - window
let t2 = tstop - window
meas tran rail_open avg v(rail) from=$&t0 to=$&tload25
meas tran rail_early avg v(rail) from=$&tdrift to=$&t0
meas tran rail_25 avg v(rail) from=$&t1 to=$&tload50
meas tran rail_50 avg v(rail) from=$&t2 to=$&tstop
meas tran ivddh avg i(vvddh) from=$&t1 to=$&tload50
meas tran ivdd avg i(vvdd) from=$&t1 to=$&tload50

let pump_voc = rail_open
let pump_voc_drift_mv_us = (rail_open - rail_early) / window * 1e-3
let pump_rout_kohm = (rail_25 - rail_50) / 25u / 1k
let pump_rail_25ua = rail_25
let i_vddh_ua = -ivddh * 1e6
let i_vdd_ua = -ivdd * 1e6

* reverse stress of the middle transfer devices
let stress_d2 = vecmax(abs(v(xpump.n1) - v(xpump.n2)))
let stress_d3 = vecmax(abs(v(xpump.n2) - v(xpump.n3)))
let d_gate_stress = stress_d2
if stress_d3 > stress_d2
  let d_gate_stress = stress_d3
end

* fail on a missing measure
if pump_voc <= 0
  echo "error: open-circuit rail not measured"
  quit 1
end
if pump_rout_kohm <= 0
  echo "error: output resistance not measured"
  quit 1
end
if i_vddh_ua <= 0
  echo "error: vddh current not measured"
  quit 1
end
if i_vdd_ua <= 0
  echo "error: vdd current not measured"
  quit 1
end

echo "pump_voc = $&pump_voc"
echo "pump_voc_drift_mv_us = $&pump_voc_drift_mv_us"
echo "pump_rout_kohm = $&pump_rout_kohm"
echo "pump_rail_25ua = $&pump_rail_25ua"
echo "i_vddh_ua = $&i_vddh_ua"
echo "i_vdd_ua = $&i_vdd_ua"
echo "d_gate_stress = $&d_gate_stress"
.endc
.end
