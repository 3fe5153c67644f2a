Design notes
============

Each note below is a failure that was met while the first whole circuit was brought up, with its cause and the fix now in the sources. The runs named are ``signoff sim signoff/budboost.toml BENCH --corner CORNER`` unless another command is given.

Logic cell nodes spiking to 18 V
--------------------------------

The first ``startup`` run at tt reported a gate stress of 18.4 V, on an inner node of a controller flop. Nothing in the circuit can drive a 1.8 V cell there. The kit's plain cell netlist gives its devices no junction areas, so the stacked inner nodes of the cells carry almost no capacitance, and trapezoidal integration rang on them. The sign-off options now set ``method=gear``, and the same run gave 5.06 V.

Pump bursts while the clock gate was disabled
---------------------------------------------

In ``switchon`` at tt the pump fired two extra bursts at 4.2 us although ``below`` and the gate enable of ``sky130_fd_sc_hd__dlclkp_1`` were low, and the rail climbed to 5.12 V. The latch node of the clock gate flipped at a rising clock edge, because with no junction capacitance it charge-shared with a floating inner node while the step was near 2 ns. A run of the same deck with a 0.5 ns step limit showed no extra burst. The fix is in the configuration: every kit cell of the controller is simulated from the kit's layout extracted with capacitance (``parasitics = "c"``), which gives the cells their real junction and wiring loads. With it the extra bursts were gone at the original step limit.

Regulation run overshooting to 6.1 V
------------------------------------

``regulate`` at tt first held ``below`` high until the rail reached 6.1 V. The bench starts from ``uic`` with the rail at its threshold, but the divider ladder and the tap started at 0 V, so the tap read far below the reference until the ladder charged. ``benches/threshold.sp`` now sets every ladder node and the tap to its share of the 4.95 V trip, and the first trip came at the threshold.

Prior mean set by a burst into empty flying capacitors
------------------------------------------------------

The first ``switchon`` runs took the prior mean from a first burst that only charged the flying capacitors from 0 V, so that burst barely moved the rail and the prior mean sat near 4.957 V. The pump nodes now start near their stopped state (``benches/threshold.sp``), and the first burst is a normal one.

Divider tap sagging after a rail step
-------------------------------------

With only the two speed-up capacitors across the tap, a rail step reached the tap at once but then sagged to 63% of its size for 200 to 300 ns, because each inner node of the ladder carries about 29 fF of poly to substrate. Larger tap capacitors only reduced the sag. Each inner node from 4 to 32 now has a small MIM from the rail, sized 29.4 fF k/(33 - k) for node k, so that the capacitive division follows the resistive one. The ``div`` bench shows the tap within 99.6 to 101.3% of its step at the three corners.

Driver latch nodes kicking below ground
---------------------------------------

The first cut of ``bb_drv`` let the two input transistors of its level shifter overlap badly, and the latch nodes kicked 0.4 to 0.7 V below vss. The pull-up then saw 5.62 V from gate to source with a 5.0 V rail. A cross-coupled NAND pair with long nMOS stacks now turns each input transistor off about 0.7 ns after the other turns on. The ``drv`` bench gives at most 5.46 V with the rail at 5.4 V.

Comparator too slow at 5 mV of overdrive
----------------------------------------

The first sizing of the comparator's second stage put a larger pMOS gate on the first-stage output, and the delay at 5 mV of overdrive did not come under 20 ns. The second-stage pMOS is now a quarter of a mirror device (W 0.6 um, L 2 um) with a sink sized to balance it, and the ``cmp`` bench gives at most 18.9 ns over the three corners and two crossings. The margin is thin and is kept in view when the corners are closed.

Cell file titles read as devices
--------------------------------

A block file whose first line was a bare title (``Rail divider``) was read as a resistor when sign-off inlined it, and every ``offset`` sample failed. Every file under ``spice/`` now starts with a comment title.
