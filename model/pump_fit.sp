budboost pump current at two rail levels

* Supplies
Vvddh vddh_source 0 {vddh}
Rvddh vddh_source vddh 1
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source vdd 1

* Gated clock at the ring's period and duty, through the non-overlap generator
.param fclk=20e6
.param duty=0.5
.param period={1/fclk}
.param edge=0.3n
.param tstart=50n
Vclk pump_clk 0 pulse(0 {vdd} {tstart} {edge} {edge} {duty*period-edge} {period})
Cclk pump_clk 0 20f
Xnol pump_clk na nb vdd 0 bb_nol
Xpump na nb rail vddh vdd 0 bb_pump

* Rail held at a heavy level, then near regulation
* Below a knee that moves from about 2.5 V at tt to 3.3 V at ff_hot the pump gives far more current, but the
* rail passes that range quickly, so the heavy level is set at 3.0 V to fit the range where start-up spends its
* time. It comes first because the pump starts from rest and reaches it sooner.
.param v_heavy=3.0
.param v_light=5.0
.param t_light=1.5u
.param tstop=3u
Vrail rail 0 pwl(0 {v_heavy} {t_light} {v_heavy} {t_light+20n} {v_light})

* Limit the step to 0.5 ns, as the whole-circuit runs do
.tran 0.1n {tstop} 0 0.5n
.save v(rail) i(Vrail) v(pump_clk)
.csparam period={period} t_light={t_light} tstop={tstop} v_light={v_light} v_heavy={v_heavy}

.control
run

* Average whole cycles at the end of each level, and the eight cycles before for the drift
* The pump's current flows into the source's positive terminal.
let window = 8 * period
let t1 = t_light - window
let t0 = t1 - window
let t3 = tstop - window
let t2 = t3 - window
let i_heavy = -1
let i_heavy_early = -1
let i_light = -1
let i_light_early = -1
meas tran i_heavy avg i(Vrail) from=$&t1 to=$&t_light
meas tran i_heavy_early avg i(Vrail) from=$&t0 to=$&t1
meas tran i_light avg i(Vrail) from=$&t3 to=$&tstop
meas tran i_light_early avg i(Vrail) from=$&t2 to=$&t3

* Fail on a measure that did not run or a pump that does not deliver
if i_heavy <= 0 | i_light <= 0 | i_heavy_early <= 0 | i_light_early <= 0
  echo "error: pump current not measured at both levels"
  quit 1
end
if i_heavy <= i_light
  echo "error: pump current at the heavy level is not above the light level's"
  quit 1
end
let drift_light = abs(i_light - i_light_early) / i_light
let drift_heavy = abs(i_heavy - i_heavy_early) / i_heavy
if drift_light > 0.01 | drift_heavy > 0.01
  echo "error: pump current still drifting by over 1% in eight cycles"
  quit 1
end

let pump_v_light = v_light
let pump_v_heavy = v_heavy
let pump_i_light_ua = i_light / 1u
let pump_i_heavy_ua = i_heavy / 1u
let pump_drift_light_pct = 100 * (i_light - i_light_early) / i_light
let pump_drift_heavy_pct = 100 * (i_heavy - i_heavy_early) / i_heavy
echo "pump_v_light = $&pump_v_light"
echo "pump_v_heavy = $&pump_v_heavy"
echo "pump_i_light_ua = $&pump_i_light_ua"
echo "pump_i_heavy_ua = $&pump_i_heavy_ua"
echo "pump_drift_light_pct = $&pump_drift_light_pct"
echo "pump_drift_heavy_pct = $&pump_drift_heavy_pct"
.endc
.end
