#!/usr/bin/env python3
"""budboost model against the transistors at one corner."""

import argparse
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import measure  # noqa: E402
import stress  # noqa: E402

KIT_VERILOG = os.path.join("sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
LOAD_CURRENT = 20e-6

# Regulate conditions of benches/regulate.sp and benches/threshold.sp
REGULATE = {"RAIL_START": 4.95, "LOAD_START": 4.95, "EN_NS": 50.1, "SW_NS": 0.0, "STOP_NS": 6000.0}

# Record of 1 ms from a cold start, the switch toggling at 10 kHz from 20 us
RECORD = {"RAIL_START": 0.0, "LOAD_START": 0.0, "EN_NS": 50.1, "SW_NS": 20e3, "SW_HALF_NS": 50e3,
          "STOP_NS": 1e6, "DUMP_NS": 20.0}
RECORD_SETTLE = 10e-6


class RunError(Exception):
    pass


def block_file(path):
    """True for a block's own schematic, which comes from the sign-off netlist instead."""
    name = os.path.basename(path)
    return name.startswith("bb_") and name.endswith(".spice")


def make_deck(bench, header, netlist, params=None):
    """A bench deck with the corner's header and cells, its includes made absolute and params replaced."""
    params = params or {}
    lines = open(bench).read().splitlines()
    deck = [lines[0], f".include {header}"]
    if netlist:
        deck.append(f".include {netlist}")
    folder = os.path.dirname(os.path.abspath(bench))
    replaced = set()
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            if block_file(words[1]):
                continue
            line = f".include {os.path.normpath(os.path.join(folder, words[1]))}"
        elif words and words[0].lower() == ".param" and "=" in line:
            name = line.split(None, 1)[1].split("=", 1)[0].strip()
            if name in params:
                line = f".param {name}={params[name]:.6g}"
                replaced.add(name)
        deck.append(line)

    # Fail on a parameter that the bench does not define, which would otherwise keep its own value
    missing = sorted(set(params) - replaced)
    if missing:
        raise RunError(f"{bench} has no .param {', '.join(missing)}")
    return "\n".join(deck) + "\n"


def start_spice(name, deck, folder):
    """Start ngspice on a deck in a folder of its own."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    log = open(os.path.join(folder, "run.log"), "w")
    print(f"model: running {name}", flush=True)
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish_spice(name, process, folder, needed):
    """Wait for ngspice and read the figures that the deck printed."""
    code = process.wait()
    text = open(os.path.join(folder, "run.log")).read()
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if code != 0 or re.search(r"^\s*error", text, re.MULTILINE | re.IGNORECASE):
        tail = "\n".join(text.splitlines()[-5:])
        raise RunError(f"{name} failed (exit {code}) in {folder}:\n{tail}")
    missing = [key for key in needed if key not in figures]
    if missing:
        raise RunError(f"{name} printed no {', '.join(missing)}")
    return figures


def run_spice(name, deck, folder, needed):
    return finish_spice(name, start_spice(name, deck, folder), folder, needed)


def block_parameters(work, header, netlist):
    """Model parameters from the block benches at this corner."""
    osc = run_spice("oscillator", make_deck(os.path.join(ROOT, "benches", "osc.sp"), header, netlist),
                    os.path.join(work, "osc"), ["period_ns", "i_vref_ua"])
    period = osc["period_ns"] * 1e-9

    # Pump clocked at the ring's frequency
    pump = run_spice("pump", make_deck(os.path.join(ROOT, "benches", "pump.sp"), header, netlist,
                                       {"fclk": 1 / period}),
                     os.path.join(work, "pump"), ["pump_voc", "pump_rout_kohm"])

    trip = run_spice("comparator", make_deck(os.path.join(ROOT, "model", "trip.sp"), header, netlist,
                                             {"i_osc": osc["i_vref_ua"] * 1e-6}),
                     os.path.join(work, "trip"), ["trip", "delay_fall_ns", "delay_rise_ns"])
    driver = run_spice("driver", make_deck(os.path.join(ROOT, "benches", "drv.sp"), header, netlist),
                       os.path.join(work, "drv"), ["t_rise_ns", "t_fall_ns", "i_rail_static_on_ua"])
    rail = run_spice("rail", make_deck(os.path.join(ROOT, "model", "rail.sp"), header, netlist),
                     os.path.join(work, "rail"), ["c_rail_pf", "r_rail_mohm"])
    return {
        "PERIOD_NS": osc["period_ns"],
        "PUMP_VOC": pump["pump_voc"],
        "PUMP_ROUT": pump["pump_rout_kohm"] * 1e3,
        "TRIP": trip["trip"],
        "DELAY_FALL_NS": trip["delay_fall_ns"],
        "DELAY_RISE_NS": trip["delay_rise_ns"],
        "C_RAIL": rail["c_rail_pf"] * 1e-12,
        "R_RAIL": rail["r_rail_mohm"] * 1e6,
        "I_LOAD": LOAD_CURRENT + driver["i_rail_static_on_ua"] * 1e-6,
        "RISE_NS": driver["t_rise_ns"],
        "FALL_NS": driver["t_fall_ns"],
    }


def run_model(work, parameters, conditions, dump):
    """Compile and run the model testbench, and return its record."""
    os.makedirs(work, exist_ok=True)
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_VERILOG)
    settings = []
    for name, value in {**parameters, **conditions}.items():
        settings.append(f"-Ptb_model.{name}={value:.9g}")
    program = os.path.join(work, "tb_model.vvp")
    compile_line = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", *settings, "-o", program,
                    os.path.join(ROOT, "model", "tb_model.sv"), os.path.join(ROOT, "model", "bb_model.sv"),
                    os.path.join(ROOT, "rtl", "bb_ctrl.sv"), os.path.join(kit, "primitives.v"),
                    os.path.join(kit, "sky130_fd_sc_hd.v")]
    for line in (compile_line, ["vvp", "-n", program, f"+dump={dump}"]):
        result = subprocess.run(line, cwd=work, capture_output=True, text=True)
        if result.returncode != 0:
            raise RunError(f"{line[0]} failed:\n{result.stdout}{result.stderr}")
    return read_record(dump)


def read_record(path):
    """Columns of a model record; X or Z in a logic column after the first nanosecond fails."""
    with open(path) as handle:
        names = handle.readline().split()
        rows = [line.split() for line in handle]
    if len(rows) < 3 or any(len(row) != len(names) for row in rows):
        raise RunError(f"{path}: short or garbled record")
    table = np.array([[float(word) if word not in ("x", "z") else np.nan for word in row] for row in rows])
    record = {name: table[:, index] for index, name in enumerate(names)}
    late = record["time"] > 1e-9
    for name in names:
        if np.any(np.isnan(record[name][late])):
            raise RunError(f"{path}: {name} is unknown after the first nanosecond")
    return record


def model_regulation(record):
    """Mean rail and ripple over whole skip periods after the release, as the regulate bench takes them."""
    time = record["time"]
    released = time[np.argmax(record["release_sync"] > 0.5)]
    if record["release_sync"][-1] < 0.5:
        raise RunError("model: release_sync never rises")
    falls = measure.trips(time, record["below"], record["clk"], 0.5)
    falls = falls[falls > released]
    start, stop, periods = measure.skip_window(falls, time[0], time[-1], "model regulate")
    grid = (time >= start) & (time <= stop)
    return {
        "rail_mean": measure.average(time, record["rail"], start, stop),
        "ripple_pp": float(np.ptp(record["rail"][grid])),
        "skip_periods": periods,
    }


def record_figures(record):
    """Rail range after start-up, and the worst dip and recovery over every switch-on of the record."""
    time, rail, sw = record["time"], record["rail"], record["sw"]
    settled = time >= RECORD_SETTLE
    if not np.any(settled):
        raise RunError("record: shorter than its start-up")
    ons = measure.crossings(time, sw, 0.5, rising=True)
    if ons.size == 0:
        raise RunError("record: the switch never turns on")
    dips, recoveries = [], []
    for on in ons:
        before = (time >= on - 2e-6) & (time < on)
        after = (time >= on) & (time < on + 20e-6)
        if not np.any(before) or not np.any(after):
            continue
        prior = float(np.mean(rail[before]))
        dips.append(prior - float(np.min(rail[after])))
        outside = np.nonzero(np.abs(rail[after] - prior) > measure.RECOVER_BAND * prior)[0]
        recoveries.append(float(time[after][outside[-1]] - on) if outside.size else 0.0)
    if not dips:
        raise RunError("record: no whole switch-on inside the record")
    return {
        "record_rail_mean": measure.average(time, rail, RECORD_SETTLE, float(time[-1])),
        "record_rail_min": float(np.min(rail[settled])),
        "record_rail_max": float(np.max(rail[settled])),
        "record_switch_ons": len(dips),
        "record_dip_max": max(dips),
        "record_recover_us": max(recoveries) * 1e6,
    }


def print_parameters(parameters):
    print(f"period_ns = {parameters['PERIOD_NS']:.6g}")
    print(f"pump_voc = {parameters['PUMP_VOC']:.6g}")
    print(f"pump_rout_kohm = {parameters['PUMP_ROUT'] / 1e3:.6g}")
    print(f"trip = {parameters['TRIP']:.6g}")
    print(f"delay_fall_ns = {parameters['DELAY_FALL_NS']:.6g}")
    print(f"delay_rise_ns = {parameters['DELAY_RISE_NS']:.6g}")
    print(f"c_rail_pf = {parameters['C_RAIL'] / 1e-12:.6g}")
    print(f"r_rail_mohm = {parameters['R_RAIL'] / 1e6:.6g}")
    print(f"i_load_ua = {parameters['I_LOAD'] / 1e-6:.6g}")
    print(f"t_rise_ns = {parameters['RISE_NS']:.6g}")
    print(f"t_fall_ns = {parameters['FALL_NS']:.6g}")


def main_record(work, header, netlist):
    try:
        parameters = block_parameters(work, header, netlist)
        dump = os.path.join(work, "model", "record.txt")
        figures = record_figures(run_model(os.path.join(work, "model"), parameters, RECORD, dump))
    except (RunError, measure.MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print_parameters(parameters)
    print(f"model: record in {dump}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="model mean rail against the transistors' at one corner")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    parser.add_argument("--record", action="store_true", help="run the 1 ms record at 10 kHz instead")
    args = parser.parse_args(argv)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (args.dir and header and netlist):
        print("model: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    work = os.path.abspath(args.dir)
    if args.record:
        return main_record(work, header, netlist)

    try:
        # Start the transistor run, which takes longest
        regulate_folder = os.path.join(work, "regulate")
        regulate = start_spice("regulate", make_deck(os.path.join(ROOT, "benches", "regulate.sp"), header, netlist),
                               regulate_folder)

        # Model parameters and the model's run
        parameters = block_parameters(work, header, netlist)
        record = run_model(os.path.join(work, "model"), parameters, REGULATE,
                           os.path.join(work, "model", "regulate.txt"))
        model = model_regulation(record)

        # Transistors, pump extracted
        finish_spice("regulate", regulate, regulate_folder, [])
        transistors = measure.measure("regulate", stress.read_raw(os.path.join(regulate_folder, "run.raw")))
    except (RunError, measure.MeasureError, stress.StressError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # Report
    print_parameters(parameters)
    print(f"model_rail_mean = {model['rail_mean']:.6g}")
    print(f"model_ripple_pp = {model['ripple_pp']:.6g}")
    print(f"model_skip_periods = {model['skip_periods']}")
    print(f"rail_mean = {transistors['rail_mean']:.6g}")
    print(f"ripple_pp = {transistors['ripple_pp']:.6g}")
    print(f"skip_periods = {transistors['skip_periods']}")
    print(f"rail_error = {abs(model['rail_mean'] - transistors['rail_mean']):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
