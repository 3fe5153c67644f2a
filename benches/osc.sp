Oscillator block bench

* Supplies and reference
Vvdd vsup 0 {vdd}
Rvdd vsup vdd 1
Vvref vrsrc 0 1.2
Rvref vrsrc vref 100

* Enable low, high at 200 ns, low again at 1300 ns
Ven ensrc 0 PWL(0 0 200n 0 201n {vdd} 1300n {vdd} 1301n 0)
Ren ensrc en 1k

X1 en vref clk vdd 0 bb_osc

* Clock pins of the controller plus wire
Cload clk 0 30f

.tran 0.05n 1500n
.save v(en) v(clk) v(vdd) v(vref) v(vsup) i(Vvdd) i(Vvref)

.control
run
let vmid = v(vsup)[0] / 2

* Find the edges, with a marker that a failed measure leaves in place
let t_en = -1
let t_r1 = -1
let t_r4 = -1
let t_r10 = -1
let t_f4 = -1
meas tran t_en when v(en)=$&vmid rise=1
meas tran t_r1 when v(clk)=$&vmid rise=1
meas tran t_r4 when v(clk)=$&vmid rise=4
meas tran t_r10 when v(clk)=$&vmid rise=10
meas tran t_f4 when v(clk)=$&vmid fall=1 td=$&t_r4
if t_en < 0 | t_r10 < 0
  echo "error: clk does not toggle ten times while enabled"
  quit 1
end
if t_r1 < t_en
  echo "error: clk rises before en"
  quit 1
end

* Check the rest level from 100 ns after en falls
let t_off = 1400n
let clk_max = -1
meas tran clk_max max v(clk) from=$&t_off to=1500n
if clk_max < 0
  echo "error: clk not measured after en falls"
  quit 1
end

* Average the power over six periods while running
let p_run = -v(vdd) * i(Vvdd) - v(vref) * i(Vvref)
let i_ref = -i(Vvref)
let p_avg = -1
let i_avg = -1
meas tran p_avg avg p_run from=$&t_r4 to=$&t_r10
meas tran i_avg avg i_ref from=$&t_r4 to=$&t_r10
if p_avg < 0 | i_avg < 0 | t_f4 < 0
  echo "error: power, current or duty not measured"
  quit 1
end

let f_clk_mhz = 6 / (t_r10 - t_r4) / 1e6
let t_first_ns = (t_r1 - t_en) / 1n
let period_ns = (t_r10 - t_r4) / 6 / 1n
let duty_pct = 100 * (t_f4 - t_r4) / (period_ns * 1n)
let power_uw = p_avg / 1u
let i_vref_ua = i_avg / 1u
echo "f_clk_mhz = $&f_clk_mhz"
echo "t_first_ns = $&t_first_ns"
echo "period_ns = $&period_ns"
echo "duty_pct = $&duty_pct"
echo "clk_rest_low = $&clk_max"
echo "power_uw = $&power_uw"
echo "i_vref_ua = $&i_vref_ua"
if t_first_ns > period_ns
  echo "error: first clk edge later than one period"
  quit 1
end
.endc
.end
