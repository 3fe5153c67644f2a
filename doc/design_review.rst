Design review
=============

The plan was reviewed before any circuit was drawn, by reading and arithmetic with no simulation (S1 and R1 to R8). The first whole circuit was reviewed from its netlists and the waveforms of its sign-off runs, with a few runs at other simulator settings (R9 and R10), the plan for the drawn pump core and the model was reviewed by reading alone (R11 to R15), the signed-off circuit was reviewed from a clean-clone CI run (R16 to R19), and the plan for five outputs and a programmable rail by reading and arithmetic alone (R20 to R22). Each finding below was worked through a concrete failing case, and the design or the plan was changed before the work it concerns. No limit of the specification was eased. The last column names the bench or run that shows the fix; where that run is not yet part of sign-off, the row of ``signoff/pending`` that holds it is named instead.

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
   * - R9
     - With the benches' 2 ns step limit and default tolerances, the release synchroniser ``xdut.xctrl.release_sync`` fell about 15 times in 6 us of ``regulate`` at ff_hot with ``en`` high, and in ``startup`` at tt the pump clock stopped for three cycles at 0.84 us, so the first signed figures came from runs with dropped pump cycles.
     - critical
     - The sign-off options set ``reltol=1e-4`` beside ``method=gear``, and the whole-circuit decks limit the step to 0.5 ns, because ``reltol=1e-4`` alone still left flips at three crossings and at ff_hot. ``tools/measure.py`` voids a whole-circuit run in which ``release_sync`` falls while ``en`` is high after the release, a flop changes away from its clock edge or against its inputs, or the gated clock drops or passes an edge against its enable.
     - ``tests/test_measure.py`` (a trace that holds, one that drops once in each bench, a fall with ``en`` low, a power-up glitch, flips of the sample, ``pgood`` and the gated clock, missing vectors); every run of ``startup``, ``regulate`` and ``switchon`` at every corner; the rows ``startup_time_fast_ring`` and ``function_fast_ring``; ``startup`` at tt with the supplies ramped over 2 us; the whole-circuit crossings in ``doc/crossings.rst``.
   * - R10
     - In ``startup`` at tt ``phase_b`` reached -0.66 V and ``phase_a`` -0.20 V in every cycle, and ``phase_a`` took about 20 ns to fall to ground, because one 40 um pull-down carried the transfer current of C1 and C3.
     - major
     - Wider last-stage pull-downs (320 um on path A, 400 um on path B), each turned on slowly by a predriver of its own, so that a falling phase no longer drives tens of mA through the next transfer device out of the other phase's bottom plate. Guard rings around both last stages and each deep n-well in the drawn core.
     - ``phase_undershoot`` and ``phase_a_residue_pct`` of ``startup`` at every corner and of the ``pump`` bench; the crossings in ``doc/crossings.rst``; DRC and LVS of ``signoff/bb_pump.toml``.
   * - R11
     - Once the pump is extracted, a slip in ``spice/bb_pump.spice`` alone is seen only by LVS, and a flying capacitor drawn at half size moves ``rail_error`` and start-up too little to fail a row, so such a fault check fails.
     - major
     - The second circuit fault changes a simulated block and a parameter that the model takes (the comparator's trip, for example), and fails a row by value at one corner.
     - ``tests/faults/cmp_pair_length.patch``: the comparator's tap-side input device typed L=10 for L=1 moves the model's trip to 5.78 V at tt and fails ``function_tt``.
   * - R12
     - The pump schematic modelled each deep n-well with a ``diode_ps2dn`` instance, which the kit's Magic technology extracts only from the photodiode layer, so LVS would find four schematic devices with no layout.
     - major
     - XDN1 to XDN4 and the pump's wire-load estimates left the schematic, and the extraction carries the wells' capacitance.
     - LVS of ``signoff/bb_pump.toml``.
   * - R13
     - At ``reltol=1e-4`` a whole-circuit run takes 200 to 480 s on one core, so nine such runs, three more in the model bench, the mismatch samples, the pump configuration and the faults could pass the 30 minutes of CI.
     - major
     - Every simulated fault is aimed at a row that runs at one corner or at a short block bench (the divider slip at ``divider_ratio``), the whole-circuit benches have ``minutes`` for their slowest corner, and CI is timed in each piece of work. The five-output slip is the exception: ``outputs_independent`` is judged at every corner and a fault names a row and not a corner, so its fault runs three ``outputs`` decks; the fault check took 1573 s in the run of ``.ci/run`` on commit a13a80b.
     - The CI time recorded with each change.
   * - R14
     - A command bench's netlist holds only the cells named in its ``cell``, so a ``regulate`` run inside the model bench would stop on the controller's kit cells.
     - minor
     - The model bench's ``cell`` list names the blocks and the controller's kit cells.
     - The ``model`` bench at tt, ss_cold and ff_hot.
   * - R15
     - ``res`` and ``cap`` are corner keys that ``--at`` cannot set, and a corner added to ``signoff/budboost.toml`` would join every locked row.
     - minor
     - The passives crossings run from a configuration of the project's own outside ``signoff/``, and are recorded in ``doc/crossings.rst``.
     - ``doc/crossings.rst``.

The start-up crossing of R6 was run outside CI with ``signoff sim signoff/budboost.toml startup --corner ss_cold --at vdd=1.98`` (ss, -40 C, VDDH 3.0 V, VDD 1.98 V). With the drawn pump core extracted, every other block on its schematic and the 0.5 ns step limit of R9, it gave a ``t_rail`` of 3.02 us, inside the 5 us that the review asked for, and a settled rail of 4.994 V. With the reservoir at 550 pF the same run gave 3.64 us and 4.965 V. The slowest ring of all the runs is not at that crossing but at ff and 105 C with resistors and capacitors high and VDD at 1.98 V (12.55 MHz, ``doc/crossings.rst``).

Five outputs and the review's repairs
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - In every whole-circuit run the gap-delay nodes of ``bb_nol`` fell to -0.49 to -0.68 V at every edge, the phase-path latch nodes ``lsb`` to -0.51 to -0.59 V, and ``phase_b`` rose 0.33 V above VDD at ff_hot, so drain junctions injected charge into the substrate beside the pump's deep n-wells and the comparator.
     - major
     - Each slow delay stage of ``bb_nol`` drives a MIM through a res_high_po resistor, and the delayed inputs drive the outer pMOS of the non-overlap latch. The level shifter of ``bb_phase`` has an overlap drive, so each input nMOS turns off only after the other has flipped the latch, and the pull-up's predriver runs from the last stage's supply. The drawn core follows. ``bb_drv`` was found to lift its NAND outputs 0.34 V above VDD in the same scan, and holds them with a 17 fF nMOS capacitor each. ``tools/stress.py`` prints ``junction_forward`` over every MOS whose body is vss, vdd, vddh or the rail, transfer devices and the controller's kit cells aside (their worst is printed apart as ``junction_forward_cells``).
     - Own rows ``junction_forward_startup``, ``junction_forward_regulate``, ``junction_forward_switchon`` and ``junction_forward_outputs`` (at most 0.3 V, every corner); ``tests/test_stress.py`` (an nMOS and a pMOS with known answers, both orders, the supply ramp, a transfer device, a kit cell, a missing node, a missing supply); ``signoff/bb_pump.toml`` for DRC, LVS and ``pump_function``.
   * - R17
     - ``signoff/pending`` held two crossing cases under 'tool:' reasons, though both are met.
     - minor
     - Both left the list, and ``doc/crossings.rst`` keeps their records.
     - ``signoff/pending``.
   * - R18
     - ``make tt`` and ``make plots`` needed numpy, klayout and matplotlib, which only ``.ci/run`` installed, and matplotlib nothing.
     - minor
     - A ``setup`` target installs numpy, pytest, klayout and matplotlib. ``make tt``, ``make test``, ``make layout``, ``make plots`` and ``.ci/run`` depend on it.
     - ``make test`` and ``make tt`` in a clean clone with an empty HOME and a fresh virtual environment.
   * - R19
     - At tt the model's rail passed 4.75 V 3.24 us after enable against 1.95 us on transistors, because the model started at 0 V and took one linear Voc and Rout at 25 uA.
     - major
     - The pump is fitted through its current with the rail held at 3.0 V and at 5.0 V, and the model starts from the rail's passive level at the first pump edge. The model bench's transistor run is one start-up from zero with output 0 on that runs on into regulation, and gives both ``rail_error`` and ``startup_error_pct``.
     - Own row ``model_startup_error`` (at most 10%, every corner); ``model_error``; ``tests/test_model.py``.
   * - R20
     - A transmission-gate selector at the tap cannot pass 1.2 V at ss_cold, where VDD is 1.62 V, so the tap would reach the comparator only through subthreshold leakage, and bursts, ripple and mean would follow that leakage.
     - critical
     - The comparator stays on one tap. Three nfet_01v8 switches with their source on vss short the lowest segments of the ladder (1.217, 1.653 and 2.375 units under the 8-unit lower leg), so no switch sees more than VDD and each has VDD of gate drive. Each is 69 ohm at ss_cold, under 0.1% of the segments it shorts, and each segment carries a speed-up capacitor that its switch shorts with it.
     - ``div`` at every code and corner (``divider_ratio``, ``divider_jump``, ``divider_dip``, ``divider_settle``); ``level_*`` and ``level_ripple_*`` of ``modes`` at every corner.
   * - R21
     - A bench that starts at the threshold could start with junctions forward-biased and a wrong first burst, because nodes that no ``.ic`` sets start at 0 V under ``uic``.
     - major
     - ``junction_forward`` is judged once every supply is within 5% of its final value. The switched ladder of R20 has no node above VDD. ``benches/threshold.py`` presets the ladder for the bench's code, switched nodes included, the pump and every driver in its off state, because with their pull-up gates at 0 V the drivers charged the off loads from the reservoir while the supplies ramped, and the rail sagged 60 mV before the first burst. ``en`` stays low until 10 ns after the supplies are up, as the datasheet asks, because with ``en`` rising with the supplies the controller's flops powered up uncleared and the settle-window controller ran the rail sink at code 00; ``tools/measure.py`` voids a run at one code in which ``discharge`` rises.
     - ``junction_forward`` in ``regulate``, ``switchon``, ``outputs`` and ``modes``; ``model_error``; ``tests/test_measure.py`` (``discharge`` at one code).
   * - R22
     - The planned five-output and mode benches as separate decks, and a second transistor run in the model bench, would bring CI near its 30 minutes.
     - major
     - One ``outputs`` deck a corner holds every five-output figure, one ``modes`` deck a corner steps through every code with all five outputs on and holds both code steps, and the model bench's one transistor run gives both model figures.
     - CI time recorded with each change; the run time of one ``modes`` and one ``outputs`` deck is over the 10 minutes and stands in ``signoff/pending`` (``modes_run_time``, ``outputs_run_time``) with its best figure.


The five outputs in review, and the sign-off's time
---------------------------------------------------

The five-output circuit was reviewed from a clean-clone CI run and four runs outside CI at cases that no bench held (R23 to R25), and the programmable rail from a clean-clone CI run of commit 44ec91c and five runs outside CI (R31, and R23 again at ss_cold). The plan for bringing the sign-off under 30 minutes was read against the project as built, with two ngspice logs of the same 0.6 us of ``regulate`` at two tolerances (R32 to R36).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - No whole-circuit bench let ``en`` fall with the rail up. At tt with all five outputs on and ``en`` low for 0.5 us the loads fell and recovered, but the ring's enable-gate node ``xosc.m1`` fell 0.283 V below vss, and held out at ss_cold it fell 0.325 V below, over the 0.3 V junction limit.
     - major
     - The ``enable`` bench starts at the threshold, switches the five commands on 150 ns apart, turns output 1 off again and holds ``en`` low for 0.5 us with four outputs on. An output must follow its command while ``en`` is high and be low while ``en`` is low. The enable gate of ``bb_osc`` has its ``en`` devices at the smallest size and a MOS capacitor on ``m1``, and the ``osc_kick`` bench lets ``en`` fall at every phase of the ring.
     - Own rows ``enable_outputs_follow``, ``gate_stress_enable``, ``drain_stress_enable`` and ``junction_forward_enable`` at every corner, and ``enable_outputs_follow_tt``, which the planted five-output slip fails; ``osc_enable_kick`` (at most 300 mV, every corner); ``tests/test_measure.py`` (a load left on while ``en`` is low, a shared command).
   * - R24
     - ``make signoff`` ran the whole circuit with 12 jobs beside the pump core with 2: 14 one-thread ngspice runs, and 17 processes with the model bench's second run, on 8 cores, so run times no longer described a run on its core.
     - minor
     - The pump core's configuration runs on one core beside the whole circuit's on the rest, or after it on a machine of two cores or fewer, and every command bench runs one ngspice process at a time.
     - CI time and the most runs at once, in the design notes (sign-off time).
   * - R25
     - With a command high while the rail rises from 0 V, ``on`` released the pull-down at once while the pull-up could not conduct below about 1 V of rail, so the 20 uA sink held the floating load 0.5 to 0.7 V below vss.
     - minor
     - The pull-down gate of ``bb_drv`` is a NAND of ``on`` and the shifted state, so the pull-down lets go only once the level shifter has turned the pull-up on.
     - Own rows ``driver_low_rail_under`` and ``driver_low_rail_float`` of the ``drv`` bench's rail ramp (at most 0.1 V, every corner).
   * - R31
     - The 4.5 and 4.0 V levels were judged in 1.5 us windows while the step from the level before still settled, so at ss_cold the 4.5 V mean read +2.8% in ten sink pulses and ten pump bursts, and the 3.5 and 4.0 V figures rested on one skip period.
     - major
     - Every level is judged over at least two whole skip periods from the later of the rail settling within 5% of the level and the rail sink's last pulse. ``modes`` holds 00, 11 and 00, and the ``level`` bench starts at the threshold of 4.5 or 4.0 V with five outputs on.
     - ``level_*`` and ``level_ripple_*`` at every corner; ``tests/test_measure.py`` (windows after the sink's last pulse, one period after it, a sink still running at the step).
   * - R32
     - The plan asked for 200 core-minutes with no table behind it. Counted bench by bench, one CI simulated about 181 us of whole circuit at 1.7 to 2.7 core-minutes a microsecond.
     - critical
     - A table of runs in the design notes, measured before and after. The model is compared on the start-up run, whose command bench runs the transistors, the block decks and the model one after another, so ``model_error`` reads ``startup.rail_error``.
     - The run times, core-minutes and most runs at once in the design notes (sign-off time); a ``signoff/pending`` row while the budget is missed.
   * - R33
     - The tolerance test compared figures at tt only, while every recorded flop flip was at ff_hot or a crossing, and the controller checks watched 6 of the 16 flops (7 more in ``modes``).
     - major
     - ``tools/replay.py`` replays ``bb_ctrl`` from the sampled ``en``, ``below``, ``sel0`` and ``sel1`` at every clock edge and compares all 16 flops in every whole-circuit run. The tolerance is compared at every corner and the fast-ring crossing, with tolerances on means, ripple, peaks, power, energy and times.
     - ``tests/test_replay.py`` (a clean record, a flipped count flop, a flip in the last clock window, a garbled file and more); the tolerance table in the design notes.
   * - R34
     - The controller was counted as a lever of a quarter of the time, but the settle window that it would lose is needed until the divider follows a code change faster.
     - major
     - The controller is not changed for time.
     - The design notes (sign-off time).
   * - R35
     - The sink may pulse for 2 to 3 clocks plus 32 samples after a code edge, so 1.5 us windows of 4.5 and 4.0 V hold no figure, and windows of two whole skip periods would make one deck of all levels 14.2 us long.
     - major
     - ``modes`` holds 00, 11 and 00, and 4.5 and 4.0 V are judged in the ``level`` bench from their own threshold.
     - The level rows at every corner.
   * - R36
     - The model bench ran a whole-circuit run for the passive rail level beside its block decks while its long transistor run went on, two ngspice processes for one job.
     - major
     - The ``startup`` bench takes the model's starting level from its own transistor run (the rail at the first pump edge), and the ``model`` bench starts the model from a fixed rail of 4.5 V with no whole-circuit run. Both run one ngspice process at a time.
     - ``startup`` and ``model`` at every corner; ``model_rail_mean`` (4.75 to 5.25 V), which the planted comparator slip fails; ``tests/test_model.py``.
   * - R37
     - ``switchon``'s cycle energy in CI of ec996aa, 0.60 nJ, is under the 1.17 nJ that 100 pC through the pump takes: its subtracted power includes the pump's settling.
     - minor
     - Energy withdrawn; power named with settling.
     - ``outputs``, 6.1 nJ for five.
