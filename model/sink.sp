Rail sink current against the rail
.include ../spice/bb_dis.spice

* Supplies
Vvdd vsup 0 {vdd}
Rvdd vsup vdd 1

* Sink held on through the bench's 1 kohm
Vdis dissrc 0 {vdd}
Rdis dissrc dis 1k
Ven ensrc 0 {vdd}
Ren ensrc en 1k

* Rail swept over the four levels
Vrail rsrc 0 5.0
Rrail rsrc rail 1

X1 rail dis en vdd 0 bb_dis

.control
dc Vrail 3.4 5.1 10m
let i_sink = -i(Vrail)

* Print the current every 250 mV from 3.5 to 5.0 V, named by the rail in mV
foreach millivolts 3500 3750 4000 4250 4500 4750 5000
  let level = $millivolts / 1000
  let point = -1
  meas dc point find i_sink when v(rail)=$&level
  if point <= 0
    echo "error: no sink current at $millivolts mV"
    quit 1
  end
  let point_ua = point / 1u
  echo "sink_ua_$millivolts = $&point_ua"
end
.endc
.end
