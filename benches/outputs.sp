* budboost five outputs in regulation
.include ../spice/budboost.spice
.include supplies.sp
.include code00.sp

* Command times
.param t_first=1.3u t_off=2.5u t_on=3u t_stop=5.8u

* Enable low while the supplies ramp, as the datasheet asks, so that every controller flop starts cleared
ven en_s 0 pwl(0 0 110n 0 111n {vdd})
ren en_s en 1k

* Output 0 on alone while the others are on, then off and on with them
vsw0 sw0_s 0 pwl(0 0 {t_first} 0 {t_first+1n} {vdd} {t_off} {vdd} {t_off+1n} 0 {t_on} 0 {t_on+1n} {vdd})
rsw0 sw0_s sw0 1k
iload0 load0 0 pwl(0 0 {t_first} 0 {t_first+1n} 20u {t_off} 20u {t_off+1n} 0 {t_on} 0 {t_on+1n} 20u)

* Outputs 1 to 4 on from the start, their loads held at the rail until en rises, off and on with output 0
vsw1 sw1_s 0 pwl(0 0 100n {vdd} {t_off} {vdd} {t_off+1n} 0 {t_on} 0 {t_on+1n} {vdd})
rsw1 sw1_s sw1 1k
iload1 load1 0 pwl(0 0 110n 0 111n 20u {t_off} 20u {t_off+1n} 0 {t_on} 0 {t_on+1n} 20u)
vsw2 sw2_s 0 pwl(0 0 100n {vdd} {t_off} {vdd} {t_off+1n} 0 {t_on} 0 {t_on+1n} {vdd})
rsw2 sw2_s sw2 1k
iload2 load2 0 pwl(0 0 110n 0 111n 20u {t_off} 20u {t_off+1n} 0 {t_on} 0 {t_on+1n} 20u)
vsw3 sw3_s 0 pwl(0 0 100n {vdd} {t_off} {vdd} {t_off+1n} 0 {t_on} 0 {t_on+1n} {vdd})
rsw3 sw3_s sw3 1k
iload3 load3 0 pwl(0 0 110n 0 111n 20u {t_off} 20u {t_off+1n} 0 {t_on} 0 {t_on+1n} 20u)
vsw4 sw4_s 0 pwl(0 0 100n {vdd} {t_off} {vdd} {t_off+1n} 0 {t_on} 0 {t_on+1n} {vdd})
rsw4 sw4_s sw4 1k
iload4 load4 0 pwl(0 0 110n 0 111n 20u {t_off} 20u {t_off+1n} 0 {t_on} 0 {t_on+1n} 20u)
.include threshold_others.sp

.tran 0.5n {t_stop} 0 0.5n uic

.control
run
let ptot = -(v(vddh_s)*i(vvddh) + v(vdd_s)*i(vvdd) + v(vref_s)*i(vvref))
write run.raw
.endc
.end
