Design notes
============

Each note below is a failure that was met while the circuit was brought up, with its cause and the fix now in the sources. The runs named are ``signoff sim signoff/budboost.toml BENCH --corner CORNER`` unless another command is given.

Logic cell nodes spiking to 18 V
--------------------------------

The first ``startup`` run at tt reported a gate stress of 18.4 V, on an inner node of a controller flop. Nothing in the circuit can drive a 1.8 V cell there. The kit's plain cell netlist gives its devices no junction areas, so the stacked inner nodes of the cells carry almost no capacitance, and trapezoidal integration rang on them. The sign-off options now set ``method=gear``, and the same run gave 5.06 V.

Pump bursts while the clock gate was disabled
---------------------------------------------

In ``switchon`` at tt the pump fired two extra bursts at 4.2 us although ``below`` and the gate enable of ``sky130_fd_sc_hd__dlclkp_1`` were low, and the rail climbed to 5.12 V. The latch node of the clock gate flipped at a rising clock edge. A run of the same deck with a 0.5 ns step limit showed no extra burst. Every kit cell of the controller is now simulated from the kit's layout extracted with capacitance (``parasitics = "c"``), which gives the cells their junction and wiring loads. That change alone did not cure the flips, although the first runs after it showed none: the review of the first whole circuit found ``release_sync`` falling about 15 times in 6 us of ``regulate`` at ff_hot with the extracted cells. The cure is the simulator accuracy of the next note.

Controller flops flipping at a coarse time step
-----------------------------------------------

With the benches' 2 ns step limit and default tolerances, the release synchroniser ``xdut.xctrl.release_sync`` fell about 15 times in 6 us of ``regulate`` at ff_hot with ``en`` high, and in ``startup`` at tt the pump clock stopped for three cycles at 0.84 us. A flop's internal node charge-shares on a clock edge when the solver steps across the edge in one or two large steps, and a single flip delays a burst by a skip period. The sign-off options first set ``reltol=1e-4`` beside ``method=gear``. That was not enough, because the crossing runs then still flipped after runs of 0.8 to 2 ns steps: in ``startup`` at ff_hot with VDD 1.62 V three flops changed state together at 3.98 us with the clock and ``en`` steady, in ``regulate`` at ff_hot ``pump_clk`` fell 2 ns ahead of the clock at 2.04 us, and ``below_sample`` changed with its clock steady at 1.37 us in ``regulate`` at S2 of the crossings page. The three whole-circuit decks now also limit the step to 0.5 ns, which made ``regulate`` at ff_hot about a fifth slower, and the same runs then showed no fault.

At these settings each whole-circuit run stays well inside the 10 minutes it may take on one core. In the run of ``.ci/run`` on commit 84a4fde, with the pump core extracted and ten runs side by side on eight cores, the runs took:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - ``startup``
     - 275 s
     - 319 s
     - 215 s
   * - ``regulate``
     - 117 s
     - 102 s
     - 103 s
   * - ``switchon``
     - 171 s
     - 160 s
     - 160 s

``tools/measure.py`` voids a whole-circuit run in which a controller flop or the gated clock does what its inputs do not say: ``release_sync`` falling while ``en`` is high after the release, any flop changing away from its own clock edge, ``below_sample`` or ``pgood`` taking a value that their inputs at the edge do not give, and a pump clock edge dropped or passed against the gate enable. The release is taken once VDD is within 5% of its final value, because the flops power up in no known state. In ``switchon`` at ss_cold the synchroniser floated to 0.88 V with VDD at 1.55 V and fell at the first clock edge, and in ``startup`` at tt with the supplies ramped over 2 us (``--at tramp=2e-6``) it drifted up and fell at 1.09 us with VDD at 0.98 V, before the ring had started. That run, repeated at the final settings, finished without a 'timestep too small' error and with no controller fault after the release (``t_rail`` 3.04 us from ``en``, which rises while the supplies are still at a tenth of their value).

First trip counted during the supply ramp
-----------------------------------------

In ``regulate`` at ff_hot, ``below`` rose to about 1 V while the supplies ramped and fell near 60 ns, and the measurement took that as the first trip. The ripple and the mean then included the rail's dip before the first burst, and the ripple read 139 mV where the whole skip periods gave 113 mV. Trips now count only after the controller's release.

Pump phases pulled below ground
-------------------------------

In ``startup`` at tt ``phase_b`` reached -0.66 V and ``phase_a`` -0.20 V in every cycle, and ``phase_a`` took about 20 ns to fall from 1.7 V to ground, because its 40 um pull-down carried the transfer current of both C1 and C3. Wider pull-downs alone did not cure it. When phase A falls, C3's top plate falls with it and D3 fills C3 from C2 while phase B is still low in the non-overlap gap, so that current leaves ``phase_b`` through its pull-down. When phase B falls, D2 fills C2 from C1 in the same way and pulls ``phase_a`` down. The faster one pull-down makes its own phase fall, the harder it pulls the other phase below ground: at ff_hot a 320 um pull-down on path A with 400 um on path B gave -0.20 and -0.30 V, and 480 um on path A gave -0.15 and -0.32 V.

Each last stage now has a split predriver. The pull-up's gate is driven as before, and the pull-down's gate has its own inverter whose 4 um pMOS turns the pull-down on over about 3 ns, after the pull-up is off, while its nMOS still turns the pull-down off at once. With 320 um on path A and 400 um on path B, ``startup`` gave a lowest phase of -0.12 V at tt, -0.10 V at ss_cold and -0.13 V at ff_hot, and phase A was within 1.6 to 4.6% of VDDH of ground as phase B began to rise (schematic of every block).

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

The first sizing of the comparator's second stage put a larger pMOS gate on the first-stage output, and the delay at 5 mV of overdrive did not come under 20 ns. The second-stage pMOS is now a quarter of a mirror device (W 0.6 um, L 2 um) with a sink sized to balance it, and the ``cmp`` bench gives at most 18.9 ns over the three corners and two crossings. That margin was too thin: at the crossing of ff and 105 C with resistors and capacitors high and VDD at 1.98 V the fall delay came to 22.8 ns, because the first-stage output must slew about 0.8 V on the least bias current. XM5 now has L = 1 um, which halves its gate, and XM6 is 3 um wide to balance it, so the worst delay over every corner and crossing is 16.5 ns (``doc/crossings.rst``).

Cell file titles read as devices
--------------------------------

A block file whose first line was a bare title (``Rail divider``) was read as a resistor when sign-off inlined it, and every ``offset`` sample failed. Every file under ``spice/`` now starts with a comment title.

Pump core layout: level-shifter pull-up drains open in LVS
----------------------------------------------------------

The first drawn core did not match its schematic because the drain straps of the level shifters' pull-ups were open. Each column's drain strap landed at the right end of the pull-down's drain bar, and the 1 um long pull-ups have their drain further right, so the strap missed them. Every drain bar in ``layout/bb_pump.py`` now starts near the left end of its device, so one strap lands on both bars.

Pump core layout: one inverter a path missing in LVS
----------------------------------------------------

The device and net counts were off by one inverter in each phase path, because the schematic had gained the split predriver of the last stage. The layout now has a separate column for the slow predriver (XMB3S and XMB3F), and the last stage's two gates are driven separately.

Pump core layout: metal 2 spacing at the transfer devices
---------------------------------------------------------

KLayout's m2.3ab and Magic's met2.3b rules failed beside each transfer device, because its drain bar is over 3 um wide and the source pad sat 0.24 um from it where 0.28 um is needed. The source bar now sits 0.34 um below the drain bar.

Pump core row not passed while its bench held an undrawn block
--------------------------------------------------------------

The first ``signoff run signoff/bb_pump.toml`` on the drawn core passed DRC, LVS and extraction but failed ``pump_function`` with "bb_nol has no layout yet", because the ``pump`` bench drove the core through the non-overlap generator, which stays a schematic block. The bench now drives the core's two inputs from sources through 1 kohm, with a 4 ns gap at each edge as bb_nol gives at tt, so the drawn core is judged alone. bb_nol's own gap, with mismatch, is judged by the ``shifters`` bench of ``doc/crossings.rst``.

Model trip deck read no logic threshold
---------------------------------------

The first ``model`` run at tt stopped in ``model/trip.sp`` with "below never falls in the rail sweep", because the deck took half of VDD from ``v(vsup)`` before any analysis had run, so the measure had no level. The deck now takes the level from ``.csparam vmid={vdd/2}``. Its rail sweep was also widened from 4.85 to 5.05 V to 4.0 to 6.0 V, after the planted comparator fault put the trip at 5.78 V, outside the first range.

Model rail deck indexed a scalar
--------------------------------

``model/rail.sp`` failed on its first run because it indexed the one-point AC result as a vector and used the operating point's values after the AC analysis had replaced them. It now prints the rail's resistance from the operating point before the AC analysis, and the capacitance from the AC admittance alone.

Model record with repeated time stamps
--------------------------------------

The first 1 ms record of the model printed time with four significant digits, so past 100 us neighbouring rows carried the same time and the plot script read the record as out of order. ``model/tb_model.sv`` now prints eight significant digits. The testbench also raised ``en`` at 50.0 ns, on the model's 0.2 ns step, so that with the default 50 ns period a clock edge could fall at the same instant as a comparator update, and which of the two the sample flop saw depended on the simulator's event order. ``en`` now rises at 50.1 ns.

Planted comparator fault with no device model
---------------------------------------------

The first version of the comparator fault typed the tap-side input device as W=0.4 for W=4. The kit has no nfet_01v8 model bin at that width and a length of 1 um, so ngspice stopped with "could not find a valid modelname", and the fault would have been caught by a run that stops rather than by a figure. The fault now types L=10 for L=1, a tenth of the device's W/L as well. ``model/trip.sp`` on the patched copy gives a rail trip of 5.78 V at tt, and ``startup`` at tt a settled rail of 5.83 V against 5.25 V.

Controller flow: clock gate held by dont_touch
----------------------------------------------

The first run of ``flow/run.sh`` stopped in clock tree synthesis with ODB-0370, because ``pump_gate`` was marked dont_touch and the tree builder must reconnect its CLK pin. Marked so, the cell had also been skipped by global_connect (ODB-0383), which left its supply pins without a net. The flow now bars dlclkp_2 and dlclkp_4 instead, so the resizer can only keep the kit's dlclkp_1, and ``flow/run.sh`` checks that ``pump_gate`` is still a dlclkp_1 in the final netlist.

Controller flow: die narrower than the power straps
---------------------------------------------------

A floorplan narrower than the pitch and offset of the met4 and met5 straps failed with PDN-0185. The die is 60 by 60 um, which fits two straps each way although the cells need far less.

Controller flow: files written at the root with HOME empty
----------------------------------------------------------

With HOME empty, Yosys and KLayout wrote ``/.local`` and ``/.klayout`` at the file system's root. ``flow/run.sh`` now sets HOME to a folder inside its output directory.

Stretch ripple missed at ff_hot
-------------------------------

Ripple at ff_hot was 117.5 mV against the stretch row's 100 mV, with the reservoir at 450 pF. Every burst there is a single pump cycle, which lifts the rail by about 110 mV because the pump's open-circuit voltage is highest (11.2 V) and the comparator answers in about 11 ns, well inside half a clock period. A faster loop therefore cannot help, and the ripple is set by the charge of one cycle over the rail's capacitance. Two more stacked pairs of 25 pF units make the reservoir 550 pF, and ``signoff sim signoff/budboost.toml regulate --corner ff_hot`` then gave 97.5 mV with a mean of 4.993 V. The cost is 25,000 um2 more of MIM and a slower start-up, which stays well inside its 6 us.

Gap-delay nodes kicked beyond the rails
---------------------------------------

In every whole-circuit run the gap-delay nodes of ``bb_nol`` (``da1``, ``db1``, ``da3``, ``db3``) fell 0.44 to 0.68 V below ground at every edge, and ``da1`` and ``db1`` rose 0.38 to 0.46 V above VDD, so the drain junctions of the delay stages were forward-biased (``junction_forward`` of ``switchon``, 0.60 V at tt and 0.68 V at ff_hot). Each slow stage was a long-channel inverter (L = 2 um) loaded by an nMOS gate. That load has little capacitance near 0 V, and the inverter's own channel charge and gate overlap pushed its weakly held output past the rails. Each slow stage is now a minimum inverter driving a 36 fF MIM through a 60 kohm res_high_po resistor, which has no gate to kick its output. The gap is 3.0 ns at ff_hot, 4.0 ns at tt and 5.9 ns at ss_cold (``benches/shifters.sp``).

Delayed phase kicked below ground by the non-overlap latch
----------------------------------------------------------

With the delay stages mended, ``na_delay`` fell 0.24 V below ground at ff_hot. When ``norb`` fell, it coupled through the gate of the inner series pMOS into ``na_delay``, which only a 0.5 um nMOS holds. The delayed inputs now drive the pMOS next to vdd, so the edges of ``nora`` and ``norb`` couple into the strongly driven ``ck1`` and ``ck2`` instead.

Phase level-shifter latch kicked below ground
---------------------------------------------

The latch node ``lsb`` of both phase paths fell 0.51 to 0.61 V below ground at every edge, and ``ls`` about 0.3 V. As an input nMOS of the level shifter turned off, its latch node was left floating and was kicked below vss through that device's gate overlap, the same fault that was mended in ``bb_drv``. The first overlap drive used plain slow inverters with long-channel pull-downs (L = 1 to 2 um). Their own gates kicked the hold nodes 0.25 to 0.3 V below ground, and with weaker pull-ups the overlap failed at ss_cold, where ``lsb`` still reached -0.44 to -0.52 V. Each input nMOS now takes its gate from a hold node that rises at once through a 0.42 um pMOS and falls over about 3 ns through a short switch in series with a 4 um long limiter whose gate sits on vdd, so the limiter adds no edge of its own. A wider pull-up on the hold node kicked ``lsb`` 0.27 to 0.29 V above vddh through the same overlap, so it is kept at 0.42 um.

Phase B above VDD
-----------------

``phase_b`` rose 0.31 to 0.33 V above VDD at the first fall of each burst, because the gate of path B's last pull-up swung on to vddh after the device was already off and coupled into the output. The pull-up's predriver (XMB3P) now runs from the last stage's own supply, so on path B the gate swings to vdd only, and ``phase_b`` stays within 0.21 V of VDD.

Driver NAND outputs above VDD
-----------------------------

In ``switchon`` the overlap-drive NAND outputs of ``bb_drv`` rose above VDD at every switch edge (``gate_b`` 0.34 V at tt and 0.36 V at ss_cold, ``gate_a`` 0.29 V), which forward-biased the drains of their pull-ups. Narrowing the level shifter's input devices made it worse (0.40 V), so the cause is not coupling from the level shifter. Each NAND's two pull-ups turn off before its slow nMOS stack takes over, and their channel charge lands on a node of about 10 fF that nothing holds. An nMOS capacitor of W = 2 um, L = 1 um (about 17 fF while the node is high) on each output holds them within 0.15 V of VDD, with the same rise, fall and gate stress in the ``drv`` bench.

Model start-up a third slower than the transistors
--------------------------------------------------

At tt the model's rail passed 4.75 V 3.24 us after enable, the transistors' 1.95 us. The model started the rail at 0 V, where the transistors pre-charge it through D1 to D4 while the supplies ramp, and its pump took one Voc and Rout from the 25 to 50 uA slope near regulation, which gives far too little current at a low rail. The pump is now fitted through two points from ``model/pump_fit.sp``, the current with the rail held at 3.0 V and at 5.0 V, clocked at the measured ring period. A first fit at 2.5 V and 5.0 V met tt and ss_cold but gave a start-up 16% fast at ff_hot, because the pump's current has a knee that moves from about 2.5 V at tt to about 3.3 V at ff_hot, and above the knee the 2.5 V line overstated the current by up to 40%. The heavy point at 3.0 V fits the range where the start-up spends its time, and every corner is within 4%.

Model rail started at the wrong passive level
---------------------------------------------

The passive level was first read at the rise of ``en``, but the rail is still charging through D1 to D4 at about 1 V/us then (0.59 V at ``en`` and 0.73 V at the first pump edge at tt). The model now starts the rail at its level at the first pump edge, from a run of ``model/startup.sp`` stopped 5 ns past that edge. A first version stopped exactly at the edge, and the stop time, printed to six digits, could round to just before it, so the read failed.

Off drivers charging their loads at the start of a threshold bench
------------------------------------------------------------------

With five drivers, ``regulate`` at tt gave 0.405 mW against 0.360 mW with one, and ``switchon`` a cycle energy of 1.2 nJ against 0.58 nJ, although the rail's droop between bursts was the same. The benches that start at the threshold set the rail, the ladder and the pump nodes, but every other node started at 0 V under ``uic``. The pull-up gates of the four off drivers therefore started low, their pull-ups charged the off loads from the reservoir while the supplies ramped, and the rail sagged 60 mV before the first burst, which added a short skip period to the measured window. ``benches/threshold.py`` now presets the level shifter and the pull-up gate of the drivers of outputs 1 to 4 in their off state, and ``switchon`` and ``outputs`` preset output 0 off as well.

With that preset, ``switchon`` at ss_cold failed with no burst before switch-on. The rail started at 4.95 V, just above the 4.949 V trip at that corner, and without the sag nothing pulled it under the trip before 1 us. A start 20 mV under the trip made the first burst start from a rail lower than in steady regulation, so the first skip period of ``regulate`` was short and the power at tt read 0.384 mW. The threshold benches now start the rail at 4.945 V, under the trip at every corner by 4 to 7 mV, and ``regulate`` at tt gives 0.366 mW over three whole skip periods.

Start-up runs past their time limit under load
----------------------------------------------

A sign-off run made while three crossing runs shared the machine stopped ``startup`` at ss_cold after its 15 minutes, although the same run takes about 8 minutes when the machine is not overloaded, because every run took about twice as long. The whole-circuit benches and the model bench may now take 25 minutes, which is still inside the 30 that a run may take.

Divider tap sagging at the low levels
-------------------------------------

The first switched ladder kept the 250 fF and 726 fF tap capacitors and gave each level segment a capacitor with the RC of the lower leg. At tt a rail step reached the tap at once at 5.0 V, but at 4.0 and 3.5 V the tap took 95% and 91% of the step and then sagged to 92% and 87% for about 700 ns, so ``div`` gave a settling time of 360 ns and 714 ns. Two causes added up. The 55 fF of tap load sits on vss and not on the bottom of the lower leg, so below 5.0 V it adds to the bottom of the capacitive divider, and the inner nodes' compensation was sized for the 33-unit ladder of 5.0 V, which leaves the nodes short of charge at the low levels. The tap capacitors are now doubled (500 fF and 1.51 pF), which halves the inner nodes' pull on the tap, the inner nodes are compensated for a lower leg of 11 units between the levels, and the segment capacitors were trimmed at tt until the tap took 100 to 102% of a step at once at every code. Compensating for 11.5 units instead overshot 5.0 V past 105% for 200 to 300 ns.

Comparator kickback in the divider bench
----------------------------------------

The ``div`` bench stepped the rail from 4.9 to 5.0 V, through the trip, so the comparator switched about 140 ns after the step and its kickback lifted the tap by about 1 mV, 5% of the step, at ss_cold. The step now goes from 96.5% to 98.5% of the level, under the trip, so the tap figures show the divider alone with the comparator's input as its load. The comparator's own response to a crossing is judged by the ``cmp`` and ``offset`` benches.

Sink stopped far above a new level
----------------------------------

The first ``modes`` runs stepped the code from 00 to 01 and saw ``discharge`` clear one or two clock periods after it was set, with the rail still at 4.72 V (ff_hot) and 4.77 V (ss_cold) against the 4.455 V trip. The rail then fell only by its 100 uA of load, and the 4.5 V window held no whole skip period. A new code changes the divider's ratio, but the tap follows only with the compensated divider's time constant (about 0.5 us), because the level segment's speed-up capacitor must be charged through the ladder. Until then the tap reads the rail below the new trip too early, so the first sample that clears the sink comes too soon. A faster divider would need smaller tap capacitors, which the inner nodes' charge then moves by more than 5%. The controller now holds a settle window of 32 samples after a change, in which the sink runs on every sample that finds the rail above the trip and stops on one that finds it below. The rail then follows the tap down, and never goes under the trip by more than one sample of sink current. After the window the sink runs until the first sample that finds the rail below the trip, as before.

Whole-circuit runs three times longer with the level code
----------------------------------------------------------

With the level code and the settle window the controller grew from 9 kit cells with 5 flops to 43 cells with 16 flops, and now holds about half of the transistors of a whole-circuit run. A 0.6 us start of ``startup`` at tt, run on its own deck outside signoff with the same steps, took 220 s against 89 s for the same netlist with the 9-cell controller, with the same 22,000 iterations. The device load took 111 s against 54 s and the sparse factorisation 39 s against 13 s. KLU in place of the default sparse solver (``klu`` in the sign-off options) brought the factorisation to 16 s and the run to 162 s. On the same machine, which lost 30 to 45% of its time to other guests while these runs were made, ``modes``, ``startup`` and ``regulate`` then took more than the 25 minutes that a whole-circuit bench had, so the configuration's ``patience`` is now 5. The divider slip of the planted faults is now caught by ``divider_ratio`` in the short ``div`` bench instead of a ``startup`` run.

Rail sink running in regulation after power-up
----------------------------------------------

A ``regulate`` run at ff_hot with the settle-window controller (``signoff sim signoff/budboost.toml regulate --corner ff_hot`` on commit be3e029) gave a ripple of 162 mV and 1.59 mW, against 96.8 mV before the level code. Its waveforms showed ``discharge`` high for 27% of the run, in 13 pulses of two clock periods up to 2.0 us, at code 00 with no code change. The threshold benches raised ``en`` with the supplies, so ``RESET_B`` of the controller's flops never went low, and the flops powered up in whatever state the ramp left: ``code_applied`` came up at 11 while ``code_sync`` took 00 at the first rising edge, which the controller read as a code change, so the sink ran through a settle window of 32 samples. Before the level code this went unseen, because the release flops powering up high looked like a release. The datasheet asks for ``en`` low until both supplies are up, and the benches now follow it: ``en`` rises 10 ns after the supplies in ``regulate``, ``switchon``, ``outputs`` and ``modes``, every driver is preset off while ``en`` is low, and each load charges when ``en`` rises. ``modes`` holds code 00 for 2.2 us instead of 0.8 us, so that the five loads charging at once leave whole skip periods in its first window. ``tools/measure.py`` now voids a run of ``startup``, ``regulate``, ``switchon`` or ``outputs``, and the model bench's transistor run, in which ``discharge`` rises after the release. The same ``regulate`` run on commit e016343 gave 97.0 mV and 0.54 mW at ff_hot with ``discharge`` low throughout.

Controller fault at the last sample of a run
--------------------------------------------

The first ``modes`` run at ff_hot with the longer first window (``signoff sim signoff/budboost.toml modes --corner ff_hot`` on commit e016343) was voided by two controller faults at 11.599 us, 1 ns before its end: ``below_sample`` and the pump clock changed after a falling clock edge that came within the 5 ns flop window of the stop. The measurement took only the edges with 5 ns of run after them, so that it could judge the flop's value after each edge, and then found no edge before that change. Every edge up to the stop now explains a change after it, and only the edges with 5 ns of run after them have their values judged. The same run then gave every figure.

Tap reading high after start-up
-------------------------------

In the run of ``.ci/run`` on commit a13a80b, the ``model`` bench's transistor run at tt gave a ripple of 132 mV against the model's 68 mV, and a mean rail 12 mV under the model's, where the runs before the switched ladder gave 70.5 mV and 2.3 mV. The rail's low points after start-up climbed from 4.88 V at the first trip to 4.945 V over three to four skip periods. In the ``startup`` run at tt of that CI run, the tap stood 1.7% over its resting share of the rail at 2.2 us, just before the first trip, and decayed with a time constant of about 0.9 us. The switched ladder's compensation was trimmed for small steps at every code (the ``div`` bench takes 101 to 102% of a step at code 00), and a rise of 4 V in 2 us leaves the inner nodes short of their resting charge for about a microsecond, so the comparator trips early. Every row is met with it: ``model_error`` is at most 14 mV against 60 mV, and the settled rail of ``startup`` is 4.956 V at tt. It is not mended here; a compensation that holds for the start-up ramp as well as for the code steps is the fix to try.

Plot script that did not compile
--------------------------------

``make plots`` stopped at once with a syntax error in ``doc/plots.py``: the title of the modes plot held a line break inside a one-line string, written when the modes plot was added, and no test imported the script, so ``make test`` passed. The title now uses ``\n``, and ``tests/test_plots.py`` loads the script, checks that every missing run fails with the command that makes it, and draws the record plot from a written record.

Enable gate kicking its inner node below vss
--------------------------------------------

With five outputs on and ``en`` falling after 0.5 us of regulation (a run outside CI of the review of the five outputs), the node ``m1`` between the two series nMOS of the oscillator's enable NAND fell 0.325 V below vss at ss_cold and 0.283 V at tt, over the 0.3 V junction limit. When ``en`` falls while ``n3`` is low, both series devices are off and nothing holds ``m1``, so the channel charge and gate overlap of the ``en`` nMOS pull it down. The ``osc_kick`` bench lets ``en`` fall at 2 ns steps across a whole ring period and prints ``enable_kick_mv``, the furthest any inner node of ``bb_osc`` goes past either rail. With the old enable gate it gave 273 to 332 mV at tt, ss_cold, ff_hot, ss_cold with VDD 1.98 V and ff_hot with VDD 1.62 V, and it also showed ``n1`` lifted 160 to 200 mV above VDD as ``en`` rises. Both ``en`` devices are now of the smallest size, and a MOS capacitor of about 1.5 fF from ``m1`` to vdd holds the node and gives back the charge sharing that the smaller nMOS lost. The same conditions now give 113 to 129 mV, with the period within 1% of its old value. Moving the ``en`` nMOS next to vss also cured the kick, but slowed the ring by 7% at ss_cold, because that device's channel takes part of the charge of ``n1`` on each falling edge. A pMOS that held ``m1`` to vdd left it at -114 mV and lifted ``n3`` 0.17 to 0.20 V above VDD.

Driver load below vss at a low rail
-----------------------------------

In a start-up with an output commanded on, ``on`` released the pull-down of ``bb_drv`` at once, but the level shifter could not turn the pull-up on until the rail reached 1.0 to 1.3 V. The ``drv`` bench now ramps a second driver's rail from 0 to 5.0 V in 2 us with ``en``, ``sw`` and the 20 uA sink on from the start, and in that run the sink held the floating load 0.50 to 0.71 V below vss through the pull-down's channel and drain junction at tt, ss_cold and ff_hot. The sink stays an ideal source there, because one that fades near vss would hide a load that nothing holds. The pull-down gate is now a NAND of ``on`` and the shifted state ``shift``, built from g5v0d10v5 devices where the gate sees the rail, so the pull-down lets go only once the shifter has turned the pull-up on. The load now stays within 14 mV of vss through the ramp, and rise, fall, cycle charge and static currents are within 0.2% of before. With a 5.5 V rail the ``drv`` bench shows ``shift`` 40 mV above the rail as ``sw`` falls, which puts 5.52 V across the gate of the predriver's nMOS, as before the change, and 5.53 V across the new devices; the whole-circuit runs, whose rail stays under 5.2 V, keep every device under 5.5 V.

Stress script that lost the case of an include path
---------------------------------------------------

The first ``startup`` runs of the tolerance comparison, made in copies of the project named ``tolA`` and ``tolB``, stopped with "missing netlist file .../tola_startup_tt/.../header.spice". ``tools/stress.py`` lowered each line of a deck before it read an ``.include``, so a path with capitals pointed at a file that does not exist. The command bench includes its header and netlist by their absolute paths in the run folder, which CI keeps in lower case, so CI never met it. The script now takes the path from the line as written, and ``tests/test_stress.py`` includes a file from a folder with capitals.

Code-step bench that held one trip at 3.5 V
-------------------------------------------

The first cut of the ``modes`` bench that holds only 00, 11 and 00 stepped down at 2.0 us and up at 5.2 us (``signoff sim signoff/budboost.toml modes --corner tt``), and its measure stopped with "code 11 from 2.001 us: 1 comparator trips". With five outputs on, the sink ran without a break for 2.1 us after the step, the first trip at 3.5 V came just after it, and a skip period at 3.5 V is about 1 us, because one pump cycle lifts the rail by about 0.15 V there while 100 uA of load takes it down by 0.16 V/us. The bench now holds code 11 for 4.7 us and judges the level over two whole skip periods from the sink's last pulse, which ends 1.8 to 2.5 us after the step at the three corners and the fast-ring crossing.

Level bench too short at ff_hot
-------------------------------

The ``level`` bench first ran for 3.5 us, which held two whole skip periods after the rail sink's last pulse at tt and ss_cold, but at ff_hot and code 01 (``signoff sim signoff/budboost.toml level --corner ff_hot --at code=1``) the measure stopped with "1 whole skip period after the rail settled and the sink stopped, 2 are needed". The release reads as a code change from the cleared code 00, so the sink pulses on the samples above the trip for the 32 samples of the settle window, which end about 2.1 us after ``en`` at ff_hot, and a skip period at 4.5 V there is about 0.54 us, because the pump's open-circuit rail is highest at ff_hot and each cycle lifts the rail the most. The bench now runs for 4 us, and in the run of ``.ci/run`` on commit ec996aa the trip that ends the second whole period came 0.47 us (ff_hot, code 01) to 1.39 us (tt, code 01) before the end of the run.

Sign-off time
-------------

The programmable rail made every whole-circuit run two to three times slower, and ``.ci/run`` took 63 to 83 minutes on 8 cores. Before any change, ``.ci/run`` was run on a clean clone of commit 44ec91c (``CI=true HOME=$(mktemp -d) bash .ci/run`` under ``/usr/bin/time``). It took 69.3 minutes and 329.5 core-minutes (user and system time of every process that it started), and failed only the lock check, because the locked limits had changed since that commit. Its spec check took 3154 s and its fault check 976 s. Small runs of this work, at most four at a time, shared the machine with it. The run times below come from ``python3 tools/run_times.py build/signoff/budboost build/signoff/bb_pump``, which takes each run from the time its command file was written to the time its last log was written, so they are wall times of runs that shared 8 cores.

.. list-table:: Runs of the clean-clone CI run of commit 44ec91c, wall seconds
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
     - ff_hot, VDD 1.62 V
   * - ``startup`` (8 us)
     - 2054
     - 2402
     - 1691
     - 1489
   * - ``model`` (block runs and an 8.4 us transistor run beside them)
     - 2103
     - 2430
     - 1754
     -
   * - ``modes`` (11.6 us)
     - 1751
     - 1725
     - 1445
     -
   * - ``outputs`` (6.5 us)
     - 1511
     - 1476
     - 1315
     -
   * - ``switchon`` (8 us)
     - 1317
     - 1223
     - 1277
     -
   * - ``regulate`` (6 us)
     - 1076
     - 1067
     - 1008
     -
   * - Fault check: ``startup`` for the comparator slip, ``outputs`` for the five-output slip
     - 657, 523
     - 558
     - 441
     -
   * - ``pump`` of ``signoff/bb_pump.toml``
     - 284
     - 244
     - 277
     -

The rest took little: ``flow`` 161 s, ``logic`` 27 s, the 90 ``offset`` samples 71 s together, the 12 ``div`` runs 11 to 16 s each, and the pump core's DRC, LVS and extraction 18 s. The 148 runs add up to 561 run-minutes. The two configurations started 14 runs at once, and the model bench ran a second ngspice process beside its block runs at each corner, so 17 ngspice processes shared the 8 cores for the first 20 minutes (sampled every 10 s with ``ps``). One whole-circuit ngspice process held 0.6 to 1.9 GB while it ran and up to 6.6 GB as an 8 us run ended and wrote its raw file, and all of them together held at most 18.6 GB of the machine's 23 GB.

The sign-off was then changed as follows, with no row, corner, sample or fault cut. The model is compared on the start-up run: ``startup`` is a command bench that runs the transistors from zero with output 0 on into regulation, then the block decks and the model from the transistors' own rail at their first pump edge, one ngspice process at a time, so the model bench's 8.4 us transistor run and its passive-rail run are gone. The short ``model`` bench runs the block decks and the model from a fixed rail of 4.5 V, with no whole-circuit run, and its mean rail catches the planted comparator slip. The five-output slip is caught by the ``enable`` bench (2.15 us) at tt, and the ``outputs`` deck holds outputs 1 to 4 on from its threshold (5.8 us). ``modes`` holds 00, 11 and 00 (8.8 us), and 4.5 and 4.0 V are judged in the ``level`` bench (4 us). The start-up runs 6.5 us, its settled rail taken over 5 to 6.5 us; its first trip came 4.36 us after ``en``, 4.56 us into the run, at ss_cold. The pump decks run at the whole-circuit step limit of 0.5 ns and the model's trip deck in 1 mV steps, which took the ``model`` bench at tt from 201 s to 131 s. The two configurations run at most ``nproc`` ngspice processes at once, and the own rows of the longest benches come first, so their runs start early. The tolerance was not changed (next note).

.. list-table:: Runs of the clean-clone CI run of commit ec996aa, wall seconds, at most 8 at once
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
     - ff_hot, VDD 1.62 V
   * - ``startup`` (6.5 us, block decks and model)
     - 1145
     - 1384
     - 899
     - 992
   * - ``modes`` (8.8 us)
     - 1242
     - 1305
     - 1163
     -
   * - ``outputs`` (5.8 us)
     - 870
     - 978
     - 832
     -
   * - ``level`` (4 us), codes 01 and 10
     - 634, 540
     - 683, 605
     - 626, 514
     -
   * - ``switchon`` (8 us)
     - 644
     - 660
     - 536
     -
   * - ``regulate`` (6 us)
     - 495
     - 508
     - 421
     -
   * - ``enable`` (2.15 us)
     - 465
     - 411
     - 364
     -
   * - ``model`` (block decks and the model alone)
     - 129
     - 114
     - 120
     -
   * - Fault check: ``enable`` for the five-output slip, ``model`` for the comparator slip
     - 757, 119
     - 760, 201
     - 422, 143
     -
   * - ``pump`` of ``signoff/bb_pump.toml``
     - 258
     - 82
     - 177
     -

That run took 74.1 minutes and 361.8 core-minutes, with at most 8 ngspice processes at once by ``ps`` every 5 s; its spec check took 3225 s and its fault check 1196 s, of which the five-output slip's three ``enable`` runs, one after another on the one core that the sign-off gave that fault, took most. That fault now fails ``enable_outputs_follow_tt``, so it reruns one run. The runs add up to 382 run-minutes, and one whole-circuit ngspice process held up to 4.7 GB, at the end of a ``startup`` run. It is slower than before, not faster, although it simulates about 150 us of whole circuit against about 181 us, because every run took longer a microsecond: ``regulate`` at tt took 495 s against 439 s, and ``switchon`` at tt 644 s against 448 s, in a batch of eight runs at once of the same decks and netlists earlier that day (the tolerance comparison below), so a run's time on this machine moves by up to 44% with the day. The budget is not met, and ``signoff/pending`` holds its row with these figures and the attempts.

Simulator tolerance of the whole-circuit runs
---------------------------------------------

A looser tolerance was tried on every whole-circuit deck before any change of setting, with ``.options`` in ``benches/supplies.sp``, which every whole-circuit deck and no block deck includes. Each deck ran at ``reltol=1e-4`` (the sign-off's setting) and at the setting tried, at tt, ss_cold, ff_hot and the fast-ring crossing (ff_hot with VDD 1.62 V), eight runs at a time on 8 cores, in two copies of the project that differed only in that line. A setting stands if every mean agrees within 2 mV, every ripple, peak (stress and junction figures among them), power and energy within 5%, every time within 2%, every count of skip periods or wrong outputs exactly, and if the controller replay is clean in every run. ``tools/tolerance.py`` compares the figures of two run folders. The decks were those of commit 2c7fe2e, before the start-up, five-output and code-step decks were shortened.

.. list-table:: ``reltol=1e-3`` against ``reltol=1e-4``, CPU seconds of each run and the verdict
   :header-rows: 1

   * - Deck and condition
     - 1e-4
     - 1e-3
     - Verdict at 1e-3
   * - ``startup`` tt
     - 1077
     - 743
     - inside
   * - ``startup`` ss_cold
     - 1221
     - 651
     - ``junction_forward`` 0.175 V against 0.185 V (-5.5%)
   * - ``startup`` ff_hot
     - 884
     - 
     - void: 7 controller flop faults (``below_sample`` changed at the first rising edge after ``en``)
   * - ``startup`` fast-ring crossing
     - 904
     - 656
     - inside
   * - ``switchon`` tt
     - 448
     - 412
     - inside
   * - ``switchon`` ss_cold
     - 453
     - 286
     - ``junction_forward`` 0.186 V against 0.204 V (-8.8%)
   * - ``switchon`` ff_hot
     - 475
     - 
     - void: 4 controller flop faults (``release_sync`` changed 33 ns after its clock edge)
   * - ``outputs`` ss_cold
     - 889
     - 578
     - ``junction_forward`` 0.185 V against 0.204 V (-9.1%)
   * - ``modes`` tt
     - 972
     - 
     - void: 2 controller flop faults (``settle_count0`` and ``settle_count1`` at one falling edge)
   * - ``modes`` ss_cold
     - 998
     - 542
     - ``junction_forward`` 0.185 V against 0.204 V (-9.5%)
   * - ``modes`` ff_hot
     - 867
     - 
     - void: 157 controller flop faults
   * - ``modes`` fast-ring crossing
     - 947
     - 
     - void: 11 controller flop faults

``reltol=1e-3`` therefore does not stand: its runs took 0.54 to 0.92 of the CPU time, but five of the twelve pairs that ran had flops that changed state against the replay, at ff_hot and at the fast-ring crossing, where the earlier flips of the first whole-circuit review were also found, and four of the seven clean pairs read the largest junction forward bias 5 to 10% low. That bias is the overshoot of ``phase_b`` above VDD for about a nanosecond at a pump edge, and the looser tolerance takes longer steps across it. Its remaining runs were stopped once the verdict was plain.

A short piece of ``modes`` at ss_cold (``--at t_stop=0.6e-6``, which holds the first such overshoot at 0.276 us) was then run at five more settings to look for one that keeps that peak: ``reltol=1e-3 trtol=1`` took 0.93 of the CPU time of 1e-4 and read the peak 0.8% low, ``reltol=1e-3 trtol=3`` 0.77 and 2.6% low, ``reltol=3e-4`` 0.84 and 2.3% low, ``reltol=5e-4`` 0.75 and 3.9% low, and ``reltol=1e-3 method=trap`` 0.45 and 18.7% low. ``reltol=1e-3 trtol=3`` was run on whole decks next: ``modes`` at ss_cold took 905 s against 998 s and ``startup`` at ff_hot 836 s against 884 s, both inside every tolerance, but ``switchon`` at ss_cold took 490 s against 453 s and read the junction 5.1% low. A setting that keeps the peaks takes nearly the CPU time of 1e-4 on whole decks, so the sign-off keeps ``method=gear reltol=1e-4`` and the 0.5 ns step limit.
