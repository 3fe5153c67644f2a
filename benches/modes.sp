* budboost code steps between 5.0 and 3.5 V, five outputs on
.include ../spice/budboost.spice
.include supplies.sp

* Code times
* Code 00 until t_down, then 11, and 00 again from t_up
.param t_down=1.5u t_up=6.2u t_stop=8.8u

* Enable low while the supplies ramp, as the datasheet asks, so that every controller flop starts cleared
ven en_s 0 pwl(0 0 110n 0 111n {vdd})
ren en_s en 1k

* Level code through the bench's 1 kohm
vsel1 sel1_s 0 pwl(0 0 {t_down} 0 {t_down+1n} {vdd} {t_up} {vdd} {t_up+1n} 0)
rsel1 sel1_s sel1 1k
vsel0 sel0_s 0 pwl(0 0 {t_down} 0 {t_down+1n} {vdd} {t_up} {vdd} {t_up+1n} 0)
rsel0 sel0_s sel0 1k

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
.include threshold_on.sp

.tran 0.5n {t_stop} 0 0.5n uic

.control
run
let ptot = -(v(vddh_s)*i(vvddh) + v(vdd_s)*i(vvdd) + v(vref_s)*i(vvref))
write run.raw
.endc
.end
