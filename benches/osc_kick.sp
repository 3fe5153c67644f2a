Oscillator enable edges at every phase of the ring

* Supplies and reference
Vvdd vsup 0 {vdd}
Rvdd vsup vdd 1
Vvref vrsrc 0 1.2
Rvref vrsrc vref 100

* Enable pulses every 300 ns, each 2 ns longer than the one before
* The falling edges step through 82 ns of the ring's cycle, more than one period at every corner and crossing.
Ven ensrc 0 PWL(0 0
+ 200n 0 201n {vdd} 350n {vdd} 351n 0
+ 500n 0 501n {vdd} 652n {vdd} 653n 0
+ 800n 0 801n {vdd} 954n {vdd} 955n 0
+ 1100n 0 1101n {vdd} 1256n {vdd} 1257n 0
+ 1400n 0 1401n {vdd} 1558n {vdd} 1559n 0
+ 1700n 0 1701n {vdd} 1860n {vdd} 1861n 0
+ 2000n 0 2001n {vdd} 2162n {vdd} 2163n 0
+ 2300n 0 2301n {vdd} 2464n {vdd} 2465n 0
+ 2600n 0 2601n {vdd} 2766n {vdd} 2767n 0
+ 2900n 0 2901n {vdd} 3068n {vdd} 3069n 0
+ 3200n 0 3201n {vdd} 3370n {vdd} 3371n 0
+ 3500n 0 3501n {vdd} 3672n {vdd} 3673n 0
+ 3800n 0 3801n {vdd} 3974n {vdd} 3975n 0
+ 4100n 0 4101n {vdd} 4276n {vdd} 4277n 0
+ 4400n 0 4401n {vdd} 4578n {vdd} 4579n 0
+ 4700n 0 4701n {vdd} 4880n {vdd} 4881n 0
+ 5000n 0 5001n {vdd} 5182n {vdd} 5183n 0
+ 5300n 0 5301n {vdd} 5484n {vdd} 5485n 0
+ 5600n 0 5601n {vdd} 5786n {vdd} 5787n 0
+ 5900n 0 5901n {vdd} 6088n {vdd} 6089n 0
+ 6200n 0 6201n {vdd} 6390n {vdd} 6391n 0
+ 6500n 0 6501n {vdd} 6692n {vdd} 6693n 0
+ 6800n 0 6801n {vdd} 6994n {vdd} 6995n 0
+ 7100n 0 7101n {vdd} 7296n {vdd} 7297n 0
+ 7400n 0 7401n {vdd} 7598n {vdd} 7599n 0
+ 7700n 0 7701n {vdd} 7900n {vdd} 7901n 0
+ 8000n 0 8001n {vdd} 8202n {vdd} 8203n 0
+ 8300n 0 8301n {vdd} 8504n {vdd} 8505n 0
+ 8600n 0 8601n {vdd} 8806n {vdd} 8807n 0
+ 8900n 0 8901n {vdd} 9108n {vdd} 9109n 0
+ 9200n 0 9201n {vdd} 9410n {vdd} 9411n 0
+ 9500n 0 9501n {vdd} 9712n {vdd} 9713n 0
+ 9800n 0 9801n {vdd} 10014n {vdd} 10015n 0
+ 10100n 0 10101n {vdd} 10316n {vdd} 10317n 0
+ 10400n 0 10401n {vdd} 10618n {vdd} 10619n 0
+ 10700n 0 10701n {vdd} 10920n {vdd} 10921n 0
+ 11000n 0 11001n {vdd} 11222n {vdd} 11223n 0
+ 11300n 0 11301n {vdd} 11524n {vdd} 11525n 0
+ 11600n 0 11601n {vdd} 11826n {vdd} 11827n 0
+ 11900n 0 11901n {vdd} 12128n {vdd} 12129n 0
+ 12200n 0 12201n {vdd} 12430n {vdd} 12431n 0
+ 12500n 0 12501n {vdd} 12732n {vdd} 12733n 0)
Ren ensrc en 1k

X1 en vref clk vdd 0 bb_osc

* Clock pins of the controller plus wire
Cload clk 0 30f

.tran 0.05n 12800n
.save v(en) v(clk) v(vdd)
.save v(x1.r1) v(x1.r2) v(x1.nbias) v(x1.pbias) v(x1.sp1) v(x1.n1) v(x1.m1) v(x1.sn1)
.save v(x1.sp2) v(x1.n2) v(x1.sn2) v(x1.sp3) v(x1.n3) v(x1.sn3) v(x1.nb)

.control
run

* Check that the ring runs in every pulse
let vmid = v(vdd)[length(v(vdd)) - 1] / 2
let t_last = -1
meas tran t_last when v(clk)=$&vmid rise=84
if t_last < 0
  echo "error: clk rises fewer than 84 times over the 42 pulses"
  quit 1
end
* Find the largest excursion of an inner node past vss or vdd, from 10 ns after the supply is up
let kick = 0
set kick_node = none
foreach node r1 r2 nbias pbias sp1 n1 m1 sn1 sp2 n2 sn2 sp3 n3 sn3 nb
  let node_min = 99
  let node_over = -99
  let over = v(x1.$node) - v(vdd)
  meas tran node_min min v(x1.$node) from=10n
  meas tran node_over max over from=10n
  if node_min > 98 | node_over < -98
    echo "error: excursion of x1.$node not measured"
    quit 1
  end
  if -node_min > kick
    let kick = -node_min
    set kick_node = $node
  end
  if node_over > kick
    let kick = node_over
    set kick_node = $node
  end
end
let enable_kick_mv = kick / 1m
echo "enable_kick_mv = $&enable_kick_mv"
echo "largest excursion at x1.$kick_node"
.endc
.end
