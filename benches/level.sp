* budboost rail at the 4.5 or 4.0 V level, five outputs on
.include ../spice/budboost.spice
.include supplies.sp

* Level code, 1 for 4.5 V or 2 for 4.0 V, through the bench's 1 kohm
.param code=1
.param t_stop=4u
vsel1 sel1_s 0 {code==2 ? vdd : 0}
rsel1 sel1_s sel1 1k
vsel0 sel0_s 0 {code==1 ? vdd : 0}
rsel0 sel0_s sel0 1k

* Enable low while the supplies ramp, as the datasheet asks, so that every controller flop starts cleared
ven en_s 0 pwl(0 0 110n 0 111n {vdd})
ren en_s en 1k

* Every output on from the start, its load held at the rail until en rises
vsw0 sw0_s 0 pwl(0 0 100n {vdd})
rsw0 sw0_s sw0 1k
vsw1 sw1_s 0 pwl(0 0 100n {vdd})
rsw1 sw1_s sw1 1k
vsw2 sw2_s 0 pwl(0 0 100n {vdd})
rsw2 sw2_s sw2 1k
vsw3 sw3_s 0 pwl(0 0 100n {vdd})
rsw3 sw3_s sw3 1k
vsw4 sw4_s 0 pwl(0 0 100n {vdd})
rsw4 sw4_s sw4 1k
iload0 load0 0 pwl(0 0 110n 0 111n 20u)
iload1 load1 0 pwl(0 0 110n 0 111n 20u)
iload2 load2 0 pwl(0 0 110n 0 111n 20u)
iload3 load3 0 pwl(0 0 110n 0 111n 20u)
iload4 load4 0 pwl(0 0 110n 0 111n 20u)
.include threshold_level.sp

.tran 0.5n {t_stop} 0 0.5n uic
.csparam code={code}

.control

* Refuse a code whose threshold the bench does not preset
if code <> 1 & code <> 2
  echo "error: code $&code is not 1 or 2"
  quit 1
end

run
let ptot = -(v(vddh_s)*i(vvddh) + v(vdd_s)*i(vvdd) + v(vref_s)*i(vvref))
write run.raw
.endc
.end
