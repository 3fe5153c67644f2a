budboost rail capacitance and leakage at rest
.include ../spice/budboost.spice

* Supplies, with en and every output command low
Vvddh vddh 0 {vddh}
Vvdd vdd 0 {vdd}
Vvref vrsrc 0 1.2
Rvref vrsrc vref 100
Ven en 0 0
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Vsw0 sw0 0 0
Vsw1 sw1 0 0
Vsw2 sw2 0 0
Vsw3 sw3 0 0
Vsw4 sw4 0 0

xdut vddh vdd 0 vref en sel0 sel1 sw0 sw1 sw2 sw3 sw4 rail load0 load1 load2 load3 load4 pgood budboost
Cload0 load0 0 20p
Cload1 load1 0 20p
Cload2 load2 0 20p
Cload3 load3 0 20p
Cload4 load4 0 20p
Cpgood pgood 0 10f

* Rail held near 5.0 V through 1 kohm, with a unit AC current into it
Vhold hold 0 5.0
Rhold hold rail 1k
Iac 0 rail dc 0 ac 1

.control
op
let v_rail = v(rail)
let i_rail = (5.0 - v(rail)) / 1k
if v_rail < 4.9 | i_rail <= 0
  echo "error: rail not held near 5.0 V at rest"
  quit 1
end
let r_rail_mohm = v_rail / i_rail / 1e6
echo "r_rail_mohm = $&r_rail_mohm"

* The rail's admittance at 1 MHz is 1/R + j w C
ac lin 1 1meg 1meg
let admittance = 1 / v(rail)
let c_rail_pf = imag(admittance) / (2 * pi * 1meg) / 1p
echo "c_rail_pf = $&c_rail_pf"
.endc
.end
