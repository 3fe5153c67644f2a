Load driver block bench
.include spice/bb_drv.spice

* Supplies
Vvdd vsup 0 {vdd}
Rvdd vsup vdd 1

* Rail held by a 550 pF reservoir and a 5.0 V source through 1 kohm
Vrail rsrc 0 5.0
Rrail rsrc rail 1k
Xres rail 0 sky130_fd_pr__cap_mim_m3_1 W=524 L=524

* en low with sw high, then one on-off cycle, then en falling with sw high
Ven ensrc 0 PWL(0 0 800n 0 801n {vdd} 10000n {vdd} 10001n 0)
Ren ensrc en 1k
Vsw swsrc 0 PWL(0 {vdd} 600n {vdd} 601n 0 1000n 0 1001n {vdd} 6000n {vdd} 6001n 0 9000n 0 9001n {vdd})
Rsw swsrc sw 1k

X1 sw en load rail vdd 0 bb_drv

* Load switch gate, 20 pF and 20 uA while on
Cload load 0 20p
Isink load 0 PWL(0 0 1000n 0 1001n 20u 6000n 20u 6001n 0 9000n 0 9001n 20u 10000n 20u 10001n 0)

* Start-up of a second driver, rail from 0 to 5.0 V over 2 us with en, sw and the sink on throughout
* The sink is kept ideal, because the pull-down's channel and drain junction give it a path, and a sink
* that fades near vss would hide a load that nothing holds.
Vvdd2 vsup2 0 {vdd}
Rvdd2 vsup2 vdd2 1
Vramp ramp 0 PWL(0 0 100n 0 2100n 5.0)
Ren2 vdd2 en2 1k
Rsw2 vdd2 sw2 1k
X2 sw2 en2 load2 ramp vdd2 0 bb_drv
Cload2 load2 0 20p
Isink2 load2 0 20u

.tran 0.2n 10500n
.save v(load) v(rail) v(sw) v(en) v(vdd) i(Vrail) i(Vvdd) v(x1.gate_a) v(x1.gate_b)
.save v(load2) v(ramp) i(Vramp)

.control
run

* Settled load and static rail currents
let i_rail = -i(Vrail)
let v_on = -1
let i_off = -1
let i_on = -1
meas tran v_on avg v(load) from=5000n to=5950n
meas tran i_off avg i_rail from=300n to=950n
meas tran i_on avg i_rail from=5000n to=5950n
if v_on < 4
  echo "error: load does not reach the rail"
  quit 1
end

* Edges, 10 to 90% of the settled load
let v10 = 0.1 * v_on
let v90 = 0.9 * v_on
let t10r = -1
let t90r = -1
let t90f = -1
let t10f = -1
meas tran t10r when v(load)=$&v10 rise=1 td=1000n
meas tran t90r when v(load)=$&v90 rise=1 td=1000n
meas tran t90f when v(load)=$&v90 fall=1 td=6000n
meas tran t10f when v(load)=$&v10 fall=1 td=6000n
if t90r < 0 or t10f < 0
  echo "error: load edge not found"
  quit 1
end

* Charge of one on-off cycle
* The static on current, which holds the 20 uA sink, and the static off current are taken out over their own times.
let q_cycle = 0
meas tran q_cycle integ i_rail from=950n to=9000n
let q_rail_pc = (q_cycle - i_on * 5000n - i_off * 3050n) / 1p
let q_load_pc = 20p * v_on / 1p
if q_rail_pc < 0.5 * q_load_pc
  echo "error: cycle charge below the load charge"
  quit 1
end

* Load while en is low
let load_en_low = -1
let load_en_fall = -1
meas tran load_en_low max v(load) from=10n to=800n
meas tran load_en_fall max v(load) from=10300n to=10500n
if load_en_low < 0 or load_en_fall < 0
  echo "error: en-low windows not measured"
  quit 1
end

* NAND outputs above vdd, where their pull-up drains are forward-biased
let over_a = v(x1.gate_a) - v(vdd)
let over_b = v(x1.gate_b) - v(vdd)
let over_a_max = -9
let over_b_max = -9
meas tran over_a_max max over_a from=10n to=10500n
meas tran over_b_max max over_b from=10n to=10500n
if over_a_max < -1 or over_b_max < -1
  echo "error: NAND outputs not measured"
  quit 1
end

* Start-up ramp
* The pull-up conducts once the rail supplies the whole sink current. The load follows from the
* first point after that where it is within 10% of the rail.
let i_ramp = -i(Vramp)
let follow = v(load2) - 0.9 * v(ramp)
let t_conduct = -1
let t_follow = -1
meas tran t_conduct when i_ramp=20u rise=1 td=100n
if t_conduct < 0
  echo "error: pull-up does not conduct in the ramp"
  quit 1
end
meas tran t_follow when follow=0 rise=1 td=$&t_conduct
if t_follow < 0 or t_follow > 2100n
  echo "error: load does not follow the ramp"
  quit 1
end
let ramp_min = 99
let ramp_max = -99
let ramp_conduct = -1
let ramp_follow = -1
meas tran ramp_min min v(load2) from=0 to=2100n
meas tran ramp_max max v(load2) from=0 to=$&t_conduct
meas tran ramp_conduct find v(ramp) at=$&t_conduct
meas tran ramp_follow find v(ramp) at=$&t_follow
if ramp_min > 90 or ramp_max < -90 or ramp_conduct < 0 or ramp_follow < 0
  echo "error: ramp figures not measured"
  quit 1
end

let t_rise_ns = (t90r - t10r) / 1n
let t_fall_ns = (t10f - t90f) / 1n
let i_rail_static_on_ua = (i_on - 20u) / 1u
let i_rail_static_off_ua = i_off / 1u
let q_extra_pc = q_rail_pc - q_load_pc
let load_with_en_low = load_en_low
let load_after_en_fall = load_en_fall
echo "t_rise_ns = $&t_rise_ns"
echo "t_fall_ns = $&t_fall_ns"
echo "q_rail_pc = $&q_rail_pc"
echo "q_extra_pc = $&q_extra_pc"
echo "i_rail_static_on_ua = $&i_rail_static_on_ua"
echo "i_rail_static_off_ua = $&i_rail_static_off_ua"
echo "load_with_en_low = $&load_with_en_low"
echo "load_after_en_fall = $&load_after_en_fall"
let nand_over_vdd = max(over_a_max, over_b_max)
echo "nand_over_vdd = $&nand_over_vdd"
let ramp_load_under_vss = -ramp_min
let ramp_load_float = ramp_max
let ramp_pull_up_rail = ramp_conduct
let ramp_follow_rail = ramp_follow
echo "ramp_load_under_vss = $&ramp_load_under_vss"
echo "ramp_load_float = $&ramp_load_float"
echo "ramp_pull_up_rail = $&ramp_pull_up_rail"
echo "ramp_follow_rail = $&ramp_follow_rail"
.endc
.end
