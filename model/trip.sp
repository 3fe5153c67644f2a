Comparator trip and delay at the rail

* Supplies and reference
Vvdd vsup 0 {vdd}
Rvdd vsup vdd 1
Vvref vrsrc 0 1.2
Rvref vrsrc vref 100

* Oscillator bias, which also flows in the reference's source resistance
.param i_osc=6u
Iosc vref 0 {i_osc}

* Level code, one tap switch high through 1 kohm, none for code 3
.param code=0
Vsel0 sel0_s 0 {code==0 ? vdd : 0}
Rsel0 sel0_s tap_sel0 1k
Vsel1 sel1_s 0 {code==1 ? vdd : 0}
Rsel1 sel1_s tap_sel1 1k
Vsel2 sel2_s 0 {code==2 ? vdd : 0}
Rsel2 sel2_s tap_sel2 1k

* Rail, swept for the trip, then stepped 20 mV either side of it
Vrail rsrc 0 dc 5.0 pulse(4.9 5.0 100n 0.5n 0.5n 300n 600n)
Rrail rsrc rail 1

X2 rail tap tap_sel0 tap_sel1 tap_sel2 0 bb_div
X1 tap vref below vdd 0 bb_cmp

* One flop D input plus wire
Cload below 0 10f

.csparam vmid={vdd/2}
.csparam code={code}

.control

* Refuse a code outside 0 to 3
if code < 0 | code > 3 | code <> floor(code)
  echo "error: code $&code is not 0, 1, 2 or 3"
  quit 1
end

* Sweep the rail up through the trip, from under the lowest level to well over the highest, in steps of 1 mV
let trip = -1
let i_trip = 1
dc Vrail 3.0 7.0 1m
meas dc trip when v(below)=$&vmid fall=1
if trip < 0
  echo "error: below never falls in the rail sweep"
  quit 1
end

* Take the divider's resistance at the trip
* The source's current is negative while it feeds the rail.
meas dc i_trip find i(Vrail) at=$&trip
if i_trip >= 0
  echo "error: no divider current at the trip"
  quit 1
end
let r_div_mohm = -trip / i_trip / 1e6

* Print it now, because its vector lives in the sweep's plot
echo "r_div_mohm = $&r_div_mohm"

* Step the rail 20 mV above the trip and back 20 mV under it
* A step limit of 0.1 ns times the delays of about 10 ns to 1%.
let low = trip - 20m
let high = trip + 20m
alter @Vrail[pulse] = [ $&low $&high 100n 0.5n 0.5n 300n 600n ]
tran 0.02n 600n 0 0.1n
let t_up = -1
let t_fall = -1
let t_down = -1
let t_rise = -1
meas tran t_up when v(rail)=$&trip rise=1 td=50n
meas tran t_fall when v(below)=$&vmid fall=1 td=50n
meas tran t_down when v(rail)=$&trip fall=1 td=350n
meas tran t_rise when v(below)=$&vmid rise=1 td=350n
if t_up < 0 | t_down < 0 | t_fall < t_up | t_rise < t_down
  echo "error: below does not follow the rail steps"
  quit 1
end

let delay_fall_ns = (t_fall - t_up) / 1n
let delay_rise_ns = (t_rise - t_down) / 1n
echo "code = $&code"
echo "trip = $&trip"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_rise_ns = $&delay_rise_ns"
.endc
.end
