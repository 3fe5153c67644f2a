* budboost regulation with the switch on
.include ../spice/budboost.spice
.include supplies.sp

* Enable and switch rise with the supplies, load charged
ven en_s 0 pwl(0 0 100n {vdd})
ren en_s en 1k
vsw sw_s 0 pwl(0 0 100n {vdd})
rsw sw_s sw 1k
iload load 0 20u
.include threshold.sp
.ic v(load)=4.95

.tran 0.5n 6u 0 0.5n uic

.control
run
let ptot = -(v(vddh_s)*i(vvddh) + v(vdd_s)*i(vvdd) + v(vref_s)*i(vvref))
let ivref = -i(vvref)
meas tran i_vref_max max ivref from=300n to=6u
write run.raw
.endc
.end
