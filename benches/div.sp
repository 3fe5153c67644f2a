Divider block bench

* Supplies and reference for the comparator load
Vvdd vsup 0 {vdd}
Rvdd vsup vdd 1
Vvref vrsrc 0 1.2
Rvref vrsrc vref 100

* Rail step from 4.9 V to 5.0 V at 100 ns
Vrail rsrc 0 PWL(0 4.9 100n 4.9 101n 5.0)
Rrail rsrc rail 1

X2 rail tap 0 bb_div
X1 tap vref below vdd 0 bb_cmp
Cload below 0 10f

.tran 0.02n 1600n
.save v(rail) v(tap) i(Vrail)

.control
run

* Read the ratio and current before the step
let t_pre = 99n
let v_rail0 = -1
let v_tap0 = -1
let i_rail0 = 1
meas tran v_rail0 find v(rail) at=$&t_pre
meas tran v_tap0 find v(tap) at=$&t_pre
meas tran i_rail0 find i(Vrail) at=$&t_pre
if v_rail0 < 0 | v_tap0 < 0 | i_rail0 > 0
  echo "error: no operating point before the step"
  quit 1
end
let div_ratio = v_tap0 / v_rail0
let i_div_ua = -i_rail0 / 1u
let div_mohm = v_rail0 / (-i_rail0) / 1e6

* Find when the tap covers 63% of its final step
let v_rail1 = v(rail)[length(v(rail)) - 1]
let v_tap1 = div_ratio * v_rail1
let v63 = v_tap0 + 0.632 * (v_tap1 - v_tap0)
let t_63 = -1
meas tran t_63 when v(tap)=$&v63 rise=1 td=100n
if t_63 < 0
  echo "error: tap never reaches 63% of its step"
  quit 1
end
let tau_ns = (t_63 - 100.5n) / 1n

* Measure the share of the step taken at once, and the lowest share later
let v_tap5 = -1
let v_tapmin = -1
meas tran v_tap5 find v(tap) at=106n
meas tran v_tapmin min v(tap) from=106n to=1600n
if v_tap5 < 0 | v_tapmin < 0
  echo "error: tap not measured after the step"
  quit 1
end
let jump_pct = 100 * (v_tap5 - v_tap0) / (v_tap1 - v_tap0)
let dip_pct = 100 * (v_tapmin - v_tap0) / (v_tap1 - v_tap0)

echo "div_ratio = $&div_ratio"
echo "div_mohm = $&div_mohm"
echo "i_div_ua = $&i_div_ua"
echo "tau_ns = $&tau_ns"
echo "jump_pct = $&jump_pct"
echo "dip_pct = $&dip_pct"
.endc
.end
