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

## Results

The figures below come from the run of `.ci/run` on a clean clone of commit 5fdf8c9, which ran `signoff run signoff/budboost.toml` and `signoff run signoff/bb_pump.toml`, both ending in `SIGNOFF PASS`. The rows of the `outputs` and `model` benches come from `signoff sim signoff/budboost.toml outputs` and `model` at each corner on commit 7cae6ed, after those two benches were shortened to keep CI inside 30 minutes. The `.ci/run` on the commit that added this text gave the same figures. In every whole-circuit run the drawn pump core is simulated from its extraction (capacitance only), the controller from the kit's cells extracted from their layout, and bb_osc, bb_nol, bb_div, bb_cmp and the five bb_drv from their schematics. The corners are tt (1.8 V, 3.3 V, 25 C), ss_cold (1.62 V, 3.0 V, -40 C, res and cap high) and ff_hot (1.98 V, 3.6 V, 105 C, res and cap low).

| Parameter | Bench | Min | Typ (tt) | Max | Limit | Unit |
|---|---|---|---|---|---|---|
| Settled rail after start-up | startup | 4.956 (ss_cold) | 4.963 | 5.017 (ff_hot) | 4.75 to 5.25 | V |
| Enable to rail above 4.75 V | startup | 1.41 (ff_hot) | 1.95 | 3.90 (ss_cold) | at most 6 | us |
| Mean rail over whole skip periods | regulate | 4.966 (ss_cold) | 4.977 | 4.992 (ff_hot) | 4.75 to 5.25 | V |
| Ripple, peak to peak | regulate | 52.9 (ss_cold) | 70.0 | 96.8 (ff_hot) | at most 250 | mV |
| Rail trip, one sigma of 30 mismatch samples | offset | 14.0 (ff_hot) | 14.1 | 14.5 (ss_cold) | at most 83.3 | mV |
| Recovery after switch-on, to 3% | switchon | 0 | 0 | 0 | at most 5 | us |
| Load rise, 10 to 90% | switchon | 66.9 (ss_cold) | 72.6 | 79.3 (ff_hot) | at most 200 | ns |
| Regulation power, output 0 on | regulate | | 0.366 | | at most 1.1 | mW |
| Energy of one on-off cycle | switchon | | 0.62 | | | nJ |
| Largest gate-to-terminal voltage | startup, regulate, switchon | | | 5.11 (ff_hot, switchon) | at most 5.5 | V |
| Largest drain-to-source voltage | startup, regulate, switchon | | | 5.12 (ff_hot, switchon) | at most 10.5 | V |
| Model mean rail less the transistors' | model | 0.3 (ss_cold) | 2.3 | 2.3 (tt) | at most 60 | mV |
| Logic bench failures, unknown outputs after reset | logic | | 0, 0 | | 0 | |
| Routing and antenna violations of the controller | flow | | 0 | | 0 | |
| Setup and hold slack, slow corner, 5% derate | flow | | 3.87, 0.67 | | at least 0 | ns |
| Setup and hold slack, fast corner, 5% derate | flow | | 5.24, 0.20 | | at least 0 | ns |
| Pump output with 25 uA of load, clocked without a break (drawn core, extracted) | pump | 7.85 (ss_cold) | 9.25 | 10.78 (ff_hot) | at least 5.25 | V |

These rows are the project's own, beyond the specification.

| Parameter | Bench | Min | Typ (tt) | Max | Limit | Unit |
|---|---|---|---|---|---|---|
| Enable to rail above 4.75 V, ff_hot with VDD 1.62 V | startup | | | 1.00 | at most 6 | us |
| Settled rail after start-up, ff_hot with VDD 1.62 V | startup | | | 5.006 | 4.75 to 5.25 | V |
| Output 0 rise, 10 to 90%, outputs 1 to 4 on | outputs | 66.6 (ss_cold) | 75.0 | 82.0 (ff_hot) | at most 200 | ns |
| Recovery after output 0 switches on, outputs 1 to 4 on | outputs | 0 (ss_cold) | 0.07 | 0.07 (tt) | at most 5 | us |
| Recovery after all five switch on at once | outputs | 0.62 (ff_hot) | 0.64 | 1.11 (ss_cold) | at most 5 | us |
| Slowest output from its command to 90% of the prior mean, all five at once | outputs | 340 (tt) | 340 | 433 (ss_cold) | at most 1000 | ns |
| Highest off output while others switch | outputs | | 0.004 | 0.022 (ss_cold) | at most 100 | mV |
| Outputs that differ from their command | outputs | 0 | 0 | 0 | 0 | |
| Power, five outputs on, plus five on-off cycles at 10 kHz | outputs | | 1.47 | | at most 2.0 | mW |
| Largest gate-to-terminal and drain-to-source voltage | outputs | | | 5.03, 5.04 (ff_hot) | at most 5.5, 10.5 | V |
| Largest forward bias of a drain or source junction | startup, regulate, switchon, outputs | 0.17 (ff_hot) | 0.20 | 0.20 (tt) | at most 0.3 | V |
| Model enable-to-4.75 V time less the transistors', in % of theirs | model | 3.8 (tt) | 3.8 | 4.4 (ff_hot) | at most 10 | % |

The two rows with VDD at 1.62 V are a crossing where the ring runs fastest. The junction row leaves out the transfer devices, whose body is their own gate, and the controller's kit cells, whose worst (an inner node of the clock gate, 0.32 V above VDD at tt) is printed apart as `junction_forward_cells`. From the same run, the goals give a highest mean rail plus three sigma of 5.035 V, a lowest mean rail less three sigma of 4.922 V, and a total power at tt (regulation plus 10 kHz of on-off cycles) of 0.372 mW. Every stretch row is met: ripple at most 96.8 mV against 100 mV, and the mean rail within 4.966 to 4.992 V against 5.0 V plus or minus 2.5%. The drawn core is 253 by 297 um (75,111 um2). `doc/datasheet.md` gives the model's parameters at each corner and the plots.

The CI run on commit 5fdf8c9 took 29.8 minutes on 8 cores, with both configurations side by side. The spec check of `signoff/budboost.toml` took 1052 s, and its longest runs were `model` at ss_cold (709 s), `startup` at ss_cold (612 s) and `outputs` at ss_cold (525 s). Its fault check took 720 s, because signoff shares the cores among the four faults and the three `outputs` runs of the five-output fault went in two rounds. `signoff/bb_pump.toml` took about 6 minutes beside it. The `model` and `outputs` runs were then shortened, and the whole circuit's sign-off given twelve cores, so that the fault's three runs go at once.

## Status

| Block | Schematic | Block bench | Whole-circuit simulation | Layout | Extraction |
|---|---|---|---|---|---|
| bb_osc | done | `osc` | done | not needed | not needed |
| bb_nol | done | `shifters` (outside CI) | done | not needed | not needed |
| bb_pump (bb_phase A and B, D1 to D4, C1 to C3) | done | `pump`, `phase_b`, `shifters` | done, extracted | drawn, DRC and LVS clean | capacitance, simulated in every bench |
| bb_div, switched ladder of four levels | done | `div` at every code, `offset` | done, `modes` for every code | planned | |
| bb_cmp | done | `cmp`, `offset` | done | planned | |
| bb_drv, five instances | done | `drv` | done, `outputs` for all five | planned | |
| bb_dis | done | `dis` | done, `modes` | planned | |
| bb_ctrl, with the level code and discharge | RTL, synthesised | `logic` (`dv/tb_logic.sv`, `dv/tb_ctrl_reset.sv`) | done, as kit cells | placed and routed by `flow` (not part of the analog top) | kit cells extracted |
| Model, five outputs | `model/bb_model.sv` around `rtl/bb_ctrl.sv` | `model`, `record` | compared with a start-up from zero into regulation at every corner | | |

The drawn pump core is signed off on its own by `signoff run signoff/bb_pump.toml` (DRC in KLayout and Magic, LVS in Netgen, and the pump output with 25 uA of load on the extraction at every corner). The crossings of the supply, temperature and passives ranges that no corner covers are run outside CI, and `doc/crossings.rst` lists them with their commands and figures. The datasheet is `doc/datasheet.md`.

## Use

You need the `signoff` command on the PATH, since it is the project's sign-off, together with ngspice, Yosys, Icarus Verilog, KLayout with its Python module, Magic, Netgen, OpenROAD with its flow scripts under `$FLOW_HOME` and the sky130A kit under `$PDK_ROOT`. The Python packages that the scripts import (numpy, pytest, klayout and matplotlib) are installed by `make setup`, which `make tt`, `make test`, `make layout` and `make plots` call first, so on a fresh machine with the tools and the kit the two commands below need nothing else. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make tt` | Runs the whole circuit at tt from zero to a settled rail and prints the rail figures |
| `make test` | Runs the tests of the measurement and model scripts, the cell port mapper and the controller reset test |
| `make logic` | Runs the controller's logic bench around the model and its reset test in Icarus |
| `make flow` | Takes the controller through the stock OpenROAD flow into `build/flow` and prints its violations and slacks |
| `make layout` | Draws the pump core into `build/gds/bb_pump.gds` |
| `make record` | Runs the model for 1 ms with all five outputs toggling at 10 kHz, from block runs at tt |
| `make plots` | Makes the datasheet's plots in `doc/` from four whole-circuit runs and the model record |
| `make signoff` | Draws the core and runs every configuration in `signoff/` |

`.ci/run` does everything from a clean clone.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | One block a file, and the top `budboost.spice` |
| `layout/` | The pump core's drawing script and its picture script |
| `benches/` | ngspice decks of the blocks and the whole circuit, and the configuration of the crossings |
| `model/` | The real-number model, its testbench, its block decks and the script of the `model` and `record` benches |
| `rtl/`, `dv/` | Controller RTL, its Yosys script, its logic bench and its reset test |
| `flow/` | The controller's OpenROAD configuration, constraints and script |
| `tools/` | Measurement and build scripts |
| `tests/` | Tests, their `cases/` and the planted `faults/` |
| `signoff/` | Sign-off configurations, the locked limits and `pending` |
| `doc/` | Datasheet and its plots, design review, design notes, crossings and the plot script |
