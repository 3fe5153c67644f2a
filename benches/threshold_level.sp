* budboost rail at the threshold of the level bench's code, five outputs on
* Written by benches/threshold.py

* Set the rail just under the trip of the code, and the divider ladder and the tap to their shares at that code
.ic v(rail)={code==1 ? 4.45 : 3.955}
.ic v(xdut.xdiv.seg2)=0.0000 v(xdut.xdiv.seg1)={code==1 ? 0.0000 : 0.1823}
.ic v(xdut.xdiv.lower)={code==1 ? 0.1582 : 0.3164} v(xdut.xdiv.n1)={code==1 ? 0.2883 : 0.4267}
.ic v(xdut.xdiv.n2)={code==1 ? 0.4183 : 0.5369} v(xdut.xdiv.n3)={code==1 ? 0.5484 : 0.6472}
.ic v(xdut.xdiv.n4)={code==1 ? 0.6784 : 0.7574} v(xdut.xdiv.n5)={code==1 ? 0.8085 : 0.8677}
.ic v(xdut.xdiv.n6)={code==1 ? 0.9385 : 0.9780} v(xdut.xdiv.n7)={code==1 ? 1.0686 : 1.0882}
.ic v(xdut.tap)={code==1 ? 1.1987 : 1.1985} v(xdut.xdiv.n9)={code==1 ? 1.3287 : 1.3087}
.ic v(xdut.xdiv.n10)={code==1 ? 1.4588 : 1.4190} v(xdut.xdiv.n11)={code==1 ? 1.5888 : 1.5293}
.ic v(xdut.xdiv.n12)={code==1 ? 1.7189 : 1.6395} v(xdut.xdiv.n13)={code==1 ? 1.8489 : 1.7498}
.ic v(xdut.xdiv.n14)={code==1 ? 1.9790 : 1.8601} v(xdut.xdiv.n15)={code==1 ? 2.1090 : 1.9703}
.ic v(xdut.xdiv.n16)={code==1 ? 2.2391 : 2.0806} v(xdut.xdiv.n17)={code==1 ? 2.3691 : 2.1908}
.ic v(xdut.xdiv.n18)={code==1 ? 2.4992 : 2.3011} v(xdut.xdiv.n19)={code==1 ? 2.6292 : 2.4114}
.ic v(xdut.xdiv.n20)={code==1 ? 2.7593 : 2.5216} v(xdut.xdiv.n21)={code==1 ? 2.8894 : 2.6319}
.ic v(xdut.xdiv.n22)={code==1 ? 3.0194 : 2.7421} v(xdut.xdiv.n23)={code==1 ? 3.1495 : 2.8524}
.ic v(xdut.xdiv.n24)={code==1 ? 3.2795 : 2.9627} v(xdut.xdiv.n25)={code==1 ? 3.4096 : 3.0729}
.ic v(xdut.xdiv.n26)={code==1 ? 3.5396 : 3.1832} v(xdut.xdiv.n27)={code==1 ? 3.6697 : 3.2934}
.ic v(xdut.xdiv.n28)={code==1 ? 3.7997 : 3.4037} v(xdut.xdiv.n29)={code==1 ? 3.9298 : 3.5140}
.ic v(xdut.xdiv.n30)={code==1 ? 4.0598 : 3.6242} v(xdut.xdiv.n31)={code==1 ? 4.1899 : 3.7345}
.ic v(xdut.xdiv.n32)={code==1 ? 4.3199 : 3.8447}

* Set the pump nodes near their stopped state, before phase B rises with the supplies
.ic v(xdut.xpump.n1)={vddh-0.35} v(xdut.xpump.n2)={vddh-0.85} v(xdut.xpump.n3)={vddh+0.6}

* Set every driver off, with its pull-up gate at the rail
* From 0 V the pull-ups would charge the off loads from the reservoir while the supplies ramp.
.ic v(xdut.xdrv0.shift_b)={code==1 ? 4.45 : 3.955} v(xdut.xdrv0.pu_gate)={code==1 ? 4.45 : 3.955}
.ic v(xdut.xdrv1.shift_b)={code==1 ? 4.45 : 3.955} v(xdut.xdrv1.pu_gate)={code==1 ? 4.45 : 3.955}
.ic v(xdut.xdrv2.shift_b)={code==1 ? 4.45 : 3.955} v(xdut.xdrv2.pu_gate)={code==1 ? 4.45 : 3.955}
.ic v(xdut.xdrv3.shift_b)={code==1 ? 4.45 : 3.955} v(xdut.xdrv3.pu_gate)={code==1 ? 4.45 : 3.955}
.ic v(xdut.xdrv4.shift_b)={code==1 ? 4.45 : 3.955} v(xdut.xdrv4.pu_gate)={code==1 ? 4.45 : 3.955}

* Start the loads of the outputs that are on at the rail
* Their drivers pull them down only while en is low, so little of their charge comes from the rail.
.ic v(load0)={code==1 ? 4.45 : 3.955} v(load1)={code==1 ? 4.45 : 3.955} v(load2)={code==1 ? 4.45 : 3.955} v(load3)={code==1 ? 4.45 : 3.955} v(load4)={code==1 ? 4.45 : 3.955}
