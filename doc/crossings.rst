Crossings
=========

The three locked corners pair each process and temperature with one end of both supplies and of the passives. The ranges also allow the other ends, and some of those crossings are slower, faster or harder on a block than any corner. This page gives the runs that were made at the crossings, with the command of each run and what it showed.

Every run here was made with ``signoff sim`` outside CI, so none of them is a sign-off. The block benches simulated each block from its schematic (``spice/*.spice``), bb_pump included. The whole-circuit runs in the last table simulated the drawn pump core from its extraction and every other block from its schematic, at the sign-off accuracy (``method=gear reltol=1e-4``) and the whole-circuit decks' step limit of 0.5 ns. The controller is always the kit's cells extracted from their layout.

Cases
-----

.. list-table::
   :header-rows: 1

   * - Case
     - Process, temperature
     - VDD
     - VDDH
     - Resistors and capacitors
     - What makes it hard
   * - X1
     - ss, -40 C
     - 1.98 V
     - 3.6 V
     - high
     - slow devices with both supplies high
   * - X2
     - ff, 105 C
     - 1.62 V
     - 3.0 V
     - low
     - fast devices with both supplies low, fastest ring
   * - X3
     - ss, -40 C
     - 1.62 V
     - 3.0 V
     - low
     - most bias current with the least headroom
   * - X4
     - ff, 105 C
     - 1.98 V
     - 3.6 V
     - high
     - least bias current, slowest ring and comparator
   * - R6
     - ss, -40 C
     - 1.98 V
     - 3.0 V
     - high
     - start-up case of review finding R6
   * - S2
     - ff, 105 C
     - 1.98 V
     - 3.0 V
     - high
     - slowest ring with the weakest pump
   * - P1
     - ff, 105 C
     - 1.62 V
     - 3.6 V
     - low
     - fastest ring with the strongest pump

Running a crossing
------------------

Cases that differ from a locked corner only in VDD, VDDH or temperature run from ``signoff/budboost.toml`` with ``--at``:

.. code-block:: sh

   signoff sim signoff/budboost.toml osc --corner ss_cold --at vdd=1.98 --out /tmp/cross/x1_osc

``res`` and ``cap`` are corner keys, which ``--at`` cannot set, and a corner added to ``signoff/budboost.toml`` would join every locked row. X3, X4 and S2 therefore run from ``benches/crossings.toml``, which holds the same cells, ``[spice]`` settings and benches as ``signoff/budboost.toml`` without the locked limits. Its corners are ``ss_cold_passives_low``, ``ff_hot_passives_high`` and a copy of ``ss_cold`` for the ``shifters`` bench. CI runs only ``signoff/*.toml``, so this configuration is never part of a sign-off. Check it with ``signoff validate benches/crossings.toml`` after you edit it.

Note these points when you repeat the runs:

- ``signoff sim`` refuses ``--at vddh=...`` for a deck that never uses ``{vddh}``. The ``osc``, ``cmp``, ``div`` and ``drv`` benches take VDD only, so X1 and X2 run them with ``--at vdd`` alone, and the R6 run of ``osc`` is the same run as X1.
- ``--samples`` runs the samples side by side on every core unless you give ``-j``. Use ``-j 3`` to stay within your share of the machine.
- ``signoff/budboost.toml`` gives bb_pump the layout key of the drawn core. Add ``--schematic`` to a whole-circuit run that must simulate the schematic.

Each run needs an ``--out`` folder of its own, which is left out of the commands below.

Block benches
-------------

The figures that each block must reach are the oscillator's 12 to 40 MHz with its first edge within one period, a comparator delay under 20 ns at 5 mV of overdrive, a divider of 1 to 2 Mohm whose tap settles within 5 ns, a load rise under 200 ns, phase B within 95% of VDD in half a period less the gap, phases above -0.3 V, a positive non-overlap gap, and phase A within 10% of VDDH of ground when phase B rises. The pump and phase path figures come from the final sizes of bb_pump and bb_phase (split predriver, pull-downs of 320 um on path A and 400 um on path B).

At the three corners the blocks give these figures:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - ``osc`` (frequency, first edge)
     - 19.95 MHz, 28.2 ns
     - 14.55 MHz, 37.0 ns
     - 16.84 MHz, 24.8 ns
   * - ``cmp`` (fall and rise delay, first sizes)
     - 15.00, 18.16 ns
     - 11.12, 17.76 ns
     - 18.91, 17.85 ns
   * - ``div`` (total, time constant)
     - 1.490 Mohm, 0.13 ns
     - 1.637 Mohm, 0.13 ns
     - 1.341 Mohm, 0.13 ns
   * - ``drv`` (rise, fall)
     - 74.6, 74.6 ns
     - 67.0, 102.5 ns
     - 83.1, 62.6 ns
   * - ``phase_b`` (95% time, charge)
     - 10.69 ns, 53.8 pC
     - 18.73 ns, 54.1 pC
     - 7.81 ns, 52.6 pC
   * - ``pump`` (lowest phase, gap, residue, open rail)
     - -0.031 V, 4.21 ns, 0.31%, 9.69 V
     - -0.029 V, 6.91 ns, 0.20%, 8.22 V
     - -0.034 V, 3.30 ns, 0.39%, 11.31 V

The crossings gave the following. The comparator missed its delay at X4 and was changed (see the next section). The rows marked re-run are with the changed comparator.

.. list-table::
   :header-rows: 1
   :widths: 8 44 34 14

   * - Case
     - Command
     - Figures
     - Verdict
   * - X1, R6
     - ``signoff sim signoff/budboost.toml osc --corner ss_cold --at vdd=1.98``
     - 14.48 MHz, first edge 37.5 ns of a 69.1 ns period
     - met
   * - X2
     - ``signoff sim signoff/budboost.toml osc --corner ff_hot --at vdd=1.62``
     - 26.95 MHz, first edge 20.9 ns of 37.1 ns
     - met
   * - X3
     - ``signoff sim benches/crossings.toml osc --corner ss_cold_passives_low``
     - 18.39 MHz, first edge 29.1 ns of 54.4 ns
     - met
   * - X4
     - ``signoff sim benches/crossings.toml osc --corner ff_hot_passives_high``
     - 12.55 MHz, first edge 31.9 ns of 79.7 ns
     - met, 4.5% above the lower end
   * - X1
     - ``signoff sim signoff/budboost.toml cmp --corner ss_cold --at vdd=1.98``
     - fall 17.88 ns, rise 17.77 ns
     - met
   * - X2
     - ``signoff sim signoff/budboost.toml cmp --corner ff_hot --at vdd=1.62``
     - fall 11.63 ns, rise 17.13 ns
     - met
   * - X3
     - ``signoff sim benches/crossings.toml cmp --corner ss_cold_passives_low``
     - fall 9.28 ns, rise 18.03 ns, pair margin 0.115 V
     - met
   * - X4
     - ``signoff sim benches/crossings.toml cmp --corner ff_hot_passives_high``
     - fall 22.80 ns, rise 17.79 ns
     - missed, mended and re-run
   * - tt
     - ``signoff sim signoff/budboost.toml cmp --corner tt``
     - fall 10.33 ns, rise 12.83 ns
     - re-run, met
   * - ss_cold
     - ``signoff sim signoff/budboost.toml cmp --corner ss_cold``
     - fall 7.38 ns, rise 13.77 ns, pair margin 0.155 V
     - re-run, met
   * - ff_hot
     - ``signoff sim signoff/budboost.toml cmp --corner ff_hot``
     - fall 13.78 ns, rise 11.23 ns
     - re-run, met
   * - X1
     - ``signoff sim signoff/budboost.toml cmp --corner ss_cold --at vdd=1.98``
     - fall 11.72 ns, rise 13.62 ns
     - re-run, met
   * - X2
     - ``signoff sim signoff/budboost.toml cmp --corner ff_hot --at vdd=1.62``
     - fall 8.92 ns, rise 10.86 ns
     - re-run, met
   * - X3
     - ``signoff sim benches/crossings.toml cmp --corner ss_cold_passives_low``
     - fall 6.12 ns, rise 13.74 ns, pair margin 0.115 V
     - re-run, met
   * - X4
     - ``signoff sim benches/crossings.toml cmp --corner ff_hot_passives_high``
     - fall 16.53 ns, rise 11.66 ns
     - re-run, met
   * - X1
     - ``signoff sim signoff/budboost.toml div --corner ss_cold --at vdd=1.98``
     - 1.637 Mohm, 0.126 ns, tap 99.6 to 101.3% of its step
     - met
   * - X2
     - ``signoff sim signoff/budboost.toml div --corner ff_hot --at vdd=1.62``
     - 1.341 Mohm, 0.132 ns, 100.1 to 100.4%
     - met
   * - X3
     - ``signoff sim benches/crossings.toml div --corner ss_cold_passives_low``
     - 1.226 Mohm, 0.134 ns, 100.0 to 100.1%
     - met
   * - X4
     - ``signoff sim benches/crossings.toml div --corner ff_hot_passives_high``
     - 1.791 Mohm, 0.125 ns, 99.9 to 101.5% (re-run gave the same)
     - met
   * - X1
     - ``signoff sim signoff/budboost.toml drv --corner ss_cold --at vdd=1.98``
     - rise 67.0 ns, fall 60.2 ns, load 4.962 V
     - met
   * - X2
     - ``signoff sim signoff/budboost.toml drv --corner ff_hot --at vdd=1.62``
     - rise 83.1 ns, fall 94.8 ns, load 4.956 V
     - met
   * - X3
     - ``signoff sim benches/crossings.toml drv --corner ss_cold_passives_low``
     - rise 69.0 ns, fall 102.5 ns, load 4.962 V
     - met
   * - X4
     - ``signoff sim benches/crossings.toml drv --corner ff_hot_passives_high``
     - rise 80.6 ns, fall 62.6 ns, load 4.956 V
     - met
   * - X1
     - ``signoff sim signoff/budboost.toml phase_b --corner ss_cold --at vdd=1.98 --at vddh=3.6``
     - 95% in 10.15 ns, 66.2 pC
     - met
   * - X2
     - ``signoff sim signoff/budboost.toml phase_b --corner ff_hot --at vdd=1.62 --at vddh=3.0``
     - 95% in 10.72 ns, 43.0 pC
     - met
   * - X3
     - ``signoff sim benches/crossings.toml phase_b --corner ss_cold_passives_low``
     - 95% in 15.31 ns, 43.0 pC
     - met
   * - X4
     - ``signoff sim benches/crossings.toml phase_b --corner ff_hot_passives_high``
     - 95% in 9.44 ns, 66.2 pC
     - met
   * - X1
     - ``signoff sim signoff/budboost.toml pump --corner ss_cold --at vdd=1.98 --at vddh=3.6``
     - -0.030 V, gap 3.31 ns, residue 0.33%, 10.39 V, D2 and D3 at 5.16 V
     - met
   * - X2
     - ``signoff sim signoff/budboost.toml pump --corner ff_hot --at vdd=1.62 --at vddh=3.0``
     - -0.030 V, gap 5.22 ns, residue 0.30%, 9.15 V
     - met
   * - X3
     - ``signoff sim benches/crossings.toml pump --corner ss_cold_passives_low``
     - -0.029 V, gap 6.91 ns, residue 0.18%, 8.24 V
     - met
   * - X4
     - ``signoff sim benches/crossings.toml pump --corner ff_hot_passives_high``
     - -0.034 V, gap 3.30 ns, residue 0.51%, 11.29 V, D2 and D3 at 5.41 V
     - met
   * - R6
     - ``signoff sim signoff/budboost.toml pump --corner ss_cold --at vdd=1.98``
     - -0.024 V, gap 3.31 ns, residue 0.47%, 8.59 V, 7.46 kohm
     - met
   * - S2
     - ``signoff sim benches/crossings.toml pump --corner ff_hot_passives_high --at vddh=3.0``
     - -0.026 V, gap 3.30 ns, residue 0.84%, 9.49 V, 8.48 kohm
     - met
   * - P1
     - ``signoff sim signoff/budboost.toml pump --corner ff_hot --at vdd=1.62``
     - -0.038 V, gap 5.22 ns, residue 0.23%, 10.95 V, 9.52 kohm
     - met

The ``pump`` runs above were made while the bench still drove the core from bb_nol, so their gap is bb_nol's. The bench now drives the core's two inputs from sources with a 4 ns gap, so that the drawn core is judged on its own in ``signoff/bb_pump.toml``, and bb_nol's gap is judged by the ``shifters`` bench below.

The slowest ring is at X4 (12.55 MHz) and not at the start-up crossing of R6 (14.48 MHz). At 105 C the ring slows strongly with VDD, from 26.95 MHz at 1.62 V to 16.84 MHz at 1.98 V with the passives low. The largest reverse voltage on D2 and D3 in the ``pump`` bench (5.42 V with the rail open at 11.3 V) comes at ff_hot itself, so no crossing adds to it.

Comparator second stage
-----------------------

At X4 the first stage must slew its output ``o1`` by about 0.8 V before the second stage switches, since a high VDD puts the mirror node high and the bias current is at its least. The gate of XM5 was the largest load on ``o1``. XM5 now has L = 1 um in place of 2 um, which halves its gate, and XM6 is widened from 1.5 to 3 um to balance the stronger XM5. The bias current and the input pair are unchanged, because more current would push the pair's margin at X3 (0.115 V) under 0.1 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Fall delay at X4
     - 22.80 ns
     - 16.53 ns
   * - Worst delay of every corner and crossing
     - 22.80 ns (X4)
     - 16.53 ns (X4)
   * - VDD current at tt
     - 12.25 uA
     - 13.69 uA
   * - Rail trip, one sigma of 30 samples (tt, ss_cold, ff_hot)
     - 14.2, 14.5, 14.0 mV
     - 14.1, 14.5, 14.0 mV

The samples after the change come from ``signoff sim signoff/budboost.toml offset --corner CORNER --samples 30``. The figures before the change are the sign-off figures listed under Results on the project's front page. A DC sweep of a copy of the ``cmp`` deck, run by hand, moved the output trip by -0.3 to +4.1 mV (rail-referred) over the corners and crossings, against 30 mV budgeted for systematic offset and delay.

Mismatch of the level shifters
------------------------------

The ``shifters`` bench (``benches/shifters.sp``) drives both phase paths from bb_nol at 20 MHz for six cycles, with path A on C1 and C3 and path B on C2, all top plates held at 0 V. The paths have the sizes of the pump core. In the last two cycles it fails the run unless each latch node ``ls`` crosses half of VDDH both ways, and it prints the latch levels, the phase swings and the smallest gap of every cycle, at bb_nol's outputs and at the phases.

.. list-table::
   :header-rows: 1
   :widths: 40 46 14

   * - Command
     - Figures
     - Verdict
   * - ``signoff sim benches/crossings.toml shifters --corner ss_cold``
     - latches -0.022 to 3.104 V, swings 99.0% and 100.5%, gaps 5.93 ns (bb_nol) and 4.02 ns (phases)
     - met
   * - ``signoff sim benches/crossings.toml shifters --corner ss_cold --samples 30 -j 3``
     - every sample flipped both latches; latches -0.033 to 3.109 V, smallest swing 98.7% (A) and 100.3% (B), smallest gap 5.36 ns (bb_nol) and 3.57 ns (phases)
     - met
   * - ``signoff sim signoff/budboost.toml drv --corner ss_cold --samples 30 -j 3``
     - every sample switched the load up and down; rise 65.2 to 66.0 ns, fall 101.1 to 104.1 ns, NAND outputs at most 0.147 V above VDD
     - met

The three rows above were run again on commit 7cae6ed, after the overlap drive of the phase paths, the RC gap delays of bb_nol and the hold capacitors of bb_drv. Before them the latch node ``ls`` of bb_phase was kicked 0.30 to 0.39 V below ground on every edge, and it now stays within 33 mV of ground. The gap of bb_nol is smaller than before (5.93 ns against 6.91 ns at ss_cold), because its RC stages were sized for 3 ns at ff_hot, where the gap is smallest.

Whole circuit
-------------

S2 and R6 were run as the start-up cases (the slowest ring, and the case of finding R6 in the Design review), and P1 as the ripple case (the fastest ring with the strongest pump). R6 is also the slowest case for all five outputs switching on at once. The start-up rows and the ``outputs`` row were run on commit bfe6dd9, after the junctions of bb_nol, bb_phase and bb_drv were mended and the top took five outputs (the ``outputs`` run then started its rail at 4.93 V, 20 mV lower than the committed benches). The ``regulate`` rows are from the runs with the reservoir at 550 pF, made after it was enlarged from 450 pF, before those changes, and were not run again. The post-script of each run checks the controller's flops and gated clock against their clock edges and inputs. The first round at 450 pF was also read back from each ``run.raw`` for the rail, both phases, the clocks, ``below`` and the flops. The runs at 550 pF were checked by that post-script and scanned for every node below -0.3 V.

.. list-table::
   :header-rows: 1
   :widths: 8 44 34 14

   * - Case
     - Command
     - Figures
     - Verdict
   * - R6
     - ``signoff sim signoff/budboost.toml startup --corner ss_cold --at vdd=1.98``
     - t_rail 3.59 us, settled 4.989 V, lowest phase -0.117 V, residue 2.0%, gate stress 5.00 V, junction forward 0.21 V
     - met
   * - S2
     - ``signoff sim benches/crossings.toml startup --corner ff_hot_passives_high --at vddh=3.0``
     - t_rail 3.00 us, settled 5.003 V, lowest phase -0.146 V, residue 2.4%, gate stress 5.02 V, junction forward 0.21 V
     - met
   * - P1
     - ``signoff sim signoff/budboost.toml startup --corner ff_hot --at vdd=1.62``
     - t_rail 1.00 us, settled 5.018 V, lowest phase -0.166 V, residue 1.6%, gate stress 5.04 V
     - met, kept as the rows ``startup_time_fast_ring`` and ``function_fast_ring``
   * - R6
     - ``signoff sim signoff/budboost.toml regulate --corner ss_cold --at vdd=1.98``
     - mean 4.967 V, ripple 56.9 mV, 0.363 mW, gate stress 5.00 V
     - met
   * - S2
     - ``signoff sim benches/crossings.toml regulate --corner ff_hot_passives_high --at vddh=3.0``
     - mean 4.977 V, ripple 69.0 mV, 0.372 mW, gate stress 5.02 V
     - met
   * - P1
     - ``signoff sim signoff/budboost.toml regulate --corner ff_hot --at vdd=1.62``
     - mean 4.991 V, ripple 89.8 mV, 0.361 mW, gate stress 5.04 V
     - met
   * - R6
     - ``signoff sim signoff/budboost.toml outputs --corner ss_cold --at vdd=1.98``
     - t_recover5 1.01 us, slowest load to 90% 397 ns, t_rise0 66.7 ns, off output at most 3 uV, no wrong output, gate stress 5.06 V, junction forward 0.20 V
     - met

In the CI run on commit 5fdf8c9, ``startup`` at ss_cold gave a t_rail of 3.90 us, ``regulate`` at ff_hot a ripple of 96.8 mV and ``outputs`` at ss_cold a recovery of all five of 1.11 us, so no crossing is slower to start, has more ripple or recovers more slowly than those corners. Every burst in ``regulate`` was a single pump cycle, and no pump cycle was dropped. With the overlap drive of the phase paths, the residue of phase A in start-up at S2 fell from 8.2% to 2.4%.

The first round of these runs, on the schematic pump with a 2 ns step limit, showed the flips of review finding R9 at ``reltol=1e-4``. In ``startup`` at P1 ``release_sync``, ``release_meta`` and ``below_sample`` flipped together at 3.978 us with the clock low, and in ``regulate`` at S2 ``below_sample`` rose at 1.374 us with the clock low, so one burst started a clock early. That round led to the 0.5 ns step limit and to the post-script's check of every flop, and its figures are superseded by the table above.

The waveforms also showed two things that the figures do not:

- ``phase_b`` rose 0.15 to 0.35 V above VDD for about a nanosecond at the start of every fall, while the gate of path B's pull-up rose to VDDH. The pull-up's predriver now runs from VDD on path B, and ``phase_b`` stays within 0.21 V of VDD.
- ``below`` rises to about 1 V while the supplies ramp and falls near 60 ns. The measurement counts trips only after the controller's release, so this glitch is no longer taken as the first trip.
- The scan of the runs at 550 pF found the gap-delay nodes of bb_nol (``da1``, ``db1``, ``da3``, ``db3``) 0.38 to 0.68 V below ground and the latch node ``lsb`` of both phase paths 0.51 to 0.61 V below ground at every edge, in every run. Both were mended (review finding R16), and ``junction_forward`` now reads at most 0.21 V in the start-up and five-output crossing runs above.

No crossing was run again after the level code, the rail sink and the threshold benches with ``en`` held low through the supply ramp came in (commits 51f6fec to e016343), and none covers the ``modes`` bench; the figures above are from the commits they name.

Oscillator and driver after the enable-gate and low-rail repairs
----------------------------------------------------------------

The enable gate of ``bb_osc`` and the pull-down gate of ``bb_drv`` were changed (design notes, "Enable gate kicking its inner node below vss" and "Driver load below vss at a low rail"), so their benches were run again at the four crossings, each block on its schematic. The ``osc_kick`` bench lets ``en`` fall at 2 ns steps over more than one ring period, and the ``drv`` bench now ramps a second driver's rail from 0 to 5.0 V with the command high. The commands are those of the table above with ``osc``, ``osc_kick`` or ``drv`` as the bench.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Case
     - ``osc`` and ``osc_kick``
     - ``drv``
   * - X1
     - 14.53 MHz, first edge 34.7 ns of a 68.8 ns period, largest inner-node excursion 128.8 mV
     - rise 65.7 ns, fall 60.1 ns, load at most 8.7 mV below vss in the ramp, pull-up conducting at 1.33 V of rail
   * - X2
     - 27.01 MHz, first edge 19.2 ns of 37.0 ns, 113.4 mV
     - rise 80.9 ns, fall 94.7 ns, 20.5 mV, 1.03 V
   * - X3
     - 18.55 MHz, first edge 27.3 ns of 53.9 ns, 129.0 mV
     - rise 67.2 ns, fall 102.4 ns, 12.6 mV, 1.33 V
   * - X4
     - 12.57 MHz, first edge 29.2 ns of 79.5 ns, 118.4 mV
     - rise 78.9 ns, fall 62.5 ns, 14.1 mV, 1.03 V

Every case is met. The ring is 0.2 to 0.9% faster than with the old enable gate, and X4 stays the slowest ring, 4.8% above the 12 MHz lower end.

Whole-circuit decks at the fast-ring crossing
---------------------------------------------

The simulator tolerance comparison of the design notes ran the whole-circuit decks at ff_hot with VDD 1.62 V, the crossing of the fastest ring, at the sign-off's ``reltol=1e-4``, on the decks of commit 2c7fe2e (``modes`` then ran 9.3 us and ``outputs`` 6.5 us, each a little longer than now). Each was run as ``signoff sim signoff/budboost.toml BENCH --corner ff_hot --at vdd=1.62``, and the controller replay was clean in each.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Bench
     - Figures
   * - ``regulate``
     - mean 4.988 V, ripple 89.6 mV, 0.406 mW, gate stress 5.04 V, junction forward 0.12 V
   * - ``switchon``
     - rise 76.0 ns, recovery 0 us, gate stress 5.10 V, junction forward 0.13 V
   * - ``outputs``
     - output 0 rise 77.0 ns, recovery of all five 0.41 us, slowest load to 90% 237 ns, no wrong output, gate stress 5.06 V, junction forward 0.13 V
   * - ``modes``
     - 5.0 V level -0.65%, ripple 84.9 mV; 3.5 V level +0.91%, ripple 215.5 mV; steps 1.65 us down and 0.68 us up; gate stress 5.02 V, junction forward 0.16 V

Every case is met. The ``level`` runs at this crossing stopped at the start with an ngspice error, because their run folders were named with a semicolon, and the ``enable`` runs were not made, so neither bench has a crossing run.
