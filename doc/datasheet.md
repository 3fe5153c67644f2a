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

When a switch command rises, its driver charges the 20 pF gate from the rail in about 75 ns. The pull-down lets go of the gate only once the driver's level shifter has turned the pull-up on, so a command that is high while the rail starts from 0 V leaves the gate at vss until the rail reaches about 1.0 to 1.3 V and then lets it follow the rail. The reservoir supplies that charge at once, the comparator trips while the gate is still rising, and the pump runs until the rail is back above the trip. The five outputs share the rail and nothing else, so each follows its own command whatever the others do. One output switching on while the other four are on takes 100 pC from about 630 pF of rail capacitance, and the rail falls by 155 to 209 mV from its highest point in the 0.3 us before the command to its lowest in the 0.3 us after. All five switching on at once take about 500 pC, and the rail falls by 0.67 to 0.74 V before the pump, running without a break, brings it back within 3% of its prior mean in 0.59 to 1.10 us. These dips were read from the `outputs` runs at the three corners of the CI run named under Results. Each gate then follows the rail, so it reaches 90% of the rail's prior mean once the rail does. When `en` falls, the clock stops low, every controller flop clears, the pump stops and every load is pulled low. `en` may fall at any phase of the ring: the enable gate of the oscillator keeps its inner nodes within 0.13 V of the rails, so no junction there is forward-biased.

## Results

The figures below come from the spec check of the run of `.ci/run` on a clean clone of commit ec996aa, which passed all 73 items of `signoff run signoff/budboost.toml` and every check of `signoff run signoff/bb_pump.toml`. The netlist column says what was simulated. "Extracted" means that the drawn pump core was simulated from its extraction with capacitance, the controller from the kit's cells extracted from their layout, and bb_osc, bb_nol, bb_div, bb_cmp, bb_dis and the five bb_drv from their schematics with estimated wire loads. "Model" means `model/bb_model.sv` in Icarus. Every whole-circuit bench runs at code 00 unless it names a code, and every bench that starts at the comparator's threshold holds `en` low until 10 ns after the supplies are up. The `startup` bench starts from all nodes at zero with output 0 commanded on and loaded, `en` rising at 200 ns, and runs 6.5 us into regulation. Every whole-circuit run is void if any of the controller's 16 flops differs from a replay of the RTL from the run's own `en`, `below`, `sel0` and `sel1` at every clock edge.

| Parameter | Bench | Netlist | Min | Typ (tt) | Max | Limit | Unit |
|---|---|---|---|---|---|---|---|
| Settled rail after start-up, average over 5 to 6.5 us | startup | extracted | 4.953 (ss_cold) | 4.978 | 4.997 (ff_hot) | 4.75 to 5.25 | V |
| Enable to rail above 4.75 V | startup | extracted | 1.52 (ff_hot) | 2.04 | 4.08 (ss_cold) | at most 6 | us |
| Mean rail over whole skip periods | regulate | extracted | 4.965 (ss_cold) | 4.975 | 4.991 (ff_hot) | 4.75 to 5.25 | V |
| Ripple, peak to peak | regulate | extracted | 55.7 (ss_cold) | 75.5 | 97.2 (ff_hot) | at most 250, stretch 100 | mV |
| Rail trip, one sigma of 30 mismatch samples | offset | schematic | 10.6 (ff_hot) | 11.0 | 11.5 (ss_cold) | at most 83.3 | mV |
| Recovery after switch-on, to 3% | switchon | extracted | 0 | 0 | 0 | at most 5 | us |
| Load rise, 10 to 90% | switchon | extracted | 66.9 (ss_cold) | 74.1 | 79.3 (ff_hot) | at most 200 | ns |
| Regulation power, output 0 on, pump settling included | regulate | extracted | | 0.408 | | at most 1.1 | mW |
| Largest gate-to-terminal voltage | startup, regulate, switchon | extracted | | | 5.11 (ff_hot, switchon) | at most 5.5 | V |
| Largest drain-to-source voltage | startup, regulate, switchon | extracted | | | 5.11 (ff_hot, switchon) | at most 10.5 | V |
| Model mean rail less the transistors' | startup | model and extracted | 18.6 (tt) | 18.6 | 29.5 (ss_cold) | at most 60 | mV |
| Model enable-to-4.75 V time less the transistors', in % of theirs | startup | model and extracted | 3.9 (tt) | 3.9 | 4.4 (ss_cold) | at most 10 | % |
| Model mean rail from a fixed rail of 4.5 V, output 0 on | model | model | 4.967 (ss_cold) | 4.977 | 4.994 (ff_hot) | 4.75 to 5.25 | V |
| Enable to rail above 4.75 V, ff_hot with VDD 1.62 V | startup | extracted | | | 1.04 | at most 6 | us |
| Settled rail, ff_hot with VDD 1.62 V | startup | extracted | | | 4.993 | 4.75 to 5.25 | V |
| Largest forward bias of a drain or source junction | every whole-circuit bench | extracted | 0.17 (ff_hot) | 0.20 | 0.20 (tt) | at most 0.3 | V |
| Largest excursion of an oscillator node past a rail, `en` edges at every phase | osc_kick | schematic | 119.7 (tt) | 119.7 | 127.2 (ss_cold) | at most 300 | mV |
| Load below vss while the rail ramps from 0 V with the command on | drv | schematic | 12.6 (ss_cold) | 13.7 | 14.1 (ff_hot) | at most 100 | mV |
| Pump output with 25 uA of load, clocked without a break | pump | extracted | 7.85 (ss_cold) | 9.25 | 10.78 (ff_hot) | at least 5.25 | V |

The `switchon` bench's energy of one on-off cycle is not valid, because the regulation power that it subtracts includes the pump's settling after the start. One on-off cycle of all five outputs takes 6.1 nJ in the `outputs` bench.

A recovery of 0 us means that the rail never left the 3% band around its prior mean. The same run gives a highest mean rail plus three sigma of 5.025 V and a lowest mean rail less three sigma of 4.931 V, and the regulation power at tt, pump settling included, is 0.408 mW against the limit of 1.1 mW. The mismatch figures come from the divider and comparator alone on their schematics. The pump output row is the drawn core's own sign-off in `signoff/bb_pump.toml`. The junction row covers every MOS whose body is vss, vdd, vddh or the rail, judged once both supplies are within 5% of their final values, except the transfer devices, whose body is their own gate, and the controller's kit cells. The model's mean rail is 19 to 30 mV over the transistors' because the transistors' first trips after start-up come early (see the model below).

### Five outputs

The `outputs` bench starts at the comparator's threshold with outputs 1 to 4 commanded on and their loads at the rail, output 0 off, and `en` rising 10 ns after the supplies. Output 0 switches on alone at 1.3 us, all five switch off at 2.5 us and on again at once at 3.0 us, and the run ends at 5.8 us. Every load carries 20 pF, and 20 uA while its command is high. The prior mean of an event is the midpoint of the rail at the start of the last regulation burst before it and the rail's peak from there to the event. An output is wrong when it is below 90% of the rail while commanded on, or above 10% of VDD while commanded off, at 20 ns before each event or at the end of the run, once VDD is up.

| Parameter | Netlist | Min | Typ (tt) | Max | Limit | Unit |
|---|---|---|---|---|---|---|
| Output 0 rise, 10 to 90%, outputs 1 to 4 on | extracted | 67.7 (ss_cold) | 73.9 | 81.5 (ff_hot) | at most 200 | ns |
| Recovery after output 0 switches on, to 3% | extracted | 0 | 0.10 | 0.10 (tt) | at most 5 | us |
| Recovery after all five switch on at once, to 3% | extracted | 0.59 (ff_hot) | 0.60 | 1.10 (ss_cold) | at most 5 | us |
| Slowest output, command to 90% of the prior mean, all five at once | extracted | 307 (tt) | 307 | 430 (ss_cold) | at most 1000 | ns |
| Highest voltage of an off output while others switch | extracted | | 0.004 | 0.023 (ss_cold) | at most 100 | mV |
| Outputs whose state differs from their command | extracted | 0 | 0 | 0 | 0 | |
| Regulation power with five on, plus five on-off cycles at 10 kHz | extracted | | 1.45 | | at most 2.0 | mW |
| Largest gate-to-terminal voltage | extracted | | | 5.05 (ff_hot) | at most 5.5 | V |
| Largest drain-to-source voltage | extracted | | | 5.06 (ff_hot) | at most 10.5 | V |

At tt the five outputs take 1.39 mW in regulation and 6.1 nJ for one on-off cycle of all five.

The `enable` bench starts at the threshold with every output off, switches the five commands on 150 ns apart from 0.2 us, switches output 1 off again at 0.95 us, and holds `en` low from 1.1 to 1.6 us with four outputs commanded on; the run ends at 2.15 us. An output is wrong when it disagrees with its command while `en` is high, or is above 10% of VDD while `en` is low, at 20 ns before each command or `en` edge or at the end of the run. No output was wrong at any corner, the largest gate-to-terminal and drain-to-source voltages were 5.03 V (ff_hot), and the largest junction forward bias 0.20 V (tt), with the enable gate's inner nodes well inside it.

### Programmable rail

The `div` bench steps the rail from 96.5% to 98.5% of each level, under the trip, with the divider's tap switches set for the code and the comparator's input as the tap's load, and the `dis` bench sweeps the rail from 3.5 to 5.0 V under the sink with `en` and `dis` high, with each low, and switches `dis` on a 5.0 V rail. The figures below come from the same run of `.ci/run` on commit ec996aa, on schematics.

| Parameter | Code | tt | ss_cold | ff_hot | Limit | Unit |
|---|---|---|---|---|---|---|
| Divider ratio less the one that trips at 99% of the level | 00 | 0.016 | 0.014 | 0.021 | -0.5 to 0.5 | % |
| | 01 | 0.013 | 0.012 | 0.017 | | |
| | 10 | 0.013 | 0.012 | 0.017 | | |
| | 11 | 0.003 | 0.002 | 0.003 | | |
| Tap's share of a rail step 5 ns after it | 00 | 102.0 | 102.2 | 102.0 | 95 to 105 | % |
| | 01 | 101.3 | 101.6 | 101.2 | | |
| | 10 | 101.4 | 101.7 | 101.2 | | |
| | 11 | 102.1 | 102.5 | 101.9 | | |
| Tap's lowest share of the step, 5 ns to 1.5 us after it | 00 | 101.1 | 101.4 | 100.8 | 95 to 105 | % |
| | 01 | 100.6 | 100.7 | 100.5 | | |
| | 10 | 100.1 | 100.0 | 100.3 | | |
| | 11 | 98.7 | 98.2 | 99.7 | | |
| Tap settled within 5% of the step | 00 | 1.11 | 1.16 | 1.11 | at most 5 | ns |
| | 01 | 1.08 | 1.12 | 1.07 | | |
| | 10 | 1.08 | 1.14 | 1.06 | | |
| | 11 | 0.92 | 0.92 | 0.92 | | |
| Lowest sink current, rail 3.5 to 5.0 V | | 287.9 | 260.8 | 320.8 | at least 200 | uA |
| Highest sink current, rail 3.5 to 5.0 V | | 411.2 | 372.4 | 458.0 | at most 600 | uA |
| Sink current with `en` or `dis` low, rail at 5.0 V | | 2.5e-5 | 5.6e-6 | 0.0038 | at most 0.1 | uA |
| `dis` rise to 90% of the sink current | | 1.31 | 2.41 | 0.84 | at most 20 | ns |
| `dis` fall to 10% of the sink current | | 2.48 | 3.18 | 1.90 | at most 20 | ns |

The `modes` bench starts at the comparator's threshold with all five outputs commanded on and their loads at the rail, and `en` rising 10 ns after the supplies. It holds code 00 to 1.5 us, 11 to 6.2 us and 00 again to the end at 8.8 us. The `level` bench holds code 01 or 10 from the start of the run, from the threshold of that code with all five outputs on, for 4 us. Each level is judged over at least two whole skip periods between comparator trips, from the later of the rail coming within 5% of the level and staying there and the rail sink's last pulse. In the `level` bench the release reads as a code change from the code 00 that `en` low leaves, so the sink runs on the samples above the trip for the 32 samples after it. The step times run from the code edge until the rail is within 5% of the new level and stays there. The figures below come from the same run of `.ci/run` on commit ec996aa, on the extracted netlist.

| Parameter | tt | ss_cold | ff_hot | Limit | Unit |
|---|---|---|---|---|---|
| Mean rail less the level, code 00 (5.0 V), `modes` | -0.91 | -1.12 | -0.85 | -5 to 5 | % |
| Mean rail less the level, code 01 (4.5 V), `level` | -0.46 | -0.61 | -0.27 | -5 to 5 | % |
| Mean rail less the level, code 10 (4.0 V), `level` | -0.14 | -0.21 | -0.11 | -5 to 5 | % |
| Mean rail less the level, code 11 (3.5 V), `modes` | 0.99 | 1.58 | 0.80 | -5 to 5 | % |
| Ripple, code 00 | 61.8 | 41.4 | 87.3 | at most 250 | mV |
| Ripple, code 01 | 79.2 | 60.0 | 98.6 | at most 250 | mV |
| Ripple, code 10 | 102.0 | 75.7 | 109.9 | at most 250 | mV |
| Ripple, code 11 | 188.5 | 182.4 | 173.1 | at most 250 | mV |
| Step 00 to 11, code edge to within 5% of 3.5 V | 1.99 | 2.35 | 1.67 | at most 5 | us |
| Step 11 to 00, code edge to within 5% of 5.0 V | 1.26 | 2.40 | 1.13 | at most 5 | us |
| Largest gate-to-terminal voltage, `modes` | 5.01 | 5.00 | 5.01 | at most 5.5 | V |
| Largest drain-to-source voltage, `modes` | 5.05 | 5.01 | 5.02 | at most 10.5 | V |
| Largest forward bias of a drain or source junction, `modes` and `level` | 0.20 | 0.20 | 0.17 | at most 0.3 | V |

The means at 4.5 and 4.0 V now sit under their levels, because they are taken in steady regulation after the sink's last pulse, where the rail's peaks come one pump cycle over a trip at 99% of the level. The 3.5 V window holds the largest ripple, because one pump cycle lifts the rail by about 0.15 to 0.19 V there. Every level window holds two to five whole skip periods. In each run `discharge` stays low at code 00 until the first code change, every flop follows the replay, and `tap_sel` follows the synchronised code with one switch on at a time.

## Model

`model/bb_model.sv` is a real-number model of the whole circuit around the controller RTL, on a fixed 0.2 ns step. The oscillator is a clock of the measured period T. On each gated rising edge the pump moves (Voc - Vrail) T / Rout of charge into the rail capacitance, where Voc and Rout are the line through the pump's measured current at two rail levels, 3.0 V and 5.0 V. Between edges the rail falls by Vrail / Rrail, by Vrail / Rsink while `discharge` and `en` are high, and by the current that the drivers pass to their loads. `below` follows the rail one measured delay after it crosses the trip of the code that `tap_sel` selects, and each code has its own measured trip and rail resistance, because only the divider changes with the code. Rsink is fitted through the sink's current at seven rail levels from 3.5 to 5.0 V. Each of the five drivers charges its 20 pF load as a first-order edge with the measured 10 to 90% rise.

The model is compared with the transistors in the `startup` bench. It first runs the whole circuit from zero with output 0 commanded on, the start-up of the Results table, and then, one ngspice run at a time, takes every parameter from block runs at the corner (the `osc` and `drv` benches, `model/pump_fit.sp`, `model/trip.sp` at every code, `model/rail.sp` and `model/sink.sp`). The model starts from the transistors' own rail at their first pump edge after `en`, runs through the same conditions, and the bench compares the two enable-to-4.75 V times and the two mean rails over whole skip periods after start-up. The short `model` bench takes the same parameters and runs the model alone from a fixed rail of 4.5 V with output 0 on, and judges its mean rail, with no whole-circuit run. The parameters in the run of `.ci/run` on a clean clone of commit ec996aa were:

| Parameter | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| Ring period T | 50.0 | 68.1 | 59.3 | ns |
| Pump current with the rail held at 3.0 V | 1147 | 697 | 1343 | uA |
| Pump current with the rail held at 5.0 V | 727 | 408 | 769 | uA |
| Pump line, open-circuit rail Voc | 8.46 | 7.83 | 7.68 | V |
| Pump line, output resistance Rout | 4.76 | 6.94 | 3.48 | kohm |
| Transistors' rail at their first pump edge, the model's start | 0.73 | 0.21 | 1.52 | V |
| Rail trip, code 00 | 4.949 | 4.949 | 4.951 | V |
| Rail trip, code 01 | 4.455 | 4.454 | 4.456 | V |
| Rail trip, code 10 | 3.960 | 3.959 | 3.961 | V |
| Rail trip, code 11 | 3.465 | 3.465 | 3.466 | V |
| Comparator delay, rail rising, 20 mV over, code 00 | 10.8 | 8.3 | 11.3 | ns |
| Comparator delay, rail falling, 20 mV under, code 00 | 9.9 | 11.1 | 8.0 | ns |
| Rail capacitance | 552 | 617 | 491 | pF |
| Rail resistance to ground at rest, code 00 | 1.49 | 1.64 | 1.33 | Mohm |
| Sink resistance Rsink | 12.16 | 13.42 | 10.91 | kohm |
| Load current while on | 20.07 | 20.14 | 20.04 | uA |
| Driver rise into 20 pF | 72.9 | 65.7 | 80.9 | ns |
| Model enable to 4.75 V | 2.12 | 4.26 | 1.45 | us |
| Transistor enable to 4.75 V | 2.04 | 4.08 | 1.52 | us |
| Model mean rail | 4.975 | 4.964 | 4.990 | V |
| Transistor mean rail | 4.956 | 4.935 | 4.965 | V |
| Model ripple | 67.9 | 46.0 | 94.8 | mV |
| Transistor ripple | 125.3 | 56.9 | 139.2 | mV |
| Model mean rail from 4.5 V, `model` bench | 4.977 | 4.967 | 4.994 | V |

The line through the two points is not the pump's small-signal output resistance. It is fitted to the range where the start-up spends its time, so the model's current is right within a few percent between 3 and 5 V. Below about 2.5 V at tt (3.3 V at ff_hot) the pump gives more current than the line, and the model starts a little slower there and catches up by about 2 us.

On transistors the rail's low points after start-up climb from about 4.88 V at the first trip to 4.945 V over three to four skip periods at tt, while the model holds its trip from the first period. The divider's tap takes 101 to 102% of a fast rail step at code 00 (the `div` bench), and after the rail's rise of about 4 V during start-up the tap reads the rail high: in the `startup` run at tt of the CI run of commit a13a80b, the tap is 1.7% over its resting share of the rail at 2.2 us, 1.3% at 2.5 us, 0.4% at 3.5 us and under 0.1% from 5 us, a decay with a time constant of about 0.9 us, so the first trips come early. The transistors' mean rail over the bench's window, two to four skip periods from the first trip to 6.5 us, is therefore 19 to 30 mV under the model's, and their ripple over the same window holds the climb; in steady regulation (`regulate`, which starts with the ladder at its resting shares) the ripple is 56 to 97 mV. Before the start-up ran 8 us, its longer window gave 12 to 14 mV.

Records too long for a transistor run use the model. `make record` runs the blocks at tt and then the model for 1 ms from an empty rail, with each of the five outputs toggling at 10 kHz, output K first switching on at 20 + 20 K us, and the level code stepping from 00 to 11 at 305 us, back to 00 at 505 us, to 01 at 655 us and to 10 at 805 us. In the record made for the plots below (`make record` on commit 7c6e555, into `build/plots/record`), the mean rail over each code's windows, from 10 us after its step, was 4.974 V at code 00, 4.484 V at 01, 3.994 V at 10 and 3.503 V at 11. The step from 00 to 11 came within 5% of 3.5 V in 2.04 us and the step back in 1.04 us. Over the 43 switch-on events of the five outputs that met no code step, the deepest dip was 160 mV, and the rail was back within 3% of its prior mean 0.09 us after each one.

## Plots

`make plots` makes every plot below with `doc/plots.py`, from runs of `signoff sim` into `build/plots/` that it names in each title. The plots below were made on commit 7c6e555.

![Start-up at tt](plot_startup.png)

Start-up at tt from all nodes at zero with output 0 commanded on, its load and the model's rail from the same start, with the pump clock and `pgood` beneath (`signoff sim signoff/budboost.toml startup --corner tt`).

![Regulation at ff_hot](plot_ripple.png)

Regulation at ff_hot, the corner of the largest ripple, with the comparator output and the pump clock beneath (`signoff sim signoff/budboost.toml regulate --corner ff_hot`).

![Switch-on at tt](plot_switchon.png)

Switch-on at tt with the 3% band around the prior mean, and the load's rise (`signoff sim signoff/budboost.toml switchon --corner tt`).

![Five outputs at tt](plot_outputs.png)

The five outputs at tt: outputs 1 to 4 on from the start, then output 0 alone, then all five switch off and on at once, with the 3% band around the prior mean of the last event, and the comparator and the pump clock beneath (`signoff sim signoff/budboost.toml outputs --corner tt`).

![Code steps at tt](plot_modes.png)

The rail with all five outputs on at code 00, a step down to 11 and back up to 00, each level with its 5% band, with the code, the sink's `discharge`, the comparator and the pump clock beneath (`signoff sim signoff/budboost.toml modes --corner tt`).

![Model record at 10 kHz](plot_record.png)

The model over 1 ms with the five outputs toggling at 10 kHz and the level code stepping from 00 to 11, back to 00, then to 01 and 10, parameters from block runs at tt (`make record`). The zoom shows output 0's switch-on nearest the middle of the record.

![Pump core layout](bb_pump_layout.png)

The drawn pump core, 253 by 297 um, from `layout/bb_pump.py` (`make doc/bb_pump_layout.png`).

## Open items

These stand in `signoff/pending`. None of them is a row of the specification or of `signoff/budboost.toml`.

- bb_cmp, bb_div, bb_drv and bb_dis are not drawn. They are simulated from their schematics with estimated wire loads.
- The sign-off takes 74 minutes and 362 core-minutes on 8 cores (the run of `.ci/run` on commit ec996aa), against the 30 minutes and 240 core-minutes that it should take, and its `startup`, `modes` and `outputs` runs take 14 to 23 minutes each against 12. A looser simulator tolerance flipped controller flops and read the junction peaks low (`doc/design_notes.rst`).

## Using budboost

Instantiate the `budboost` subcircuit from `spice/budboost.spice`, with the leaf blocks of `spice/` and the controller netlist that `make ctrl` writes into `build/`. Drive `vref` from a source that holds 1.2 V while it supplies up to 7.6 uA, and give `en` and every switch command full 1.8 V logic levels. An output that you do not use must have its command tied low. Keep `en` low until both supplies are up, because the controller's flops power up in no known state: with `en` rising with the supplies, a controller that powered up with a wrong applied code reads a code change at once and runs the rail sink for up to 32 clock periods. Give `sel0` and `sel1` full 1.8 V logic levels too; they may change at any time while `en` is high.

| Command | What it does |
|---|---|
| `make tt` | Runs the whole circuit at tt from zero into regulation with output 0 on, and the model from the same start |
| `make test` | Runs the tests of the measurement and model scripts and the controller's reset test |
| `make logic` | Runs the logic bench around the model, and the reset test |
| `make flow` | Takes the controller through the stock OpenROAD flow and prints its violations and slacks |
| `make record` | Runs the model for 1 ms at 10 kHz from block runs at tt |
| `make plots` | Makes the plots of this datasheet |
| `make signoff` | Runs every sign-off configuration |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. To run one bench at one corner while you work, use `signoff sim signoff/budboost.toml BENCH --corner tt`.
