# budboost

budboost is a regulated charge-pump gate-drive rail for a power-management chip in SKY130. A three-stage Dickson pump of diode-connected nfet_g5v0d10v5 devices, each in its own deep n-well, makes an untrimmed 5.0 V rail from a 3.0 to 3.6 V input. Its core (both phase paths, the transfer devices and the flying capacitors) is drawn by a klayout.db script and simulated from its extraction. A comparator watches a res_high_po divider of the rail against the 1.2 V reference, and a pulse-skipping controller in sky130_fd_sc_hd gates the pump clock from it. Five 5 V drivers, each with its own command, switch the rail onto the gates of five high-side load switches at up to 10 kHz. Two code inputs, `sel1` and `sel0`, set the rail to 5.0, 4.5, 4.0 or 3.5 V: nMOS switches short the lowest segments of the divider, and a resistor-limited sink pulls the rail down after a step to a lower level.

```
 VREF ──┬──────────────┬──────────────────────────────────────┐
        │              │                                      │
   ┌────┴────┐   clk ┌─┴─────────┐ pump_clk ┌────────┐ na,nb ┌─┴──────────────────────────┐
EN─┤ bb_osc  ├──────►│ bb_ctrl   ├─────────►│ bb_nol ├──────►│ bb_pump (drawn core)       │
   │ starved │       │ sample,   │          │ non-   │       │ bb_phase A ─► C1, C3       │
   │ ring    │ SEL0 ►│ clock gate├──► PGOOD │ overlap│       │ bb_phase B ─► C2           │
   └─────────┘ SEL1 ►│ level code│          └────────┘       │ D1..D4, VDDH ─► RAIL       │
                     └──▲──┬───┬─┘                           └─────────────┬──────────────┘
                   below│  │   │ discharge    ┌────────┐                   │ RAIL ── reservoir
                        │  │   └─────────────►│ bb_dis ├───────────────────┤
                        │  │ tap_sel          └────────┘                   │
                        │  └─────────────────┐                             │
                     ┌──┴────────┐   tap   ┌─▼──────┐                      │
                     │ bb_cmp    │◄────────┤ bb_div ├──────────────────────┤
                     └───────────┘         └────────┘                      │
                                                                           │
                                                       ┌───────────────────┴─────────────┐
                                           SW0..SW4 ──►│ 5 x bb_drv, one for each output ├──► LOAD0..LOAD4
                                                       └─────────────────────────────────┘
```

The level code sets the rail. Code 00 is the rail of the specification, and every locked bench runs at it.

| `sel1` | `sel0` | Rail level | Comparator trip by design (measured trips in the datasheet) |
|---|---|---|---|
| 0 | 0 | 5.0 V | 4.95 V |
| 0 | 1 | 4.5 V | 4.455 V |
| 1 | 0 | 4.0 V | 3.96 V |
| 1 | 1 | 3.5 V | 3.465 V |

## Results

The figures below come from the spec check of the run of `.ci/run` on a clean clone of commit ec996aa, which passed all 73 items of `signoff/budboost.toml` and every check of `signoff/bb_pump.toml`. In every whole-circuit run the drawn pump core is simulated from its extraction (capacitance only), the controller from the kit's cells extracted from their layout, and bb_osc, bb_nol, bb_div, bb_cmp, bb_dis and the five bb_drv from their schematics. Every whole-circuit bench runs at code 00 unless it names a code. The corners are tt (1.8 V, 3.3 V, 25 C), ss_cold (1.62 V, 3.0 V, -40 C, res and cap high) and ff_hot (1.98 V, 3.6 V, 105 C, res and cap low). The `startup` bench starts the whole circuit from zero with output 0 commanded on and loaded, runs 6.5 us into regulation, and compares the model with it from the same start.

| Parameter | Bench | Min | Typ (tt) | Max | Limit | Unit |
|---|---|---|---|---|---|---|
| Settled rail after start-up, 5 to 6.5 us | startup | 4.953 (ss_cold) | 4.978 | 4.997 (ff_hot) | 4.75 to 5.25 | V |
| Enable to rail above 4.75 V | startup | 1.52 (ff_hot) | 2.04 | 4.08 (ss_cold) | at most 6 | us |
| Mean rail over whole skip periods | regulate | 4.965 (ss_cold) | 4.975 | 4.991 (ff_hot) | 4.75 to 5.25 | V |
| Ripple, peak to peak | regulate | 55.7 (ss_cold) | 75.5 | 97.2 (ff_hot) | at most 250 | mV |
| Rail trip, one sigma of 30 mismatch samples | offset | 10.6 (ff_hot) | 11.0 | 11.5 (ss_cold) | at most 83.3 | mV |
| Recovery after switch-on, to 3% | switchon | 0 | 0 | 0 | at most 5 | us |
| Load rise, 10 to 90% | switchon | 66.9 (ss_cold) | 74.1 | 79.3 (ff_hot) | at most 200 | ns |
| Regulation power, output 0 on, pump settling included | regulate | | 0.408 | | at most 1.1 | mW |
| Largest gate-to-terminal voltage | startup, regulate, switchon | | | 5.11 (ff_hot, switchon) | at most 5.5 | V |
| Largest drain-to-source voltage | startup, regulate, switchon | | | 5.11 (ff_hot, switchon) | at most 10.5 | V |
| Model mean rail less the transistors' | startup | 18.6 (tt) | 18.6 | 29.5 (ss_cold) | at most 60 | mV |
| Logic bench failures, unknown outputs after reset | logic | | 0, 0 | | 0 | |
| Routing and antenna violations of the controller | flow | | 0 | | 0 | |
| Setup and hold slack, slow corner, 5% derate | flow | | 3.87, 0.67 | | at least 0 | ns |
| Setup and hold slack, fast corner, 5% derate | flow | | 5.24, 0.20 | | at least 0 | ns |
| Pump output with 25 uA of load, clocked without a break (drawn core, extracted) | pump | 7.85 (ss_cold) | 9.25 | 10.78 (ff_hot) | at least 5.25 | V |

The `switchon` bench's energy of one on-off cycle is not valid, because the regulation power that it subtracts includes the pump's settling after the start. One on-off cycle of all five outputs takes 6.1 nJ in the `outputs` bench.

These rows are the project's own, beyond the specification.

| Parameter | Bench | Min | Typ (tt) | Max | Limit | Unit |
|---|---|---|---|---|---|---|
| Enable to rail above 4.75 V, ff_hot with VDD 1.62 V | startup | | | 1.04 | at most 6 | us |
| Settled rail after start-up, ff_hot with VDD 1.62 V | startup | | | 4.993 | 4.75 to 5.25 | V |
| Model enable-to-4.75 V time less the transistors', in % of theirs | startup | 3.9 (tt) | 3.9 | 4.4 (ss_cold) | at most 10 | % |
| Model mean rail from a fixed rail of 4.5 V, output 0 on | model | 4.967 (ss_cold) | 4.977 | 4.994 (ff_hot) | 4.75 to 5.25 | V |
| Output 0 rise, 10 to 90%, outputs 1 to 4 on | outputs | 67.7 (ss_cold) | 73.9 | 81.5 (ff_hot) | at most 200 | ns |
| Recovery after output 0 switches on, outputs 1 to 4 on | outputs | 0 | 0.10 | 0.10 (tt) | at most 5 | us |
| Recovery after all five switch on at once | outputs | 0.59 (ff_hot) | 0.60 | 1.10 (ss_cold) | at most 5 | us |
| Slowest output from its command to 90% of the prior mean, all five at once | outputs | 307 (tt) | 307 | 430 (ss_cold) | at most 1000 | ns |
| Highest off output while others switch | outputs | | 0.004 | 0.023 (ss_cold) | at most 100 | mV |
| Outputs that differ from their command | outputs | 0 | 0 | 0 | 0 | |
| Power, five outputs on, plus five on-off cycles at 10 kHz | outputs | | 1.45 | | at most 2.0 | mW |
| Largest gate-to-terminal and drain-to-source voltage | outputs | | | 5.05, 5.06 (ff_hot) | at most 5.5, 10.5 | V |
| Outputs that differ from their command and `en`, staggered commands and `en` low for 0.5 us | enable | 0 | 0 | 0 | 0 | |
| Largest gate-to-terminal and drain-to-source voltage | enable | | | 5.03, 5.03 (ff_hot) | at most 5.5, 10.5 | V |
| Mean rail less the level, code 00 (5.0 V), five outputs on | modes | -1.12 (ss_cold) | -0.91 | -0.85 (ff_hot) | -5 to 5 | % |
| Mean rail less the level, code 01 (4.5 V), five outputs on | level | -0.61 (ss_cold) | -0.46 | -0.27 (ff_hot) | -5 to 5 | % |
| Mean rail less the level, code 10 (4.0 V), five outputs on | level | -0.21 (ss_cold) | -0.14 | -0.11 (ff_hot) | -5 to 5 | % |
| Mean rail less the level, code 11 (3.5 V), five outputs on | modes | 0.80 (ff_hot) | 0.99 | 1.58 (ss_cold) | -5 to 5 | % |
| Ripple at each code, five outputs on | modes, level | 41.4 (ss_cold, 00) | 61.8, 79.2, 102.0, 188.5 (00, 01, 10, 11) | 188.5 (tt, 11) | at most 250 | mV |
| Code step 00 to 11, code edge to within 5% of 3.5 V | modes | 1.67 (ff_hot) | 1.99 | 2.35 (ss_cold) | at most 5 | us |
| Code step 11 to 00, code edge to within 5% of 5.0 V | modes | 1.13 (ff_hot) | 1.26 | 2.40 (ss_cold) | at most 5 | us |
| Largest gate-to-terminal and drain-to-source voltage | modes, level | | | 5.01, 5.05 (tt, modes) | at most 5.5, 10.5 | V |
| Divider ratio less the one that trips at 99% of the level, every code | div | 0.002 (ss_cold, 11) | 0.003 to 0.016 | 0.021 (ff_hot, 00) | -0.5 to 0.5 | % |
| Tap's share of a rail step, 5 ns after it and lowest to 1.5 us, every code | div | 98.2 (ss_cold, 11) | 98.7 to 102.1 | 102.5 (ss_cold, 11) | 95 to 105 | % |
| Tap settled within 5% of a rail step, every code | div | 0.92 | 0.92 to 1.11 | 1.15 (ss_cold, 00) | at most 5 | ns |
| Sink current, rail 3.5 to 5.0 V | dis | 260.8 (ss_cold) | 287.9 to 411.2 | 458.0 (ff_hot) | 200 to 600 | uA |
| Sink current with `en` or `dis` low | dis | | 2.5e-5 | 0.0038 (ff_hot) | at most 0.1 | uA |
| Sink on and off time | dis | 0.84 (ff_hot, on) | 1.31, 2.48 | 3.18 (ss_cold, off) | at most 20 | ns |
| Largest excursion of an inner node of the oscillator past a rail, `en` edges at every phase of the ring | osc_kick | 119.7 (tt) | 119.7 | 127.2 (ss_cold) | at most 300 | mV |
| Load below vss and highest load before the pull-up conducts, rail ramped from 0 V with the command on | drv | | 13.7, -7.5 | 14.1, -6.4 (ff_hot) | at most 100, 100 | mV |
| Largest forward bias of a drain or source junction | every whole-circuit bench | 0.17 (ff_hot) | 0.20 | 0.20 (tt) | at most 0.3 | V |

The two rows with VDD at 1.62 V are a crossing where the ring runs fastest. The junction row leaves out the transfer devices, whose body is their own gate, and the controller's kit cells, whose worst is printed apart as `junction_forward_cells`. From the same run, the goals give a highest mean rail plus three sigma of 5.025 V and a lowest mean rail less three sigma of 4.931 V, and the regulation power at tt, pump settling included, is 0.408 mW against the limit of 1.1 mW. Every stretch row is met: ripple at most 97.2 mV against 100 mV, and the mean rail within 4.965 to 4.991 V against 5.0 V plus or minus 2.5%. The drawn core is 253 by 297 um (75,111 um2). Every whole-circuit run is void if any of the controller's 16 flops differs from a replay of `rtl/bb_ctrl.sv` from the run's own `en`, `below`, `sel0` and `sel1` at every clock edge (`tools/replay.py`). `doc/datasheet.md` gives each code's figures at each corner, the model's parameters and the plots.

The same run took 74.1 minutes and 361.8 core-minutes (user and system time of every process) on 8 cores, with at most 8 ngspice runs at once: the pump core's configuration on one core beside the whole circuit's on seven. Its spec check took 3225 s and its fault check 1196 s. The longest runs were `startup` at ss_cold (1384 s, with its block decks and the model), `modes` at ss_cold, tt and ff_hot (1305, 1242 and 1163 s), `startup` at tt (1145 s) and at the fast-ring crossing (992 s), and `outputs` at ss_cold (978 s). That is over the 30 minutes, 240 core-minutes and 12 minutes a run that the sign-off should take, and `signoff/pending` holds the row with these figures and what was tried (`doc/design_notes.rst`, sign-off time). The run of `.ci/run` on commit 44ec91c, before this work, took 69.3 minutes and 329.5 core-minutes with up to 17 runs on the 8 cores. No row, corner, sample or fault was cut.

## Status

| Block | Schematic | Block bench | Whole-circuit simulation | Layout | Extraction |
|---|---|---|---|---|---|
| bb_osc | done | `osc`, `osc_kick` | done, `enable` for `en` edges | not needed | not needed |
| bb_nol | done | `shifters` (outside CI) | done | not needed | not needed |
| bb_pump (bb_phase A and B, D1 to D4, C1 to C3) | done | `pump`, `phase_b`, `shifters` | done, extracted | drawn, DRC and LVS clean | capacitance, simulated in every bench |
| bb_div, switched ladder of four levels | done | `div` at every code, `offset` | done, `modes` and `level` for every code | planned | |
| bb_cmp | done | `cmp`, `offset` | done | planned | |
| bb_drv, five instances | done | `drv`, with a rail ramp from 0 V | done, `outputs` and `enable` for all five | planned | |
| bb_dis | done | `dis` | done, `modes` and `level` | planned | |
| bb_ctrl, with the level code and discharge | RTL, synthesised | `logic` (`dv/tb_logic.sv`, `dv/tb_ctrl_reset.sv`) | done, as kit cells | placed and routed by `flow` (not part of the analog top) | kit cells extracted |
| Model, five outputs | `model/bb_model.sv` around `rtl/bb_ctrl.sv` | `model` (from a fixed rail), `record` | compared in `startup` with a start-up from zero into regulation at every corner | | |

The drawn pump core is signed off on its own by `signoff run signoff/bb_pump.toml` (DRC in KLayout and Magic, LVS in Netgen, and the pump output with 25 uA of load on the extraction at every corner). The crossings of the supply, temperature and passives ranges that no corner covers are run outside CI, and `doc/crossings.rst` lists them with their commands and figures. The datasheet is `doc/datasheet.md`.

## Use

You need the `signoff` command on the PATH, since it is the project's sign-off, together with ngspice, Yosys, Icarus Verilog, KLayout with its Python module, Magic, Netgen, OpenROAD with its flow scripts under `$FLOW_HOME` and the sky130A kit under `$PDK_ROOT`. The Python packages that the scripts import (numpy, pytest, klayout and matplotlib) are installed by `make setup`, which `make tt`, `make test`, `make layout` and `make plots` call first, so on a fresh machine with the tools and the kit the two commands below need nothing else. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make tt` | Runs the whole circuit at tt from zero into regulation with output 0 on, and the model from the same start, and prints their figures |
| `make test` | Runs the tests of the measurement, replay and model scripts, the cell port mapper and the controller reset test |
| `make logic` | Runs the controller's logic bench around the model and its reset test in Icarus |
| `make flow` | Takes the controller through the stock OpenROAD flow into `build/flow` and prints its violations and slacks |
| `make layout` | Draws the pump core into `build/gds/bb_pump.gds` |
| `make record` | Runs the model for 1 ms with all five outputs toggling at 10 kHz and the level code stepping down and up, from block runs at tt |
| `make plots` | Makes the datasheet's plots in `doc/` from five whole-circuit runs and the model record |
| `make signoff` | Draws the core and runs every configuration in `signoff/` |

`.ci/run` does everything from a clean clone.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | One block a file, and the top `budboost.spice` |
| `layout/` | The pump core's drawing script and its picture script |
| `benches/` | ngspice decks of the blocks and the whole circuit, and the configuration of the crossings |
| `model/` | The real-number model, its testbench, its block decks and the script of the `startup`, `model` and `record` benches |
| `rtl/`, `dv/` | Controller RTL, its Yosys script, its logic bench and its reset test |
| `flow/` | The controller's OpenROAD configuration, constraints and script |
| `tools/` | Measurement, controller replay, run-time and build scripts |
| `tests/` | Tests, their `cases/` and the planted `faults/` |
| `signoff/` | Sign-off configurations, the locked limits and `pending` |
| `doc/` | Datasheet and its plots, design review, design notes, crossings and the plot script |
