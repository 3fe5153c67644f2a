* budboost rail at the comparator threshold
* Written by benches/threshold.py

* Set the rail just under the trip, and the divider ladder and the tap to its fractions
.ic v(rail)=4.93
.ic v(xdut.xdiv.n1)=0.1494 v(xdut.xdiv.n2)=0.2988 v(xdut.xdiv.n3)=0.4482 v(xdut.xdiv.n4)=0.5976
.ic v(xdut.xdiv.n5)=0.7470 v(xdut.xdiv.n6)=0.8964 v(xdut.xdiv.n7)=1.0458 v(xdut.tap)=1.1952
.ic v(xdut.xdiv.n9)=1.3445 v(xdut.xdiv.n10)=1.4939 v(xdut.xdiv.n11)=1.6433 v(xdut.xdiv.n12)=1.7927
.ic v(xdut.xdiv.n13)=1.9421 v(xdut.xdiv.n14)=2.0915 v(xdut.xdiv.n15)=2.2409 v(xdut.xdiv.n16)=2.3903
.ic v(xdut.xdiv.n17)=2.5397 v(xdut.xdiv.n18)=2.6891 v(xdut.xdiv.n19)=2.8385 v(xdut.xdiv.n20)=2.9879
.ic v(xdut.xdiv.n21)=3.1373 v(xdut.xdiv.n22)=3.2867 v(xdut.xdiv.n23)=3.4361 v(xdut.xdiv.n24)=3.5855
.ic v(xdut.xdiv.n25)=3.7348 v(xdut.xdiv.n26)=3.8842 v(xdut.xdiv.n27)=4.0336 v(xdut.xdiv.n28)=4.1830
.ic v(xdut.xdiv.n29)=4.3324 v(xdut.xdiv.n30)=4.4818 v(xdut.xdiv.n31)=4.6312 v(xdut.xdiv.n32)=4.7806

* Set the pump nodes near their stopped state, before phase B rises with the supplies
.ic v(xdut.xpump.n1)={vddh-0.35} v(xdut.xpump.n2)={vddh-0.85} v(xdut.xpump.n3)={vddh+0.6}

* Set the drivers of outputs 1 to 4 off, with their pull-up gates at the rail
* From 0 V the pull-ups would charge the off loads from the reservoir while the supplies ramp.
.ic v(xdut.xdrv1.shift_b)=4.93 v(xdut.xdrv1.pu_gate)=4.93
.ic v(xdut.xdrv2.shift_b)=4.93 v(xdut.xdrv2.pu_gate)=4.93
.ic v(xdut.xdrv3.shift_b)=4.93 v(xdut.xdrv3.pu_gate)=4.93
.ic v(xdut.xdrv4.shift_b)=4.93 v(xdut.xdrv4.pu_gate)=4.93
