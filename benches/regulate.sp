* budboost regulation with the switch on
.include ../spice/budboost.spice
.include supplies.sp
.include code00.sp
.include others_off.sp

* Enable low while the supplies ramp, as the datasheet asks, so that every controller flop starts cleared
* Output 0's command rises with the supplies, and its load charges once enable rises.
ven en_s 0 pwl(0 0 110n 0 111n {vdd})
ren en_s en 1k
vsw0 sw0_s 0 pwl(0 0 100n {vdd})
rsw0 sw0_s sw0 1k
iload0 load0 0 pwl(0 0 110n 0 111n 20u)
.include threshold.sp

.tran 0.5n 6u 0 0.5n uic

.control
run
let ptot = -(v(vddh_s)*i(vvddh) + v(vdd_s)*i(vvdd) + v(vref_s)*i(vvref))
let ivref = -i(vvref)
meas tran i_vref_max max ivref from=300n to=6u
write run.raw
.endc
.end
