Rail sink block bench
.include spice/bb_dis.spice

* Supplies
Vvdd vsup 0 {vdd}
Rvdd vsup vdd 1

* Swept rail, one current probe per sink
Vrail rail 0 5.0
Vprobe_on rail rail_on 0
Vprobe_en_low rail rail_en_low 0
Vprobe_dis_low rail rail_dis_low 0

* Static sinks: on, en low with dis high, dis low with en high
X1 rail_on vdd vdd vdd 0 bb_dis
X2 rail_en_low vdd 0 vdd 0 bb_dis
X3 rail_dis_low 0 vdd vdd 0 bb_dis

* Switched sink on a 5.0 V rail, dis high from 100 to 300 ns
Vstep step_src 0 5.0
Rstep step_src rail_step 1
Vdis dis 0 PWL(0 0 100n 0 100.2n {vdd} 300n {vdd} 300.2n 0)
X4 rail_step dis vdd vdd 0 bb_dis

.save v(rail) i(Vprobe_on) i(Vprobe_en_low) i(Vprobe_dis_low) i(Vstep) v(dis) v(vdd) v(x4.sink_gate) v(x4.sink)

.control
echo "dc sweep of the rail, 3.5 to 5.0 V"
dc Vrail 3.5 5.0 0.01

* Sink current over the rail
let i_on = i(Vprobe_on)
let i_min = -1
let i_max = -1
meas dc i_min min i_on
meas dc i_max max i_on
if i_min <= 0 or i_max <= 0
  echo "error: sink current not measured"
  quit 1
end

* Off currents at 5.0 V, the last sweep point
let last = length(i_on) - 1
if abs(v(rail)[last] - 5.0) > 1m
  echo "error: sweep does not end at 5.0 V"
  quit 1
end
let i_en_low = abs(i(Vprobe_en_low)[last])
let i_dis_low = abs(i(Vprobe_dis_low)[last])

* Keep the dc figures, whose plot the transient replaces
let i_sink_min_ua = i_min / 1u
let i_sink_max_ua = i_max / 1u
let i_off_ua = max(i_en_low, i_dis_low) / 1u
set i_sink_min_ua = "$&i_sink_min_ua"
set i_sink_max_ua = "$&i_sink_max_ua"
set i_off_ua = "$&i_off_ua"

echo "transient, dis pulse on a 5.0 V rail"
tran 0.1n 500n

* Settled current and the two edges
let i_step = -i(Vstep)
let half_vdd = 0.5 * v(vdd)[0]
let i_final = -1
meas tran i_final avg i_step from=250n to=300n
if i_final <= 0
  echo "error: settled current not measured"
  quit 1
end
let i_90 = 0.9 * i_final
let i_10 = 0.1 * i_final
let t_dis_rise = -1
let t_dis_fall = -1
let t_on_end = -1
let t_off_end = -1
meas tran t_dis_rise when v(dis)=$&half_vdd rise=1
meas tran t_dis_fall when v(dis)=$&half_vdd fall=1
meas tran t_on_end when i_step=$&i_90 rise=last from=50n to=300n
meas tran t_off_end when i_step=$&i_10 fall=last from=250n to=500n
if t_dis_rise < 0 or t_dis_fall < 0 or t_on_end < 0 or t_off_end < 0
  echo "error: switching edge not found"
  quit 1
end

* Sink gate and drain excursions
let gate_over = v(x4.sink_gate) - v(vdd)
let gate_over_max = -9
let gate_min = 9
let drain_min = 9
meas tran gate_over_max max gate_over
meas tran gate_min min v(x4.sink_gate)
meas tran drain_min min v(x4.sink)
if gate_over_max < -8 or gate_min > 8 or drain_min > 8
  echo "error: sink excursions not measured"
  quit 1
end

let i_final_ua = i_final / 1u
let t_on_ns = (t_on_end - t_dis_rise) / 1n
let t_off_ns = (t_off_end - t_dis_fall) / 1n
let gate_over_vdd = gate_over_max
let gate_under_vss = -gate_min
let drain_under_vss = -drain_min
echo "i_sink_min_ua = $i_sink_min_ua"
echo "i_sink_max_ua = $i_sink_max_ua"
echo "i_off_ua = $i_off_ua"
echo "i_step_ua = $&i_final_ua"
echo "t_on_ns = $&t_on_ns"
echo "t_off_ns = $&t_off_ns"
echo "gate_over_vdd = $&gate_over_vdd"
echo "gate_under_vss = $&gate_under_vss"
echo "drain_under_vss = $&drain_under_vss"
.endc
.end
