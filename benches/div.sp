Divider block bench

* Supplies and reference for the comparator load
Vvdd vsup 0 {vdd}
Rvdd vsup vdd 1
Vvref vrsrc 0 1.2
Rvref vrsrc vref 100

* Level code, one tap switch high through 1 kohm, none for code 3
.param code=0
.param level={code==0 ? 5.0 : code==1 ? 4.5 : code==2 ? 4.0 : 3.5}
Vsel0 sel0_s 0 {code==0 ? vdd : 0}
Rsel0 sel0_s tap_sel0 1k
Vsel1 sel1_s 0 {code==1 ? vdd : 0}
Rsel1 sel1_s tap_sel1 1k
Vsel2 sel2_s 0 {code==2 ? vdd : 0}
Rsel2 sel2_s tap_sel2 1k

* Rail step from 96.5% to 98.5% of the level at 100 ns
* The step stays under the trip at 99%, so the comparator's kickback as it switches stays out of the tap
* figures.
Vrail rsrc 0 PWL(0 {0.965 * level} 100n {0.965 * level} 101n {0.985 * level})
Rrail rsrc rail 1

X2 rail tap tap_sel0 tap_sel1 tap_sel2 0 bb_div
X1 tap vref below vdd 0 bb_cmp
Cload below 0 10f

.tran 0.02n 1600n
.save v(rail) v(tap) i(Vrail)
.csparam code={code}
.csparam level={level}

.control

* Refuse a code outside 0 to 3
if code < 0 | code > 3 | code <> floor(code)
  echo "error: code $&code is not 0, 1, 2 or 3"
  quit 1
end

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

* Compare the ratio with the one that trips at 99% of the level
let ratio_target = 1.2 / (0.99 * level)
let ratio_error_pct = 100 * (div_ratio / ratio_target - 1)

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

* Find the last time the tap is more than 5% of its step from its final value
let tap_error = abs(v(tap) - v_tap1) - 0.05 * (v_tap1 - v_tap0)
let t_last = -1
meas tran t_last when tap_error=0 cross=LAST from=100n
if t_last < 0
  echo "error: tap never settles within 5% of its step"
  quit 1
end
let t_settle_ns = (t_last - 100n) / 1n

echo "code = $&code"
echo "div_ratio = $&div_ratio"
echo "ratio_error_pct = $&ratio_error_pct"
echo "div_mohm = $&div_mohm"
echo "i_div_ua = $&i_div_ua"
echo "tau_ns = $&tau_ns"
echo "jump_pct = $&jump_pct"
echo "dip_pct = $&dip_pct"
echo "t_settle_ns = $&t_settle_ns"
.endc
.end
