* budboost start-up from zero into regulation, output 0 on
.include ../spice/budboost.spice
.include supplies.sp
.include code00.sp
.include others_off.sp

* Enable at 200 ns, output 0 commanded on with the supplies
.param t_en=200n
.param tstop=6.5u
ven en_s 0 pwl(0 0 {t_en} 0 {t_en+1n} {vdd})
ren en_s en 1k
vsw0 sw0_s 0 pwl(0 0 100n {vdd})
rsw0 sw0_s sw0 1k

* Load current of 20 uA, which needs about 0.15 V across its sink
* An ideal source would pull the load below ground while the driver cannot yet pass the rail.
.param i_load=20u
.param sink_knee=50m
bload0 load0 0 i={i_load}*tanh(v(load0)/{sink_knee})

.tran 0.5n {tstop} 0 0.5n uic

.control
run
let ptot = -(v(vddh_s)*i(vvddh) + v(vdd_s)*i(vvdd) + v(vref_s)*i(vvref))
write run.raw
.endc
.end
