* budboost output commands at staggered times and an enable-off window
.include ../spice/budboost.spice
.include supplies.sp
.include code00.sp

* Command and enable times
* Each output switches on 150 ns after the one before, output 1 switches off again, and en falls for 0.5 us
* with four outputs on.
.param t_first=0.2u t_stagger=0.15u t_off1=0.95u t_en_off=1.1u t_en_on=1.6u t_stop=2.15u

* Enable low while the supplies ramp, as the datasheet asks, so that every controller flop starts cleared
ven en_s 0 pwl(0 0 110n 0 111n {vdd} {t_en_off} {vdd} {t_en_off+1n} 0 {t_en_on} 0 {t_en_on+1n} {vdd})
ren en_s en 1k

* Output commands, each with its load current while commanded on
vsw0 sw0_s 0 pwl(0 0 {t_first} 0 {t_first+1n} {vdd})
rsw0 sw0_s sw0 1k
iload0 load0 0 pwl(0 0 {t_first} 0 {t_first+1n} 20u)
vsw1 sw1_s 0 pwl(0 0 {t_first+t_stagger} 0 {t_first+t_stagger+1n} {vdd} {t_off1} {vdd} {t_off1+1n} 0)
rsw1 sw1_s sw1 1k
iload1 load1 0 pwl(0 0 {t_first+t_stagger} 0 {t_first+t_stagger+1n} 20u {t_off1} 20u {t_off1+1n} 0)
vsw2 sw2_s 0 pwl(0 0 {t_first+2*t_stagger} 0 {t_first+2*t_stagger+1n} {vdd})
rsw2 sw2_s sw2 1k
iload2 load2 0 pwl(0 0 {t_first+2*t_stagger} 0 {t_first+2*t_stagger+1n} 20u)
vsw3 sw3_s 0 pwl(0 0 {t_first+3*t_stagger} 0 {t_first+3*t_stagger+1n} {vdd})
rsw3 sw3_s sw3 1k
iload3 load3 0 pwl(0 0 {t_first+3*t_stagger} 0 {t_first+3*t_stagger+1n} 20u)
vsw4 sw4_s 0 pwl(0 0 {t_first+4*t_stagger} 0 {t_first+4*t_stagger+1n} {vdd})
rsw4 sw4_s sw4 1k
iload4 load4 0 pwl(0 0 {t_first+4*t_stagger} 0 {t_first+4*t_stagger+1n} 20u)
.include threshold.sp

.tran 0.5n {t_stop} 0 0.5n uic

.control
run
let ptot = -(v(vddh_s)*i(vvddh) + v(vdd_s)*i(vvdd) + v(vref_s)*i(vvref))
write run.raw
.endc
.end
