* budboost bench supplies and dut

* Supplies and reference ramp in 100 ns
.param tramp=100n
vvddh vddh_s 0 pwl(0 0 {tramp} {vddh})
rvddh vddh_s vddh 1
vvdd vdd_s 0 pwl(0 0 {tramp} {vdd})
rvdd vdd_s vdd 1
vvref vref_s 0 pwl(0 0 {tramp} 1.2)
rvref vref_s vref 100

* Device under test, every output with its load switch gate
xdut vddh vdd 0 vref en sel0 sel1 sw0 sw1 sw2 sw3 sw4 rail load0 load1 load2 load3 load4 pgood budboost
cpgood pgood 0 10f
cload0 load0 0 20p
cload1 load1 0 20p
cload2 load2 0 20p
cload3 load3 0 20p
cload4 load4 0 20p
