# budboost

budboost is a regulated charge-pump gate-drive rail for a power-management chip in SKY130. A three-stage Dickson pump of diode-connected nfet_g5v0d10v5 devices, each in its own deep n-well, makes an untrimmed 5.0 V rail from a 3.0 to 3.6 V input. Its core (both phase paths, the transfer devices and the flying capacitors) is drawn by a klayout.db script and simulated from its extraction. A comparator watches a res_high_po divider of the rail against the 1.2 V reference, and a pulse-skipping controller in sky130_fd_sc_hd gates the pump clock from it. A 5 V driver switches the rail onto the gate of a high-side load switch at up to 10 kHz.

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
                                                                     ┌─────┴────┐
                                                               SW ──►│ bb_drv   ├──► LOAD
                                                                     └──────────┘
```

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of this tree (commit 84a4fde), which ran `signoff run signoff/budboost.toml` and `signoff run signoff/bb_pump.toml`. In every whole-circuit run the drawn pump core is simulated from its extraction (capacitance only), the controller from the kit's cells extracted from their layout, and bb_osc, bb_nol, bb_div, bb_cmp and bb_drv from their schematics. The rise time and the power are taken on these same netlists. The corners are tt (1.8 V, 3.3 V, 25 C), ss_cold (1.62 V, 3.0 V, -40 C, res and cap high) and ff_hot (1.98 V, 3.6 V, 105 C, res and cap low).

| Parameter | Bench | Min | Typ (tt) | Max | Limit | Unit |
|---|---|---|---|---|---|---|
| Settled rail after start-up | startup | 4.975 (ss_cold) | 5.013 | 5.017 (ff_hot) | 4.75 to 5.25 | V |
| Enable to rail above 4.75 V | startup | 1.22 (ff_hot) | 1.64 | 3.22 (ss_cold) | at most 6 | us |
| Mean rail over whole skip periods | regulate | 4.969 (ss_cold) | 4.984 | 5.002 (ff_hot) | 4.75 to 5.25 | V |
| Ripple, peak to peak | regulate | 0.061 (ss_cold) | 0.085 | 0.118 (ff_hot) | at most 0.25 | V |
| Rail trip, one sigma of 30 mismatch samples | offset | 14.0 (ff_hot) | 14.1 | 14.5 (ss_cold) | at most 83.3 | mV |
| Recovery after switch-on, to 3% | switchon | 0 (tt) | 0 | 0.10 (ff_hot) | at most 5 | us |
| Load rise, 10 to 90% | switchon | 68.4 (ss_cold) | 73.7 | 81.1 (ff_hot) | at most 200 | ns |
| Regulation power, switch on | regulate | | 0.360 | | at most 1.1 | mW |
| Energy of one on-off cycle | switchon | | 0.58 | | | nJ |
| Largest gate-to-terminal voltage | startup, regulate, switchon | | | 5.14 (ff_hot, switchon) | at most 5.5 | V |
| Largest drain-to-source voltage | startup, regulate, switchon | | | 5.14 (ff_hot, switchon) | at most 10.5 | V |
| Enable to rail above 4.75 V, ff_hot with VDD 1.62 V | startup | | | 0.82 | at most 6 | us |
| Settled rail after start-up, ff_hot with VDD 1.62 V | startup | | | 4.995 | 4.75 to 5.25 | V |
| Pump output with 25 uA of load, clocked without a break (drawn core, extracted) | pump | 7.87 (ss_cold) | 9.28 | 10.82 (ff_hot) | at least 5.25 | V |

The last two rows of the whole circuit are a crossing of the project's own, where the ring runs fastest. From the same run, the goals give a highest mean rail plus three sigma of 5.045 V, a lowest mean rail less three sigma of 4.925 V, and a total power at tt (regulation plus 10 kHz of on-off cycles) of 0.365 mW. The drawn core is 253 by 297 um (75,111 um2). The stretch ripple of 100 mV is missed at ff_hot (117.5 mV). The model, the logic bench and the controller's flow are not built yet, and their rows stand in `signoff/pending`.

## Status

| Block | Schematic | Block bench | Whole-circuit simulation | Layout | Extraction |
|---|---|---|---|---|---|
| bb_osc | done | `osc` | done | not needed | not needed |
| bb_nol | done | `shifters` (outside CI) | done | not needed | not needed |
| bb_pump (bb_phase A and B, D1 to D4, C1 to C3) | done | `pump`, `phase_b`, `shifters` | done, extracted | drawn, DRC and LVS clean | capacitance, simulated in every bench |
| bb_div | done | `div`, `offset` | done | not needed | not needed |
| bb_cmp | done | `cmp`, `offset` | done | not needed | not needed |
| bb_drv | done | `drv` | done | not needed | not needed |
| bb_ctrl | RTL, synthesised | `dv/tb_ctrl_reset.sv` | done, as kit cells | flow not built | kit cells extracted |

The drawn pump core is signed off on its own by `signoff run signoff/bb_pump.toml` (DRC in KLayout and Magic, LVS in Netgen, and the pump output with 25 uA of load on the extraction at every corner). The crossings of the supply, temperature and passives ranges that no corner covers are run outside CI, and `doc/crossings.rst` lists them with their commands and figures. The pump core's layout is shown in `doc/bb_pump_layout.png`.

## Use

You need the `signoff` command on the PATH, since it is the project's sign-off, together with ngspice, Yosys, Icarus Verilog, KLayout with its Python module, Magic, Netgen and the sky130A kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

Run the whole circuit at tt, from zero to a settled rail, and print the rail figures:

```
make tt
```

Run the tests (measurement scripts, the cell port mapper and the controller reset test in Icarus):

```
make test
```

Draw the pump core into `build/gds/bb_pump.gds`, and its picture into `doc/bb_pump_layout.png`:

```
make layout
make doc/bb_pump_layout.png
```

`make signoff` draws the core and runs every configuration in `signoff/`, and `.ci/run` does everything from a clean clone.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | One block a file, and the top `budboost.spice` |
| `layout/` | The pump core's drawing script and its picture script |
| `benches/` | ngspice decks of the blocks and the whole circuit, and the configuration of the crossings |
| `rtl/`, `dv/` | Controller RTL, its Yosys script and its reset test |
| `tools/` | Measurement and build scripts |
| `tests/` | Tests, their `cases/` and the planted `faults/` |
| `signoff/` | Sign-off configurations, the locked limits and `pending` |
| `doc/` | Design review, design notes, crossings and the layout picture |
