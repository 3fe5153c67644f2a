* budboost start-up from zero
.include ../spice/budboost.spice
.include supplies.sp
.include code00.sp
.include others_off.sp

* Enable at 200 ns, output 0 held off
ven en_s 0 pwl(0 0 200n 0 201n {vdd})
ren en_s en 1k
vsw0 sw0_s 0 0
rsw0 sw0_s sw0 1k

.tran 0.5n 8u 0 0.5n uic

.control
run
let ptot = -(v(vddh_s)*i(vvddh) + v(vdd_s)*i(vvdd) + v(vref_s)*i(vvref))
write run.raw
.endc
.end
