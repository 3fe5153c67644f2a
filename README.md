# budboost

budboost is a regulated charge-pump gate-drive rail for a power-management chip in SKY130. A three-stage Dickson pump of diode-connected nfet_g5v0d10v5 devices, each in its own deep n-well, makes an untrimmed 5.0 V rail from a 3.0 to 3.6 V input. Its core (both phase paths, the transfer devices and the flying capacitors) is drawn by a klayout.db script and simulated from its extraction. A comparator watches a res_high_po divider of the rail against the 1.2 V reference, and a pulse-skipping controller in sky130_fd_sc_hd gates the pump clock from it. Five 5 V drivers, each with its own command, switch the rail onto the gates of five high-side load switches at up to 10 kHz.

```
 VREF ──┬──────────────┬──────────────────────────────────────┐
        │              │                                      │
   ┌────┴────┐   clk ┌─┴─────────┐ pump_clk ┌────────┐ na,nb ┌─┴──────────────────────────┐
EN─┤ bb_osc  ├──────►│ bb_ctrl   ├─────────►│ bb_nol ├──────►│ bb_pump (drawn core)       │
   │ starved │       │ sample,   │          │ non-   │       │ bb_phase A ─► C1, C3       │
   │ ring    │       │ clock gate├──► PGOOD │ overlap│       │ bb_phase B ─► C2           │
   └─────────┘       └─────▲─────┘          └────────┘       │ D1..D4, VDDH ─► RAIL       │
                      below│                                 └─────────────┬──────────────┘
                     ┌─────┴─────┐   tap   ┌────────┐                      │ RAIL ── reservoir
                     │ bb_cmp    │◄────────┤ bb_div ├──────────────────────┤
                     └───────────┘         └────────┘                      │
                                                                           │
                                                       ┌───────────────────┴─────────────┐
                                           SW0..SW4 ──►│ 5 x bb_drv, one for each output ├──► LOAD0..LOAD4
                                                       └─────────────────────────────────┘
```

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 9522015, which ran `signoff run signoff/budboost.toml` and `signoff run signoff/bb_pump.toml`. Both ended in `SIGNOFF PASS`. In every whole-circuit run the drawn pump core is simulated from its extraction (capacitance only), the controller from the kit's cells extracted from their layout, and bb_osc, bb_nol, bb_div, bb_cmp and bb_drv from their schematics. The rise time and the power are taken on these same netlists. The corners are tt (1.8 V, 3.3 V, 25 C), ss_cold (1.62 V, 3.0 V, -40 C, res and cap high) and ff_hot (1.98 V, 3.6 V, 105 C, res and cap low).

| Parameter | Bench | Min | Typ (tt) | Max | Limit | Unit |
|---|---|---|---|---|---|---|
| Settled rail after start-up | startup | 4.966 (ss_cold) | 4.976 | 4.979 (ff_hot) | 4.75 to 5.25 | V |
| Enable to rail above 4.75 V | startup | 1.46 (ff_hot) | 1.95 | 3.84 (ss_cold) | at most 6 | us |
| Mean rail over whole skip periods | regulate | 4.965 (ss_cold) | 4.977 | 4.993 (ff_hot) | 4.75 to 5.25 | V |
| Ripple, peak to peak | regulate | 53.2 (ss_cold) | 72.8 | 97.5 (ff_hot) | at most 250 | mV |
| Rail trip, one sigma of 30 mismatch samples | offset | 14.0 (ff_hot) | 14.1 | 14.5 (ss_cold) | at most 83.3 | mV |
| Recovery after switch-on, to 3% | switchon | 0 | 0 | 0 | at most 5 | us |
| Load rise, 10 to 90% | switchon | 66.9 (ss_cold) | 72.6 | 79.5 (ff_hot) | at most 200 | ns |
| Regulation power, switch on | regulate | | 0.360 | | at most 1.1 | mW |
| Energy of one on-off cycle | switchon | | 0.58 | | | nJ |
| Largest gate-to-terminal voltage | startup, regulate, switchon | | | 5.12 (ff_hot, switchon) | at most 5.5 | V |
| Largest drain-to-source voltage | startup, regulate, switchon | | | 5.12 (ff_hot, switchon) | at most 10.5 | V |
| Model mean rail less the transistors' | model | 0.2 (ss_cold) | 6.9 | 9.8 (ff_hot) | at most 60 | mV |
| Logic bench failures, unknown outputs after reset | logic | | 0, 0 | | 0 | |
| Routing and antenna violations of the controller | flow | | 0 | | 0 | |
| Setup and hold slack, slow corner, 5% derate | flow | | 3.90, 0.66 | | at least 0 | ns |
| Setup and hold slack, fast corner, 5% derate | flow | | 5.26, 0.20 | | at least 0 | ns |
| Enable to rail above 4.75 V, ff_hot with VDD 1.62 V | startup | | | 1.00 | at most 6 | us |
| Settled rail after start-up, ff_hot with VDD 1.62 V | startup | | | 5.018 | 4.75 to 5.25 | V |
| Pump output with 25 uA of load, clocked without a break (drawn core, extracted) | pump | 7.87 (ss_cold) | 9.28 | 10.82 (ff_hot) | at least 5.25 | V |

The two rows with VDD at 1.62 V are a crossing of the project's own, where the ring runs fastest. From the same run, the goals give a highest mean rail plus three sigma of 5.036 V, a lowest mean rail less three sigma of 4.921 V, and a total power at tt (regulation plus 10 kHz of on-off cycles) of 0.366 mW. Every stretch row is met: ripple at most 97.5 mV against 100 mV, and the mean rail within 4.965 to 4.993 V against 5.0 V plus or minus 2.5%. The drawn core is 253 by 297 um (75,111 um2). `doc/datasheet.md` gives the model's parameters at each corner and the plots.

The CI run took 16 minutes on 8 cores. Most of it went to `signoff run signoff/budboost.toml`: its spec check took 384 s, in which the longest runs were `startup` at ss_cold (about 280 s) and at tt (about 245 s), and its fault check took 260 s, mostly the two planted circuit faults, each a `startup` run at tt on a patched copy. The `model` bench took about 110 to 130 s at each corner, and `flow` about 85 s.

## Status

| Block | Schematic | Block bench | Whole-circuit simulation | Layout | Extraction |
|---|---|---|---|---|---|
| bb_osc | done | `osc` | done | not needed | not needed |
| bb_nol | done | `shifters` (outside CI) | done | not needed | not needed |
| bb_pump (bb_phase A and B, D1 to D4, C1 to C3) | done | `pump`, `phase_b`, `shifters` | done, extracted | drawn, DRC and LVS clean | capacitance, simulated in every bench |
| bb_div | done | `div`, `offset` | done | planned, after the programmable rail | |
| bb_cmp | done | `cmp`, `offset` | done | planned, after the programmable rail | |
| bb_drv, five instances | done | `drv` | done, `outputs` for all five | planned, after the programmable rail | |
| bb_ctrl | RTL, synthesised | `logic` (`dv/tb_logic.sv`, `dv/tb_ctrl_reset.sv`) | done, as kit cells | placed and routed by `flow` (not part of the analog top) | kit cells extracted |
| Model, five outputs | `model/bb_model.sv` around `rtl/bb_ctrl.sv` | `model`, `record` | compared with a start-up from zero into regulation at every corner | | |
| Programmable rail (bb_dis, switched bb_div, code logic) | not built | | | | |

The drawn pump core is signed off on its own by `signoff run signoff/bb_pump.toml` (DRC in KLayout and Magic, LVS in Netgen, and the pump output with 25 uA of load on the extraction at every corner). The crossings of the supply, temperature and passives ranges that no corner covers are run outside CI, and `doc/crossings.rst` lists them with their commands and figures. The datasheet is `doc/datasheet.md`.

## Use

You need the `signoff` command on the PATH, since it is the project's sign-off, together with ngspice, Yosys, Icarus Verilog, KLayout with its Python module, Magic, Netgen, OpenROAD with its flow scripts under `$FLOW_HOME` and the sky130A kit under `$PDK_ROOT`. `make plots` also needs matplotlib. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make tt` | Runs the whole circuit at tt from zero to a settled rail and prints the rail figures |
| `make test` | Runs the tests of the measurement and model scripts, the cell port mapper and the controller reset test |
| `make logic` | Runs the controller's logic bench around the model and its reset test in Icarus |
| `make flow` | Takes the controller through the stock OpenROAD flow into `build/flow` and prints its violations and slacks |
| `make layout` | Draws the pump core into `build/gds/bb_pump.gds` |
| `make record` | Runs the model for 1 ms with the switch toggling at 10 kHz, from block runs at tt |
| `make plots` | Makes the datasheet's plots in `doc/` from three whole-circuit runs and the model record |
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
