* budboost bench supplies and dut

* Supplies and reference ramp in 100 ns
.param tramp=100n
vvddh vddh_s 0 pwl(0 0 {tramp} {vddh})
rvddh vddh_s vddh 1
vvdd vdd_s 0 pwl(0 0 {tramp} {vdd})
rvdd vdd_s vdd 1
vvref vref_s 0 pwl(0 0 {tramp} 1.2)
rvref vref_s vref 100

* Device under test
xdut vddh vdd 0 vref en sw rail load pgood budboost
cpgood pgood 0 10f
cload load 0 20p
