Design review
=============

The plan was reviewed before any circuit was drawn, by reading and arithmetic with no simulation. Each finding below was worked through a concrete failing case, and the plan was changed before the blocks were written. No limit of the specification was eased. The last column names the bench or run that shows the fix; where that run is not yet part of sign-off, the row of ``signoff/pending`` that holds it is named instead.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With both pump phases swinging by VDDH, the middle transfer devices D2 and D3 see about 6.0 V from source to gate at tt and 6.6 V at ff_hot when reverse biased, also with the clock stopped.
     - critical
     - C2 is driven by phase path B, whose last stage runs from VDD, so the reverse voltage stays near 5.0 V at ff_hot.
     - ``gate_stress`` of ``startup``, ``regulate`` and ``switchon`` at every corner; ``pump`` block bench (``d_gate_stress``).
   * - R1
     - Three starved inverters and a separate enable NAND make four inversions, so the ring latches when ``en`` rises and nothing pumps.
     - critical
     - The enable NAND is one of the three starved stages, and ``clk`` is taken from a node that rests low while ``en`` is low.
     - ``osc`` block bench with ``en`` low, high, low at the three corners and two crossings; ``startup``.
   * - R2
     - With the switch off the divider alone loads the reservoir, so a skip period (4 to 27 us) is longer than the 6 to 8 us window and ``rail_settled`` has no value.
     - critical
     - ``rail_settled`` is the time average over 6 to 8 us, given only when the comparator has first tripped before 6 us.
     - ``startup`` at every corner; ``tests/test_measure.py`` (plateau, sawtooth, late trip that must fail, garbled file).
   * - R3
     - The 0.5 us before switch-on gives no prior mean, and the 2 us power window is shorter than a skip period at tt.
     - major
     - ``switchon`` starts at the threshold with the switch off, so one burst fires at once and gives the prior mean. The switch is on from 1 us to 7.5 us, and regulation power comes from whole skip periods after recovery.
     - ``switchon`` at every corner; ``tests/test_measure.py`` (80 mV and 86 mV recovery steps in two alignments, energy of a known pulse).
   * - R4
     - The enable stops the clock, so a reset synchronised by that clock never asserts, and ``pgood`` stays high across a re-enable.
     - major
     - ``en`` clears every controller flop through RESET_B, the release is synchronised by two flops, and the gate enable is held low in reset.
     - ``dv/tb_ctrl_reset.sv`` in Icarus; ``pgood`` in ``startup``. The self-checking logic bench is pending (``budboost:spec:logic_failures``).
   * - R5
     - A plain pfet_01v8 mirror leaves the nMOS input pair in triode at VDD 1.62 V and -40 C, so gain and delay collapse.
     - major
     - The mirror load and the second stage are pfet_01v8_lvt.
     - ``cmp`` block bench at ss_cold (pair and tail margin, 5 mV delay).
   * - R6
     - Start-up was budgeted at ss_cold, but the slowest ring is at VDD 1.98 V with ss and -40 C, where 20 pF flying capacitors reach 4.75 V only after about 5.8 us.
     - major
     - 24 pF flying capacitors, and start-up budgeted at that crossing. The flow clock is 50 MHz because the ring can reach about 37 MHz.
     - ``osc`` at both VDD ends; ``startup`` at the crossing, recorded outside CI.
   * - R7
     - Path B's last pull-up has only VDD of gate drive, about 0.45 V of overdrive at ss_cold, and sized like path A it moves less than half the charge a start-up cycle needs.
     - major
     - ``bb_phase`` takes its last stage's widths as parameters, and path B's pull-up is about six times wider.
     - ``phase_b`` block bench at ss_cold; ``startup`` at ss_cold.
   * - R8
     - The mean-rail budget left out the drop of the vref current in the reference's 100 ohm and the mismatch of narrow divider units, so three sigma reached about 49 mV against 45 mV.
     - minor
     - The budget holds 15 mV for the vref drop and 50 mV for three sigma, the divider units are 1.41 um wide, and vref carries at most 30 uA.
     - ``offset`` with 30 samples at three corners; goals ``rail_mean_high_3sigma`` and ``rail_mean_low_3sigma``; ``i_vref_max`` of ``regulate``.

The start-up crossing of R6 was run once outside CI with ``signoff sim signoff/budboost.toml startup --corner ss_cold --at vdd=1.98`` (ss, -40 C, VDDH 3.0 V, VDD 1.98 V, schematic netlists). It gave ``t_rail`` of 3.33 us, inside the 5 us that the review asked for, and a settled rail of 4.978 V. The ``osc`` bench at the same crossing gave 14.49 MHz, the slowest ring of the runs made.
