Comparator trip and delay at the rail

* Supplies and reference
Vvdd vsup 0 {vdd}
Rvdd vsup vdd 1
Vvref vrsrc 0 1.2
Rvref vrsrc vref 100

* Oscillator bias, which also flows in the reference's source resistance
.param i_osc=6u
Iosc vref 0 {i_osc}

* Rail, swept for the trip, then stepped 20 mV either side of it
Vrail rsrc 0 dc 5.0 pulse(4.9 5.0 100n 0.5n 0.5n 300n 600n)
Rrail rsrc rail 1

X2 rail tap 0 bb_div
X1 tap vref below vdd 0 bb_cmp

* One flop D input plus wire
Cload below 0 10f

.csparam vmid={vdd/2}

.control

* Sweep the rail up through the trip
let trip = -1
dc Vrail 4.0 6.0 0.5m
meas dc trip when v(below)=$&vmid fall=1
if trip < 0
  echo "error: below never falls in the rail sweep"
  quit 1
end

* Step the rail 20 mV above the trip and back 20 mV under it
let low = trip - 20m
let high = trip + 20m
alter @Vrail[pulse] = [ $&low $&high 100n 0.5n 0.5n 300n 600n ]
tran 0.02n 600n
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
echo "trip = $&trip"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_rise_ns = $&delay_rise_ns"
.endc
.end
