# budboost datasheet

budboost makes an untrimmed 5.0 V gate-drive rail from a 3.0 to 3.6 V input on SKY130 and switches it onto the gate of a high-side load switch at up to 10 kHz. A three-stage Dickson pump of diode-connected nfet_g5v0d10v5 devices, each in its own deep n-well, charges 24 pF MIM flying capacitors from two non-overlapping phases into a 550 pF MIM reservoir. A current-starved ring oscillator clocks the pump near 20 MHz. A two-stage comparator watches a res_high_po divider of the rail against the 1.2 V reference, and a pulse-skipping controller in sky130_fd_sc_hd samples it on every falling clock edge and passes whole clock pulses to the pump while the rail is low. Five drivers, one for each output, each take their own switch command and switch the rail onto the gate of a high-side load switch through a 5 V level shifter, a pMOS pull-up and an nMOS pull-down.

## Ports

The order below is the order of the `budboost` subcircuit in `spice/budboost.spice`.

| Port | Direction | Level | Description |
|---|---|---|---|
| `vddh` | supply | 3.0 to 3.6 V | Pump input and supply of phase path A |
| `vdd` | supply | 1.62 to 1.98 V | Oscillator, comparator, controller and phase path B |
| `vss` | ground | 0 V | Common ground and substrate |
| `vref` | input | 1.2 V | Reference, fed through 100 ohm in every bench, at most 7.6 uA drawn in regulation |
| `en` | input | 1.8 V logic | Enable. Low stops the oscillator and the pump, clears the controller and pulls every load low |
| `sw0` to `sw4` | input | 1.8 V logic | Switch commands, one for each output; high turns that load switch on |
| `rail` | output | 5.0 V | Regulated rail with its reservoir |
| `load0` to `load4` | output | 0 V or the rail | Gates of the five load switches |
| `pgood` | output | 1.8 V logic | High from the first trip of the comparator after enable until `en` falls |

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDH | 3.0 | 3.3 | 3.6 | V |
| VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 25 | 105 | C |
| Load on each of `load0` to `load4` | | 20 pF, and 20 uA while on | | |
| Switching rate of each `swK` | | | 10 | kHz |

The three sign-off corners are tt (1.8 V, 3.3 V, 25 C), ss_cold (1.62 V, 3.0 V, -40 C, resistors and capacitors high) and ff_hot (1.98 V, 3.6 V, 105 C, resistors and capacitors low).

## Operation

When `en` rises the ring starts within one period, and two flops release the controller on the following rising clock edges. The pump then runs every cycle until the rail passes the comparator's trip of about 4.95 V. `pgood` rises at the first falling clock edge that samples the comparator low. From then on the controller passes a clock pulse to the pump only when the last falling-edge sample found the rail below the trip, so the rail rises by one pump cycle and droops on its load until the next trip. At ff_hot every burst is a single cycle.

When a switch command rises, its driver charges the 20 pF gate from the rail in about 75 ns. The reservoir supplies that charge at once, the comparator trips while the gate is still rising, and the pump runs until the rail is back above the trip. The five outputs share the rail and nothing else, so each follows its own command whatever the others do. One output switching on while the other four are on takes 100 pC from about 630 pF of rail capacitance, a dip of about 160 mV. All five switching on at once take about 500 pC, and the rail dips by 0.6 to 0.75 V before the pump, running without a break, brings it back within 3% of its prior mean in 0.6 to 1.1 us. Each gate then follows the rail, so it reaches 90% of the rail's prior mean once the rail does. When `en` falls, the clock stops low, every controller flop clears, the pump stops and every load is pulled low.

## Results

Every figure of the whole circuit below comes from one run of `.ci/run` on a clean clone of commit 9522015, which ran `signoff run signoff/budboost.toml` and `signoff run signoff/bb_pump.toml`. The netlist column says what was simulated. "Extracted" means that the drawn pump core was simulated from its extraction with capacitance, the controller from the kit's cells extracted from their layout, and bb_osc, bb_nol, bb_div, bb_cmp and bb_drv from their schematics with estimated wire loads. "Model" means `model/bb_model.sv` in Icarus.

| Parameter | Bench | Netlist | Min | Typ (tt) | Max | Limit | Unit |
|---|---|---|---|---|---|---|---|
| Settled rail after start-up | startup | extracted | 4.966 (ss_cold) | 4.976 | 4.979 (ff_hot) | 4.75 to 5.25 | V |
| Enable to rail above 4.75 V | startup | extracted | 1.46 (ff_hot) | 1.95 | 3.84 (ss_cold) | at most 6 | us |
| Mean rail over whole skip periods | regulate | extracted | 4.965 (ss_cold) | 4.977 | 4.993 (ff_hot) | 4.75 to 5.25 | V |
| Ripple, peak to peak | regulate | extracted | 53.2 (ss_cold) | 72.8 | 97.5 (ff_hot) | at most 250, stretch 100 | mV |
| Rail trip, one sigma of 30 mismatch samples | offset | schematic | 14.0 (ff_hot) | 14.1 | 14.5 (ss_cold) | at most 83.3 | mV |
| Recovery after switch-on, to 3% | switchon | extracted | 0 | 0 | 0 | at most 5 | us |
| Load rise, 10 to 90% | switchon | extracted | 66.9 (ss_cold) | 72.6 | 79.5 (ff_hot) | at most 200 | ns |
| Regulation power, switch on | regulate | extracted | | 0.360 | | at most 1.1 | mW |
| Energy of one on-off cycle | switchon | extracted | | 0.58 | | | nJ |
| Largest gate-to-terminal voltage | all three | extracted | | | 5.12 (ff_hot, switchon) | at most 5.5 | V |
| Largest drain-to-source voltage | all three | extracted | | | 5.12 (ff_hot, switchon) | at most 10.5 | V |
| Model mean rail less the transistors' | model | model and extracted | 0.2 (ss_cold) | 6.9 | 9.8 (ff_hot) | at most 60 | mV |
| Enable to rail above 4.75 V, ff_hot with VDD 1.62 V | startup | extracted | | | 1.00 | at most 6 | us |
| Settled rail, ff_hot with VDD 1.62 V | startup | extracted | | | 5.018 | 4.75 to 5.25 | V |
| Pump output with 25 uA of load, clocked without a break | pump | extracted | 7.87 (ss_cold) | 9.28 | 10.82 (ff_hot) | at least 5.25 | V |

A recovery of 0 us means that the rail never left the 3% band around its prior mean. The same run gives a highest mean rail plus three sigma of 5.036 V, a lowest mean rail less three sigma of 4.921 V, and a total power at tt of 0.366 mW (regulation with the switch on, plus one on-off cycle's energy at 10 kHz). The mismatch figures come from the divider and comparator alone on their schematics. The pump output row is the drawn core's own sign-off in `signoff/bb_pump.toml`.

The controller's figures come from the same run.

| Parameter | Bench | Value | Limit |
|---|---|---|---|
| Failed checks of the logic bench and the reset test | logic | 0 | 0 |
| Unknown outputs after reset | logic | 0 | 0 |
| Routing and antenna violations | flow | 0 | 0 |
| Setup slack, slow corner (ss, 100 C, 1.60 V), 5% derate | flow | 3.90 ns | at least 0 |
| Hold slack, slow corner, 5% derate | flow | 0.66 ns | at least 0 |
| Setup slack, fast corner (ff, -40 C, 1.95 V), 5% derate | flow | 5.26 ns | at least 0 |
| Hold slack, fast corner, 5% derate | flow | 0.20 ns | at least 0 |

The flow places and routes the controller alone at a 20 ns clock. The fastest ring of every corner and crossing runs at 27 MHz (ff, 105 C, VDD 1.62 V, `doc/crossings.rst`). The transistor-level runs use the netlist that Yosys makes from the same RTL.

## Model

`model/bb_model.sv` is a real-number model of the whole circuit around the controller RTL, on a fixed 0.2 ns step. The oscillator is a clock of the measured period T. On each gated rising edge the pump moves (Voc - Vrail) T / Rout of charge into the rail capacitance, and between edges the rail falls by Vrail / Rrail and by the current that the driver passes to the load. `below` follows the rail one measured delay after it crosses the measured trip. The driver charges the 20 pF load as a first-order edge with the measured 10 to 90% rise.

The `model` bench takes every parameter from block runs at the corner (the `osc`, `pump` and `drv` benches, `model/trip.sp` and `model/rail.sp`), runs the model through the conditions of `regulate`, runs `regulate` on the transistors, and compares the two mean rails. Its parameters in the CI run were:

| Parameter | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| Ring period T | 50.1 | 68.7 | 59.4 | ns |
| Pump open-circuit rail Voc | 9.63 | 8.15 | 11.18 | V |
| Pump output resistance Rout, at 1/T | 8.37 | 8.89 | 10.10 | kohm |
| Rail trip | 4.950 | 4.949 | 4.952 | V |
| Comparator delay, rail rising, 20 mV over | 10.7 | 8.4 | 11.4 | ns |
| Comparator delay, rail falling, 20 mV under | 9.7 | 10.6 | 7.9 | ns |
| Rail capacitance | 551 | 616 | 490 | pF |
| Rail resistance to ground at rest | 1.49 | 1.64 | 1.34 | Mohm |
| Load current while on | 20.07 | 20.14 | 20.04 | uA |
| Driver rise into 20 pF | 72.9 | 65.7 | 80.8 | ns |
| Model mean rail | 4.971 | 4.965 | 4.983 | V |
| Transistor mean rail | 4.977 | 4.965 | 4.993 | V |
| Model ripple | 51.8 | 42.5 | 75.2 | mV |
| Transistor ripple | 72.8 | 53.2 | 97.5 | mV |

The model's ripple is about a quarter lower than the transistors', so a burst of the transistor pump, which always starts from a rested pump, lifts the rail by more than (Voc - Vrail) T / Rout, the pump's charge per cycle under steady clocking. The mean rail sits about half a ripple above the trip, so the means still agree within 10 mV.

Records too long for a transistor run use the model. `make record` runs the blocks at tt and then the model for 1 ms from a cold start with the switch toggling at 10 kHz. In the record made for the plots below (`make record`, into `build/plots/record`), the rail averaged 4.973 V after start-up and stayed between 4.805 and 5.000 V over ten switch-on events. The deepest dip at a switch-on was 168 mV, and the rail was back within 3% of its prior mean 0.09 us after each one.

## Plots

`make plots` makes every plot below with `doc/plots.py`, from runs of `signoff sim` into `build/plots/` that it names in each title.

![Start-up at tt](plot_startup.png)

Start-up at tt from all nodes at zero, with the pump clock and `pgood` beneath (`signoff sim signoff/budboost.toml startup --corner tt`).

![Regulation at ff_hot](plot_ripple.png)

Regulation at ff_hot, the corner of the largest ripple, with the comparator output and the pump clock beneath (`signoff sim signoff/budboost.toml regulate --corner ff_hot`).

![Switch-on at tt](plot_switchon.png)

Switch-on at tt with the 3% band around the prior mean, and the load's rise (`signoff sim signoff/budboost.toml switchon --corner tt`).

![Model record at 10 kHz](plot_record.png)

The model over 1 ms with the switch toggling at 10 kHz, parameters from block runs at tt (`make record`).

![Pump core layout](bb_pump_layout.png)

The drawn pump core, 253 by 297 um, from `layout/bb_pump.py` (`make doc/bb_pump_layout.png`).

## Open items

These stand in `signoff/pending`. None of them is a row of the specification.

- The comparator's delay and the phase margin at two passives crossings (ff, 105 C, resistors and capacitors high) are met, but they cannot be rows, because `--at` cannot set the resistor and capacitor corners. They run outside CI from `benches/crossings.toml`, and `doc/crossings.rst` gives their figures.
- In every whole-circuit run the gap-delay nodes of bb_nol fall 0.38 to 0.68 V below ground at every edge (and rise 0.45 V above VDD at ff_hot), and the latch nodes of the pump's level shifters fall 0.51 to 0.61 V below ground. The drain junctions there are forward biased for about a nanosecond at every edge. This has not been mended.

## Using budboost

Instantiate the `budboost` subcircuit from `spice/budboost.spice`, with the leaf blocks of `spice/` and the controller netlist that `make ctrl` writes into `build/`. Drive `vref` from a source that holds 1.2 V while it supplies up to 7.6 uA, and give `en` and every switch command full 1.8 V logic levels. An output that you do not use must have its command tied low. Keep `en` low until both supplies are up, because the controller's flops power up in no known state.

| Command | What it does |
|---|---|
| `make tt` | Runs the whole circuit at tt from zero to a settled rail |
| `make test` | Runs the tests of the measurement and model scripts and the controller's reset test |
| `make logic` | Runs the logic bench around the model, and the reset test |
| `make flow` | Takes the controller through the stock OpenROAD flow and prints its violations and slacks |
| `make record` | Runs the model for 1 ms at 10 kHz from block runs at tt |
| `make plots` | Makes the plots of this datasheet |
| `make signoff` | Runs every sign-off configuration |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. To run one bench at one corner while you work, use `signoff sim signoff/budboost.toml BENCH --corner tt`.
