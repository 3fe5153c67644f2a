Comparator block bench

* Supplies and reference
Vvdd vsup 0 {vdd}
Rvdd vsup vdd 1
Vvref vrsrc 0 1.2
Rvref vrsrc vref 100

* Rail steps that put the tap 50 mV under, 5 mV over, 50 mV over and 5 mV under 1.2 V
.param kdiv = {33 / 8}
Vrail rsrc 0 PWL(0 {1.15 * kdiv} 300n {1.15 * kdiv} 301n {1.205 * kdiv} 600n {1.205 * kdiv}
+ 601n {1.25 * kdiv} 900n {1.25 * kdiv} 901n {1.195 * kdiv} 1200n {1.195 * kdiv})
Rrail rsrc rail 1

* Divider at code 00, tap_sel0 high
X2 rail inp vdd 0 0 0 bb_div
X1 inp vref below vdd 0 bb_cmp

* One flop D input plus wire
Cload below 0 10f

.tran 0.05n 1200n
.save v(rail) v(inp) v(vref) v(vsup) v(below) i(Vvdd) i(Vvref)

.control
run
let vmid = v(vsup)[0] / 2
let rmid_up = 1.1775 * 33 / 8
let rmid_down = 1.2225 * 33 / 8

* Measure the delay at 5 mV overdrive in both directions
let t_in_f = -1
let t_out_f = -1
let t_in_r = -1
let t_out_r = -1
meas tran t_in_f when v(rail)=$&rmid_up rise=1 td=250n
meas tran t_out_f when v(below)=$&vmid fall=1 td=250n
meas tran t_in_r when v(rail)=$&rmid_down fall=1 td=850n
meas tran t_out_r when v(below)=$&vmid rise=1 td=850n
if t_in_f < 0 | t_in_r < 0
  echo "error: rail steps not found"
  quit 1
end
if t_out_f < t_in_f
  echo "error: below does not fall after the step"
  quit 1
end
if t_out_r < t_in_r
  echo "error: below does not rise after the step"
  quit 1
end

* Average the idle currents with below high, then low
let i_dd = -i(Vvdd)
let i_ref = -i(Vvref)
let i_dd_high = -1
let i_dd_low = -1
let i_ref_avg = -1
meas tran i_dd_high avg i_dd from=200n to=300n
meas tran i_dd_low avg i_dd from=500n to=600n
meas tran i_ref_avg avg i_ref from=200n to=300n
if i_dd_high < 0 | i_dd_low < 0 | i_ref_avg < 0
  echo "error: currents not measured"
  quit 1
end

let t_fall_ns = (t_out_f - t_in_f) / 1n
let t_rise_ns = (t_out_r - t_in_r) / 1n
let i_vref_ua = i_ref_avg / 1u
let i_vdd_ua = i_dd_high / 1u
let i_vdd_low_ua = i_dd_low / 1u
echo "t_fall_ns = $&t_fall_ns"
echo "t_rise_ns = $&t_rise_ns"
echo "i_vref_ua = $&i_vref_ua"
echo "i_vdd_ua = $&i_vdd_ua"
echo "i_vdd_low_ua = $&i_vdd_low_ua"

* Sweep the rail through the trip and find the balanced first stage
save v(rail) v(inp) v(vref) v(x1.o1) v(x1.d1) v(x1.tail)
+ @m.x1.xm1.msky130_fd_pr__nfet_01v8[vds] @m.x1.xm1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.x1.xm2.msky130_fd_pr__nfet_01v8[vds] @m.x1.xm2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.x1.xmt1.msky130_fd_pr__nfet_01v8[vds] @m.x1.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
dc Vrail 4.90 5.00 0.1m
let unbalance = v(x1.o1) - v(x1.d1)
let m1_margin = @m.x1.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let m2_margin = @m.x1.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let mt_margin = @m.x1.xmt1.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
let in_diff = v(inp) - v(vref)
let vm1 = -1
let vm2 = -1
let vmt = -1
let vin = 1
meas dc vm1 find m1_margin when unbalance=0
meas dc vm2 find m2_margin when unbalance=0
meas dc vmt find mt_margin when unbalance=0
meas dc vin find in_diff when unbalance=0
if vin > 0.5 | vm1 = -1 | vm2 = -1 | vmt = -1
  echo "error: first stage never balances in the sweep"
  quit 1
end
let inp_minus_vref_mv = vin / 1m
echo "vds_minus_vdsat_m1 = $&vm1"
echo "vds_minus_vdsat_m2 = $&vm2"
echo "vds_minus_vdsat_tail = $&vmt"
echo "inp_minus_vref_mv = $&inp_minus_vref_mv"
.endc
.end
