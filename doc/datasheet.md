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
| `sel0`, `sel1` | input | 1.8 V logic | Level code of the rail (see the table below) |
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

The level code sets the rail as the table below shows. Code 00 is the rail of the specification, and every locked bench runs at it.

| `sel1` | `sel0` | Rail level | Trip | Lower leg of the divider |
|---|---|---|---|---|
| 0 | 0 | 5.0 V | 4.95 V | 8 units |
| 0 | 1 | 4.5 V | 4.455 V | 9.217 units |
| 1 | 0 | 4.0 V | 3.96 V | 10.870 units |
| 1 | 1 | 3.5 V | 3.465 V | 13.245 units |

The comparator always watches the same tap against the 1.2 V reference. Below the divider's lower leg sit three further segments, and three nfet_01v8 switches with their source on vss short the lowest ones, so that a higher level has a shorter lower leg. The controller takes `sel1` and `sel0` through two flops each on the rising clock edge and drives one switch from the decoded code, so a code change reaches the divider two to three clock periods after it is applied. You can change the code at any time while `en` is high. The code is cleared to 00 while `en` is low, and the applied code follows two rising clock edges after enable.

When the code steps down, the rail is above the new trip and the pump stays off. The controller sets `discharge` at the first falling clock edge after the new code reaches the divider, and `bb_dis` then sinks 260 to 460 uA from the rail through a res_high_po resistor and an nfet_g5v0d10v5 switch. The divider tap follows a new code with a time constant of about 0.5 us, so for 32 clock periods after a change the sink runs on every falling-edge sample that finds the rail above the trip and stops on one that finds it below. After those 32 periods it runs until the first sample that finds the rail below the new trip, and regulation goes on from there. When the code steps up, the rail is below the new trip at every sample, so `discharge` is set for one clock period only and the pump runs every cycle until the rail reaches the new level. The sink never runs while `en` is low.

When a switch command rises, its driver charges the 20 pF gate from the rail in about 75 ns. The reservoir supplies that charge at once, the comparator trips while the gate is still rising, and the pump runs until the rail is back above the trip. The five outputs share the rail and nothing else, so each follows its own command whatever the others do. One output switching on while the other four are on takes 100 pC from about 630 pF of rail capacitance, a dip of about 160 mV. All five switching on at once take about 500 pC, and the rail dips by 0.6 to 0.75 V before the pump, running without a break, brings it back within 3% of its prior mean in 0.6 to 1.1 us. Each gate then follows the rail, so it reaches 90% of the rail's prior mean once the rail does. When `en` falls, the clock stops low, every controller flop clears, the pump stops and every load is pulled low.

## Results

The figures below come from the run of `.ci/run` on a clean clone of commit 5fdf8c9, which ran `signoff run signoff/budboost.toml` and `signoff run signoff/bb_pump.toml`, both ending in `SIGNOFF PASS`. The rows of the `outputs` and `model` benches come from `signoff sim signoff/budboost.toml outputs` and `model` at each corner on commit 7cae6ed, after those two benches were shortened. The `.ci/run` on the commit that added this text gave the same figures. The netlist column says what was simulated. "Extracted" means that the drawn pump core was simulated from its extraction with capacitance, the controller from the kit's cells extracted from their layout, and bb_osc, bb_nol, bb_div, bb_cmp and the five bb_drv from their schematics with estimated wire loads. "Model" means `model/bb_model.sv` in Icarus.

| Parameter | Bench | Netlist | Min | Typ (tt) | Max | Limit | Unit |
|---|---|---|---|---|---|---|---|
| Settled rail after start-up | startup | extracted | 4.956 (ss_cold) | 4.963 | 5.017 (ff_hot) | 4.75 to 5.25 | V |
| Enable to rail above 4.75 V | startup | extracted | 1.41 (ff_hot) | 1.95 | 3.90 (ss_cold) | at most 6 | us |
| Mean rail over whole skip periods | regulate | extracted | 4.966 (ss_cold) | 4.977 | 4.992 (ff_hot) | 4.75 to 5.25 | V |
| Ripple, peak to peak | regulate | extracted | 52.9 (ss_cold) | 70.0 | 96.8 (ff_hot) | at most 250, stretch 100 | mV |
| Rail trip, one sigma of 30 mismatch samples | offset | schematic | 14.0 (ff_hot) | 14.1 | 14.5 (ss_cold) | at most 83.3 | mV |
| Recovery after switch-on, to 3% | switchon | extracted | 0 | 0 | 0 | at most 5 | us |
| Load rise, 10 to 90% | switchon | extracted | 66.9 (ss_cold) | 72.6 | 79.3 (ff_hot) | at most 200 | ns |
| Regulation power, output 0 on | regulate | extracted | | 0.366 | | at most 1.1 | mW |
| Energy of one on-off cycle | switchon | extracted | | 0.62 | | | nJ |
| Largest gate-to-terminal voltage | all four | extracted | | | 5.11 (ff_hot, switchon) | at most 5.5 | V |
| Largest drain-to-source voltage | all four | extracted | | | 5.12 (ff_hot, switchon) | at most 10.5 | V |
| Model mean rail less the transistors' | model | model and extracted | 0.3 (ss_cold) | 2.3 | 2.3 (tt) | at most 60 | mV |
| Model enable-to-4.75 V time less the transistors', in % of theirs | model | model and extracted | 3.8 (tt) | 3.8 | 4.4 (ff_hot) | at most 10 | % |
| Enable to rail above 4.75 V, ff_hot with VDD 1.62 V | startup | extracted | | | 1.00 | at most 6 | us |
| Settled rail, ff_hot with VDD 1.62 V | startup | extracted | | | 5.006 | 4.75 to 5.25 | V |
| Largest forward bias of a drain or source junction | all four | extracted | 0.17 (ff_hot) | 0.20 | 0.20 (tt) | at most 0.3 | V |
| Pump output with 25 uA of load, clocked without a break | pump | extracted | 7.85 (ss_cold) | 9.25 | 10.78 (ff_hot) | at least 5.25 | V |

A recovery of 0 us means that the rail never left the 3% band around its prior mean. The same run gives a highest mean rail plus three sigma of 5.035 V, a lowest mean rail less three sigma of 4.922 V, and a total power at tt of 0.372 mW (regulation with output 0 on, plus one on-off cycle's energy at 10 kHz). The mismatch figures come from the divider and comparator alone on their schematics. The pump output row is the drawn core's own sign-off in `signoff/bb_pump.toml`. The junction row covers every MOS whose body is vss, vdd, vddh or the rail, judged once both supplies are within 5% of their final values, except the transfer devices, whose body is their own gate, and the controller's kit cells, whose worst node rises 0.32 V above VDD at tt.

### Five outputs

The `outputs` bench starts in regulation with every output off. Outputs 1 to 4 switch on at 0.3 us, output 0 switches on alone at 2.0 us, all five switch off at 3.2 us and on again at once at 3.7 us, and the run ends at 6.5 us. Every load carries 20 pF, and 20 uA while its command is high. The prior mean of an event is the midpoint of the rail at the start of the last regulation burst before it and the rail's peak from there to the event. An output is wrong when it is below 90% of the rail while commanded on, or above 10% of VDD while commanded off, at 20 ns before each event or at the end of the run.

| Parameter | Netlist | Min | Typ (tt) | Max | Limit | Unit |
|---|---|---|---|---|---|---|
| Output 0 rise, 10 to 90%, outputs 1 to 4 on | extracted | 66.6 (ss_cold) | 75.0 | 82.0 (ff_hot) | at most 200 | ns |
| Recovery after output 0 switches on, to 3% | extracted | 0 (ss_cold) | 0.07 | 0.07 (tt) | at most 5 | us |
| Recovery after all five switch on at once, to 3% | extracted | 0.62 (ff_hot) | 0.64 | 1.11 (ss_cold) | at most 5 | us |
| Slowest output, command to 90% of the prior mean, all five at once | extracted | 340 (tt) | 340 | 433 (ss_cold) | at most 1000 | ns |
| Highest voltage of an off output while others switch | extracted | | 0.004 | 0.022 (ss_cold) | at most 100 | mV |
| Outputs whose state differs from their command | extracted | 0 | 0 | 0 | 0 | |
| Regulation power with five on, plus five on-off cycles at 10 kHz | extracted | | 1.47 | | at most 2.0 | mW |
| Largest gate-to-terminal voltage | extracted | | | 5.03 (ff_hot) | at most 5.5 | V |
| Largest drain-to-source voltage | extracted | | | 5.04 (ff_hot) | at most 10.5 | V |

At tt the five outputs take 1.41 mW in regulation and 6.0 nJ for one on-off cycle of all five.

## Model

`model/bb_model.sv` is a real-number model of the whole circuit around the controller RTL, on a fixed 0.2 ns step. The oscillator is a clock of the measured period T. On each gated rising edge the pump moves (Voc - Vrail) T / Rout of charge into the rail capacitance, where Voc and Rout are the line through the pump's measured current at two rail levels, 3.0 V and 5.0 V. Between edges the rail falls by Vrail / Rrail and by the current that the drivers pass to their loads. `below` follows the rail one measured delay after it crosses the measured trip. Each of the five drivers charges its 20 pF load as a first-order edge with the measured 10 to 90% rise. The rail starts from its passive level, the level that D1 to D4 charge it to before the first pump edge.

The `model` bench takes every parameter from block runs at the corner (the `osc` and `drv` benches, `model/pump_fit.sp`, `model/trip.sp`, `model/rail.sp`, and `model/startup.sp` stopped at the first pump edge for the passive level). It then runs `model/startup.sp` on the transistors, a start-up from zero with output 0 on that runs on into regulation for 8 us, runs the model through the same conditions, and compares the two enable-to-4.75 V times and the two mean rails over whole skip periods after start-up. Its parameters in the runs of commit 7cae6ed were:

| Parameter | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| Ring period T | 50.1 | 68.7 | 59.4 | ns |
| Pump current with the rail held at 3.0 V | 1145 | 692 | 1341 | uA |
| Pump current with the rail held at 5.0 V | 727 | 406 | 769 | uA |
| Pump line, open-circuit rail Voc | 8.48 | 7.83 | 7.69 | V |
| Pump line, output resistance Rout | 4.78 | 6.98 | 3.50 | kohm |
| Passive rail at the first pump edge | 0.73 | 0.22 | 1.52 | V |
| Rail trip | 4.950 | 4.949 | 4.952 | V |
| Comparator delay, rail rising, 20 mV over | 10.7 | 8.4 | 11.4 | ns |
| Comparator delay, rail falling, 20 mV under | 9.7 | 10.6 | 7.9 | ns |
| Rail capacitance | 552 | 616 | 490 | pF |
| Rail resistance to ground at rest | 1.49 | 1.64 | 1.34 | Mohm |
| Load current while on | 20.07 | 20.14 | 20.04 | uA |
| Driver rise into 20 pF | 72.9 | 65.7 | 80.8 | ns |
| Model enable to 4.75 V | 2.13 | 4.29 | 1.46 | us |
| Transistor enable to 4.75 V | 2.05 | 4.11 | 1.52 | us |
| Model mean rail | 4.978 | 4.966 | 4.990 | V |
| Transistor mean rail | 4.980 | 4.967 | 4.989 | V |
| Model ripple | 68.0 | 46.9 | 95.0 | mV |
| Transistor ripple | 70.5 | 47.1 | 96.9 | mV |

The line through the two points is not the pump's small-signal output resistance. It is fitted to the range where the start-up spends its time, so the model's current is right within a few percent between 3 and 5 V. Below about 2.5 V at tt (3.3 V at ff_hot) the pump gives more current than the line, and the model starts a little slower there and catches up by about 2 us.

Records too long for a transistor run use the model. `make record` runs the blocks at tt and then the model for 1 ms from the passive rail, with each of the five outputs toggling at 10 kHz, output K first switching on at 20 + 20 K us. In the record made for the plots below (`make record`, into `build/plots/record`), the rail averaged 4.975 V after start-up and stayed between 4.803 and 5.016 V over 48 switch-on events of the five outputs. The deepest dip at a switch-on was 173 mV, and the rail was back within 3% of its prior mean 0.09 us after each one.

## Plots

`make plots` makes every plot below with `doc/plots.py`, from runs of `signoff sim` into `build/plots/` that it names in each title.

![Start-up at tt](plot_startup.png)

Start-up at tt from all nodes at zero, with the pump clock and `pgood` beneath (`signoff sim signoff/budboost.toml startup --corner tt`).

![Regulation at ff_hot](plot_ripple.png)

Regulation at ff_hot, the corner of the largest ripple, with the comparator output and the pump clock beneath (`signoff sim signoff/budboost.toml regulate --corner ff_hot`).

![Switch-on at tt](plot_switchon.png)

Switch-on at tt with the 3% band around the prior mean, and the load's rise (`signoff sim signoff/budboost.toml switchon --corner tt`).

![Five outputs at tt](plot_outputs.png)

The five outputs at tt: outputs 1 to 4 switch on, then output 0 alone, then all five switch off and on at once, with the 3% band around the prior mean of the last event, and the comparator and the pump clock beneath (`signoff sim signoff/budboost.toml outputs --corner tt`).

![Model record at 10 kHz](plot_record.png)

The model over 1 ms with the five outputs toggling at 10 kHz, parameters from block runs at tt (`make record`). The zoom shows output 0's switch-on nearest the middle of the record.

![Pump core layout](bb_pump_layout.png)

The drawn pump core, 253 by 297 um, from `layout/bb_pump.py` (`make doc/bb_pump_layout.png`).

## Open items

These stand in `signoff/pending`. None of them is a row of the specification, and every row of the project's own is met.

- bb_cmp, bb_div, bb_drv and bb_dis are not drawn. They are simulated from their schematics with estimated wire loads.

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
