* budboost switch-on in regulation
.include ../spice/budboost.spice
.include supplies.sp
.include code00.sp
.include others_off.sp

* Enable low while the supplies ramp, as the datasheet asks, so that every controller flop starts cleared
ven en_s 0 pwl(0 0 110n 0 111n {vdd})
ren en_s en 1k

* Output 0 on from 1 us to 7.5 us, load current with it
vsw0 sw0_s 0 pwl(0 0 1u 0 1.001u {vdd} 7.5u {vdd} 7.501u 0)
rsw0 sw0_s sw0 1k
iload0 load0 0 pwl(0 0 1u 0 1.001u 20u 7.5u 20u 7.501u 0)
.include threshold.sp

.tran 0.5n 8u 0 0.5n uic

.control
run
let ptot = -(v(vddh_s)*i(vvddh) + v(vdd_s)*i(vvdd) + v(vref_s)*i(vvref))
write run.raw
.endc
.end
