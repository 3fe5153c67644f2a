* budboost rail at the comparator threshold
* Written by benches/threshold.py

* Set the rail, the divider ladder and the tap to the trip voltage and its fractions
.ic v(rail)=4.95
.ic v(xdut.xdiv.n1)=0.1500 v(xdut.xdiv.n2)=0.3000 v(xdut.xdiv.n3)=0.4500 v(xdut.xdiv.n4)=0.6000
.ic v(xdut.xdiv.n5)=0.7500 v(xdut.xdiv.n6)=0.9000 v(xdut.xdiv.n7)=1.0500 v(xdut.tap)=1.2000
.ic v(xdut.xdiv.n9)=1.3500 v(xdut.xdiv.n10)=1.5000 v(xdut.xdiv.n11)=1.6500 v(xdut.xdiv.n12)=1.8000
.ic v(xdut.xdiv.n13)=1.9500 v(xdut.xdiv.n14)=2.1000 v(xdut.xdiv.n15)=2.2500 v(xdut.xdiv.n16)=2.4000
.ic v(xdut.xdiv.n17)=2.5500 v(xdut.xdiv.n18)=2.7000 v(xdut.xdiv.n19)=2.8500 v(xdut.xdiv.n20)=3.0000
.ic v(xdut.xdiv.n21)=3.1500 v(xdut.xdiv.n22)=3.3000 v(xdut.xdiv.n23)=3.4500 v(xdut.xdiv.n24)=3.6000
.ic v(xdut.xdiv.n25)=3.7500 v(xdut.xdiv.n26)=3.9000 v(xdut.xdiv.n27)=4.0500 v(xdut.xdiv.n28)=4.2000
.ic v(xdut.xdiv.n29)=4.3500 v(xdut.xdiv.n30)=4.5000 v(xdut.xdiv.n31)=4.6500 v(xdut.xdiv.n32)=4.8000

* Set the pump nodes near their stopped state, before phase B rises with the supplies
.ic v(xdut.xpump.n1)={vddh-0.35} v(xdut.xpump.n2)={vddh-0.85} v(xdut.xpump.n3)={vddh+0.6}

* Set the drivers of outputs 1 to 4 off, with their pull-up gates at the rail
* From 0 V the pull-ups would charge the off loads from the reservoir while the supplies ramp.
.ic v(xdut.xdrv1.shift_b)=4.95 v(xdut.xdrv1.pu_gate)=4.95
.ic v(xdut.xdrv2.shift_b)=4.95 v(xdut.xdrv2.pu_gate)=4.95
.ic v(xdut.xdrv3.shift_b)=4.95 v(xdut.xdrv3.pu_gate)=4.95
.ic v(xdut.xdrv4.shift_b)=4.95 v(xdut.xdrv4.pu_gate)=4.95
