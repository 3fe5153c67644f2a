* budboost regulation with the switch on
.include ../spice/budboost.spice
.include supplies.sp
.include code00.sp
.include others_off.sp

* Enable and output 0 rise with the supplies, load charged
ven en_s 0 pwl(0 0 100n {vdd})
ren en_s en 1k
vsw0 sw0_s 0 pwl(0 0 100n {vdd})
rsw0 sw0_s sw0 1k
iload0 load0 0 20u
.include threshold.sp
.ic v(load0)=4.945

.tran 0.5n 6u 0 0.5n uic

.control
run
let ptot = -(v(vddh_s)*i(vvddh) + v(vdd_s)*i(vvdd) + v(vref_s)*i(vvref))
let ivref = -i(vvref)
meas tran i_vref_max max ivref from=300n to=6u
write run.raw
.endc
.end
