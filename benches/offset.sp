Divider and comparator trip bench

* Supplies and reference
Vvdd vsup 0 {vdd}
Rvdd vsup vdd 1
Vvref vrsrc 0 1.2
Rvref vrsrc vref 100

* Ramp the rail slowly through the trip
Vrail rsrc 0 PWL(0 4.85 1u 4.85 21u 5.05)
Rrail rsrc rail 1

* Divider at code 00, tap_sel0 high
X2 rail tap vdd 0 0 0 bb_div
X1 tap vref below vdd 0 bb_cmp

* One flop D input plus wire
Cload below 0 10f

.tran 10n 21u
.save v(rail) v(below) v(vsup)

.control
run
let vmid = v(vsup)[0] / 2

* Check that below starts high, then find its fall
let below_start = v(below)[0]
if below_start < vmid
  echo "error: below is low before the ramp"
  quit 1
end
let trip = -1
meas tran trip find v(rail) when v(below)=$&vmid fall=1
if trip < 0
  echo "error: below never falls"
  quit 1
end
echo "rail_trip = $&trip"
.endc
.end
