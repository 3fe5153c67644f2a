* budboost rail at the comparator threshold, outputs 1 to 4 on
* Written by benches/threshold.py

* Set the rail just under the trip of code 00, and the divider ladder and the tap to their shares
.ic v(rail)=4.945
.ic v(xdut.xdiv.seg2)=0.0000 v(xdut.xdiv.seg1)=0.0000 v(xdut.xdiv.lower)=0.0000 v(xdut.xdiv.n1)=0.1498
.ic v(xdut.xdiv.n2)=0.2997 v(xdut.xdiv.n3)=0.4495 v(xdut.xdiv.n4)=0.5994 v(xdut.xdiv.n5)=0.7492
.ic v(xdut.xdiv.n6)=0.8991 v(xdut.xdiv.n7)=1.0489 v(xdut.tap)=1.1988 v(xdut.xdiv.n9)=1.3486
.ic v(xdut.xdiv.n10)=1.4985 v(xdut.xdiv.n11)=1.6483 v(xdut.xdiv.n12)=1.7982 v(xdut.xdiv.n13)=1.9480
.ic v(xdut.xdiv.n14)=2.0979 v(xdut.xdiv.n15)=2.2477 v(xdut.xdiv.n16)=2.3976 v(xdut.xdiv.n17)=2.5474
.ic v(xdut.xdiv.n18)=2.6973 v(xdut.xdiv.n19)=2.8471 v(xdut.xdiv.n20)=2.9970 v(xdut.xdiv.n21)=3.1468
.ic v(xdut.xdiv.n22)=3.2967 v(xdut.xdiv.n23)=3.4465 v(xdut.xdiv.n24)=3.5964 v(xdut.xdiv.n25)=3.7462
.ic v(xdut.xdiv.n26)=3.8961 v(xdut.xdiv.n27)=4.0459 v(xdut.xdiv.n28)=4.1958 v(xdut.xdiv.n29)=4.3456
.ic v(xdut.xdiv.n30)=4.4955 v(xdut.xdiv.n31)=4.6453 v(xdut.xdiv.n32)=4.7952

* Set the pump nodes near their stopped state, before phase B rises with the supplies
.ic v(xdut.xpump.n1)={vddh-0.35} v(xdut.xpump.n2)={vddh-0.85} v(xdut.xpump.n3)={vddh+0.6}

* Set every driver off, with its pull-up gate at the rail
* From 0 V the pull-ups would charge the off loads from the reservoir while the supplies ramp.
.ic v(xdut.xdrv0.shift_b)=4.945 v(xdut.xdrv0.pu_gate)=4.945
.ic v(xdut.xdrv1.shift_b)=4.945 v(xdut.xdrv1.pu_gate)=4.945
.ic v(xdut.xdrv2.shift_b)=4.945 v(xdut.xdrv2.pu_gate)=4.945
.ic v(xdut.xdrv3.shift_b)=4.945 v(xdut.xdrv3.pu_gate)=4.945
.ic v(xdut.xdrv4.shift_b)=4.945 v(xdut.xdrv4.pu_gate)=4.945

* Start the loads of the outputs that are on at the rail
* Their drivers pull them down only while en is low, so little of their charge comes from the rail.
.ic v(load1)=4.945 v(load2)=4.945 v(load3)=4.945 v(load4)=4.945
