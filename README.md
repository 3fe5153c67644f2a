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

The figures below come from the run of `.ci/run` on a clean clone of commit a13a80b, which ran `signoff run signoff/budboost.toml` and `signoff run signoff/bb_pump.toml`, both ending in `SIGNOFF PASS`. In every whole-circuit run the drawn pump core is simulated from its extraction (capacitance only), the controller from the kit's cells extracted from their layout, and bb_osc, bb_nol, bb_div, bb_cmp, bb_dis and the five bb_drv from their schematics. Every whole-circuit bench runs at code 00 unless it names a code. The corners are tt (1.8 V, 3.3 V, 25 C), ss_cold (1.62 V, 3.0 V, -40 C, res and cap high) and ff_hot (1.98 V, 3.6 V, 105 C, res and cap low).

| Parameter | Bench | Min | Typ (tt) | Max | Limit | Unit |
|---|---|---|---|---|---|---|
| Settled rail after start-up | startup | 4.956 (tt) | 4.956 | 5.016 (ff_hot) | 4.75 to 5.25 | V |
| Enable to rail above 4.75 V | startup | 1.41 (ff_hot) | 1.95 | 3.90 (ss_cold) | at most 6 | us |
| Mean rail over whole skip periods | regulate | 4.965 (ss_cold) | 4.975 | 4.990 (ff_hot) | 4.75 to 5.25 | V |
| Ripple, peak to peak | regulate | 57.0 (ss_cold) | 77.1 | 97.0 (ff_hot) | at most 250 | mV |
| Rail trip, one sigma of 30 mismatch samples | offset | 10.6 (ff_hot) | 11.0 | 11.5 (ss_cold) | at most 83.3 | mV |
| Recovery after switch-on, to 3% | switchon | 0 | 0 | 0 | at most 5 | us |
| Load rise, 10 to 90% | switchon | 66.9 (ss_cold) | 74.1 | 79.3 (ff_hot) | at most 200 | ns |
| Regulation power, output 0 on | regulate | | 0.407 | | at most 1.1 | mW |
| Energy of one on-off cycle | switchon | | 0.60 | | | nJ |
| Largest gate-to-terminal voltage | startup, regulate, switchon | | | 5.11 (ff_hot, switchon) | at most 5.5 | V |
| Largest drain-to-source voltage | startup, regulate, switchon | | | 5.12 (ff_hot, switchon) | at most 10.5 | V |
| Model mean rail less the transistors' | model | 12.4 (tt) | 12.4 | 14.1 (ff_hot) | at most 60 | mV |
| Logic bench failures, unknown outputs after reset | logic | | 0, 0 | | 0 | |
| Routing and antenna violations of the controller | flow | | 0 | | 0 | |
| Setup and hold slack, slow corner, 5% derate | flow | | 3.87, 0.67 | | at least 0 | ns |
| Setup and hold slack, fast corner, 5% derate | flow | | 5.24, 0.20 | | at least 0 | ns |
| Pump output with 25 uA of load, clocked without a break (drawn core, extracted) | pump | 7.85 (ss_cold) | 9.25 | 10.78 (ff_hot) | at least 5.25 | V |

These rows are the project's own, beyond the specification.

| Parameter | Bench | Min | Typ (tt) | Max | Limit | Unit |
|---|---|---|---|---|---|---|
| Enable to rail above 4.75 V, ff_hot with VDD 1.62 V | startup | | | 1.00 | at most 6 | us |
| Settled rail after start-up, ff_hot with VDD 1.62 V | startup | | | 5.009 | 4.75 to 5.25 | V |
| Output 0 rise, 10 to 90%, outputs 1 to 4 on | outputs | 67.7 (ss_cold) | 71.5 | 81.6 (ff_hot) | at most 200 | ns |
| Recovery after output 0 switches on, outputs 1 to 4 on | outputs | 0 | 0 | 0 | at most 5 | us |
| Recovery after all five switch on at once | outputs | 0.61 (ff_hot) | 0.62 | 1.13 (ss_cold) | at most 5 | us |
| Slowest output from its command to 90% of the prior mean, all five at once | outputs | 320 (tt) | 320 | 448 (ss_cold) | at most 1000 | ns |
| Highest off output while others switch | outputs | | 0.004 | 0.022 (ss_cold) | at most 100 | mV |
| Outputs that differ from their command | outputs | 0 | 0 | 0 | 0 | |
| Power, five outputs on, plus five on-off cycles at 10 kHz | outputs | | 1.45 | | at most 2.0 | mW |
| Largest gate-to-terminal and drain-to-source voltage | outputs | | | 5.03, 5.04 (ff_hot) | at most 5.5, 10.5 | V |
| Mean rail less the level, code 00 (5.0 V), five outputs on | modes | -1.19 (ss_cold) | -0.99 | -0.75 (ff_hot) | -5 to 5 | % |
| Mean rail less the level, code 01 (4.5 V), five outputs on | modes | 1.80 (ff_hot) | 2.10 | 2.76 (ss_cold) | -5 to 5 | % |
| Mean rail less the level, code 10 (4.0 V), five outputs on | modes | 1.88 (ff_hot) | 2.72 | 3.10 (ss_cold) | -5 to 5 | % |
| Mean rail less the level, code 11 (3.5 V), five outputs on | modes | 0.95 (ff_hot) | 1.72 | 2.20 (ss_cold) | -5 to 5 | % |
| Ripple at each code, five outputs on | modes | 39.1 (ss_cold, 00) | 64.8, 175.9, 113.2, 164.3 (00, 01, 10, 11) | 232.2 (ff_hot, 01) | at most 250 | mV |
| Code step 00 to 11, code edge to within 5% of 3.5 V | modes | 1.67 (ff_hot) | 2.00 | 2.25 (ss_cold) | at most 5 | us |
| Code step 11 to 00, code edge to within 5% of 5.0 V | modes | 1.03 (ff_hot) | 1.23 | 2.37 (ss_cold) | at most 5 | us |
| Largest gate-to-terminal and drain-to-source voltage | modes | | | 5.02, 5.05 (ff_hot) | at most 5.5, 10.5 | V |
| Divider ratio less the one that trips at 99% of the level, every code | div | 0.002 (ss_cold, 11) | 0.003 to 0.016 | 0.021 (ff_hot, 00) | -0.5 to 0.5 | % |
| Tap's share of a rail step, 5 ns after it and lowest to 1.5 us, every code | div | 98.2 (ss_cold, 11) | 98.7 to 102.1 | 102.5 (ss_cold, 11) | 95 to 105 | % |
| Tap settled within 5% of a rail step, every code | div | 0.92 | 0.92 to 1.11 | 1.15 (ss_cold, 00) | at most 5 | ns |
| Sink current, rail 3.5 to 5.0 V | dis | 260.8 (ss_cold) | 287.9 to 411.2 | 458.0 (ff_hot) | 200 to 600 | uA |
| Sink current with `en` or `dis` low | dis | | 2.5e-5 | 0.0038 (ff_hot) | at most 0.1 | uA |
| Sink on and off time | dis | 0.84 (ff_hot, on) | 1.31, 2.48 | 3.18 (ss_cold, off) | at most 20 | ns |
| Largest forward bias of a drain or source junction | startup, regulate, switchon, outputs, modes | 0.17 (ff_hot) | 0.20 | 0.20 (tt) | at most 0.3 | V |
| Model enable-to-4.75 V time less the transistors', in % of theirs | model | 3.8 (tt) | 3.8 | 4.4 (ff_hot) | at most 10 | % |

The two rows with VDD at 1.62 V are a crossing where the ring runs fastest. The junction row leaves out the transfer devices, whose body is their own gate, and the controller's kit cells, whose worst is printed apart as `junction_forward_cells`. From the same run, the goals give a highest mean rail plus three sigma of 5.025 V, a lowest mean rail less three sigma of 4.931 V, and a total power at tt (regulation plus 10 kHz of on-off cycles) of 0.413 mW. Every stretch row is met: ripple at most 97.0 mV against 100 mV, and the mean rail within 4.965 to 4.990 V against 5.0 V plus or minus 2.5%. The drawn core is 253 by 297 um (75,111 um2). `doc/datasheet.md` gives each code's figures at each corner, the model's parameters and the plots.

The CI run on commit a13a80b took 83.4 minutes (5004 s) on 8 cores, on a machine that lost no time to other guests, with both configurations side by side, against the 30 minutes that CI should take. The spec check of `signoff/budboost.toml` took 3405 s and its fault check 1573 s, and `signoff/bb_pump.toml` took about 10 minutes beside them. Twelve runs shared the eight cores, and the longest were `startup` at ss_cold (2169 s), `model` at ss_cold (2165 s), `modes` at ss_cold and tt (1998 s and 1979 s), `model` at tt (1907 s) and `startup` at tt (1862 s). The three `modes` runs started last and set the end of the spec check. The fault check ran the model bench at tt for the comparator slip and `outputs` at every corner for the five-output slip, with at most three runs at once. No row or corner was cut. The controller with the level code holds about half of the transistors of a whole-circuit run and made a 0.6 us start of `startup` at tt take 220 s against 89 s, and the run times of one `modes` and one `outputs` deck stand in `signoff/pending` against the 10 minutes that the review of the plan for the modes asks for.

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
| `model/` | The real-number model, its testbench, its block decks and the script of the `model` and `record` benches |
| `rtl/`, `dv/` | Controller RTL, its Yosys script, its logic bench and its reset test |
| `flow/` | The controller's OpenROAD configuration, constraints and script |
| `tools/` | Measurement and build scripts |
| `tests/` | Tests, their `cases/` and the planted `faults/` |
| `signoff/` | Sign-off configurations, the locked limits and `pending` |
| `doc/` | Datasheet and its plots, design review, design notes, crossings and the plot script |
