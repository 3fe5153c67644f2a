budboost phase path B testbench
.include ../spice/bb_phase.spice

* supplies
Vvddh vddh_source 0 {vddh}
Rvddh vddh_source vddh 1
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source vdd 1

* clock
.param fclk=15e6
.param period={1/fclk}
.param tstart=20n
Vclk clk_source 0 pulse(0 {vdd} {tstart} 1n 1n {period/2-1n} {period})
Rclk clk_source in 1k

* path B cell
Xphase in out vddh vdd vdd 0 bb_phase wpl=250 nfpl=10 wnl=400 nfnl=16 wslew=4

* flying capacitor C2 and extra load
* Add a 6 pF MIM beside C2 and hold both top plates at 0 V, so that about 54 pC at ss_cold passes the
* pull-up on every rising edge. In the pump part of that charge moves in the gap through the pull-down,
* and the rest into a top plate held by a transfer device, so this load is the harder case.
Vtop top 0 0
XC2 top out sky130_fd_pr__cap_mim_m3_1 W=109.5 L=109.5
XCX top out sky130_fd_pr__cap_mim_m3_1 W=54 L=54
cw_c2 out 0 173f $ wire-load estimate, bottom plate of C2 to substrate
cw_cx out 0 47f $ wire-load estimate, bottom plate of the extra load
cw_phase out 0 100f $ wire-load estimate, phase net

.tran 0.1n {tstart+6*period}
.save v(in) v(out) i(vvdd) i(vvddh) i(vtop)
.csparam period={period} tstart={tstart} vlogic={vdd}

.control
run

* preset figures
let t95_ns = -1
let q_pc = -1
let i_vdd_ua = -1
let i_vddh_ua = -1

* measure the fifth cycle
let tcycle = tstart + 4 * period
let tend = tcycle + period
let trise = tcycle - 1n
let tfall = tcycle + period / 2 - 1n
let vhalf = vlogic / 2
let v95 = 0.95 * vlogic
meas tran t95 trig v(in) val=$&vhalf rise=5 targ v(out) val=$&v95 td=$&tcycle rise=1
meas tran qtop integ i(vtop) from=$&trise to=$&tfall
meas tran ivdd avg i(vvdd) from=$&tcycle to=$&tend
meas tran ivddh avg i(vvddh) from=$&tcycle to=$&tend

let t95_ns = t95 * 1e9
let q_pc = qtop * 1e12
let i_vdd_ua = -ivdd * 1e6
let i_vddh_ua = -ivddh * 1e6

* fail on a missing measure
if t95_ns <= 0
  echo "error: t95 not measured"
  quit 1
end
if q_pc <= 0
  echo "error: charge not measured"
  quit 1
end
if i_vdd_ua <= 0
  echo "error: vdd current not measured"
  quit 1
end

echo "t95_ns = $&t95_ns"
echo "q_pc = $&q_pc"
echo "i_vdd_ua = $&i_vdd_ua"
echo "i_vddh_ua = $&i_vddh_ua"
.endc
.end
