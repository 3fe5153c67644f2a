#!/usr/bin/env python3
"""budboost model against the transistors at one corner."""

import argparse
import os
import re
import subprocess
import sys
import types

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import measure  # noqa: E402
import stress  # noqa: E402

KIT_VERILOG = os.path.join("sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
LOAD_CURRENT = 20e-6
SINK_KNEE = 0.05
OUTPUTS = 5

# Transistor start-up into regulation, benches/startup.sp, and the model from the same start
MODEL_EN_NS = 50.1
COMPARE_STEP = 0.5e-6

# Model alone from a fixed rail, output 0 on, for its mean rail over whole skip periods
FIXED_START = 4.5
FIXED = {"RAIL_START": FIXED_START, "LOAD_START": FIXED_START, "EN_NS": MODEL_EN_NS, "SW_NS": 0.0, "SW_OUTPUTS": 1,
         "STOP_NS": 12e3}

# Record of 1 ms from an empty rail, every output toggling at 10 kHz from 20 us, each 20 us after the one before
RECORD = {"RAIL_START": 0.0, "LOAD_START": 0.0, "EN_NS": MODEL_EN_NS, "SW_NS": 20e3, "SW_HALF_NS": 50e3,
          "SW_STAGGER_NS": 20e3, "SW_OUTPUTS": OUTPUTS, "STOP_NS": 1e6, "DUMP_NS": 20.0}
RECORD_SETTLE = 10e-6
RECORD_AFTER = 20e-6

# Level code steps of the record, as (time, code), each 5 us clear of the switch edges on the 10 us grid
RECORD_LEVELS = ((0.0, 0b00), (305e-6, 0b11), (505e-6, 0b00), (655e-6, 0b01), (805e-6, 0b10))

# Divider levels, code 00 first, and the rail points of model/sink.sp in mV
CODES = (0b00, 0b01, 0b10, 0b11)
SINK_MILLIVOLTS = (3500, 3750, 4000, 4250, 4500, 4750, 5000)
SINK_FIT_LIMIT_PCT = 5.0
LEAK_TOLERANCE = 0.02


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


def read_figures(text):
    """Every "name = number" line of a log; a name printed again keeps its last value."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def finish_spice(name, process, folder, needed):
    """Wait for ngspice and read the figures that the deck printed."""
    code = process.wait()
    text = open(os.path.join(folder, "run.log")).read()
    figures = read_figures(text)
    if code != 0 or re.search(r"^\s*error", text, re.MULTILINE | re.IGNORECASE):
        tail = "\n".join(text.splitlines()[-5:])
        raise RunError(f"{name} failed (exit {code}) in {folder}:\n{tail}")
    missing = [key for key in needed if key not in figures]
    if missing:
        raise RunError(f"{name} printed no {', '.join(missing)}")
    return figures


def run_spice(name, deck, folder, needed):
    return finish_spice(name, start_spice(name, deck, folder), folder, needed)


def pump_line(v_light, i_light, v_heavy, i_heavy):
    """Open-circuit rail and output resistance of the line through the pump's two points."""
    values = (v_light, i_light, v_heavy, i_heavy)
    if not all(np.isfinite(values)):
        raise RunError("pump fit: a point is not a number")
    if v_light <= v_heavy or i_heavy <= i_light or i_light <= 0:
        raise RunError(f"pump fit: {i_light * 1e6:.4g} uA at {v_light:.4g} V and {i_heavy * 1e6:.4g} uA at "
                       f"{v_heavy:.4g} V do not make a falling line")
    resistance = (v_light - v_heavy) / (i_heavy - i_light)
    return v_light + i_light * resistance, resistance


def level_parameters(trips, r_rail):
    """Trip and rail resistance of every code.

    Only the divider changes with the code, so each code keeps the rest of the rail's conductance at rest and swaps
    code 00's divider for its own. Code 00 keeps the rail's measured resistance as it is.
    """
    missing = [f"{code:02b}" for code in CODES if code not in trips]
    if missing:
        raise RunError(f"no trip run for code {', '.join(missing)}")
    for code in CODES:
        for name in ("trip", "r_div_mohm"):
            if not (np.isfinite(trips[code].get(name, np.nan)) and trips[code][name] > 0):
                raise RunError(f"code {code:02b}: {name} is missing or not positive")
    # Take a rest of the rail that comes out under zero by up to LEAK_TOLERANCE of the whole as none, because
    # the divider is nearly all of the rail's load and the two runs hold the rail at 4.95 and 5.0 V.
    leak = 1 / r_rail - 1 / (trips[0b00]["r_div_mohm"] * 1e6)
    if leak < -LEAK_TOLERANCE / r_rail:
        raise RunError(f"code 00 divider of {trips[0b00]['r_div_mohm']:.4g} Mohm draws more than the whole rail "
                       f"at rest, {r_rail / 1e6:.4g} Mohm")
    leak = max(leak, 0.0)
    parameters = {}
    for code in CODES:
        suffix = str(code) if code else ""
        parameters[f"TRIP{suffix}"] = trips[code]["trip"]
        divider = trips[code]["r_div_mohm"] * 1e6
        parameters[f"R_RAIL{suffix}"] = r_rail if code == 0b00 else 1 / (leak + 1 / divider)
    return parameters


def sink_points(figures):
    """Rail and sink current of every point that model/sink.sp printed."""
    return {millivolts / 1e3: figures[f"sink_ua_{millivolts}"] * 1e-6 for millivolts in SINK_MILLIVOLTS}


def sink_fit(points):
    """Resistance of the least-squares line through the origin, and its worst point's error in percent."""
    volts = np.array(sorted(points), dtype=float)
    amps = np.array([points[volt] for volt in sorted(points)], dtype=float)
    if volts.size < 2 or not (np.all(np.isfinite(volts)) and np.all(np.isfinite(amps))):
        raise RunError("sink fit: fewer than two points, or a point that is not a number")
    if np.any(volts <= 0) or np.any(amps <= 0):
        raise RunError("sink fit: the sink does not draw current from the rail at every point")
    conductance = float(np.sum(volts * amps) / np.sum(volts * volts))
    error = float(np.max(np.abs(amps / (volts * conductance) - 1))) * 100
    if error > SINK_FIT_LIMIT_PCT:
        raise RunError(f"sink fit: a point lies {error:.3g}% off rail / {1 / conductance / 1e3:.4g} kohm, "
                       f"so the sink is not a resistor")
    return 1 / conductance, error


def first_pump_rail(run):
    """Rail of the transistors at the first pump edge after en, which the model takes as its start."""
    t_en = measure.first_crossing(run.time, run.en, run.logic, True, what="en")
    edge = measure.first_crossing(run.time, run.pump_clk, run.logic, True, after=t_en, what="pump clock")
    return measure.value_at(run.time, run.rail, edge)


def block_parameters(work, header, netlist):
    """Model parameters from block runs at this corner, one ngspice run at a time, and the pump's two points."""
    osc = run_spice("oscillator", make_deck(os.path.join(ROOT, "benches", "osc.sp"), header, netlist),
                    os.path.join(work, "osc"), ["period_ns", "duty_pct", "t_first_ns", "i_vref_ua"])
    period = osc["period_ns"] * 1e-9

    # Pump clocked at the ring's frequency and duty, rail held at two levels
    pump = run_spice("pump", make_deck(os.path.join(ROOT, "model", "pump_fit.sp"), header, netlist,
                                       {"fclk": 1 / period, "duty": osc["duty_pct"] / 100}),
                     os.path.join(work, "pump"), ["pump_v_light", "pump_i_light_ua", "pump_v_heavy", "pump_i_heavy_ua"])
    voc, rout = pump_line(pump["pump_v_light"], pump["pump_i_light_ua"] * 1e-6,
                          pump["pump_v_heavy"], pump["pump_i_heavy_ua"] * 1e-6)

    # Comparator at every divider level
    trips = {}
    for code in CODES:
        trips[code] = run_spice(f"comparator at code {code:02b}",
                                make_deck(os.path.join(ROOT, "model", "trip.sp"), header, netlist,
                                          {"i_osc": osc["i_vref_ua"] * 1e-6, "code": code}),
                                os.path.join(work, f"trip_{code:02b}"),
                                ["trip", "delay_fall_ns", "delay_rise_ns", "r_div_mohm"])
    trip = trips[0b00]

    # Rail sink held on over the levels
    sink = run_spice("sink", make_deck(os.path.join(ROOT, "model", "sink.sp"), header, netlist),
                     os.path.join(work, "sink"), [f"sink_ua_{millivolts}" for millivolts in SINK_MILLIVOLTS])
    r_sink, sink_error = sink_fit(sink_points(sink))

    driver = run_spice("driver", make_deck(os.path.join(ROOT, "benches", "drv.sp"), header, netlist),
                       os.path.join(work, "drv"), ["t_rise_ns", "t_fall_ns", "i_rail_static_on_ua"])
    rail = run_spice("rail", make_deck(os.path.join(ROOT, "model", "rail.sp"), header, netlist),
                     os.path.join(work, "rail"), ["c_rail_pf", "r_rail_mohm"])

    parameters = {
        "PERIOD_NS": osc["period_ns"],
        "PUMP_VOC": voc,
        "PUMP_ROUT": rout,
        **level_parameters(trips, rail["r_rail_mohm"] * 1e6),
        "DELAY_FALL_NS": trip["delay_fall_ns"],
        "DELAY_RISE_NS": trip["delay_rise_ns"],
        "C_RAIL": rail["c_rail_pf"] * 1e-12,
        "R_SINK": r_sink,
        "I_LOAD": LOAD_CURRENT + driver["i_rail_static_on_ua"] * 1e-6,
        "SINK_KNEE": SINK_KNEE,
        "RISE_NS": driver["t_rise_ns"],
        "FALL_NS": driver["t_fall_ns"],
    }
    points = {name: pump[name] for name in ("pump_v_light", "pump_i_light_ua", "pump_v_heavy", "pump_i_heavy_ua")}
    for code in CODES:
        if code:
            for name in ("delay_fall_ns", "delay_rise_ns"):
                points[f"{name}_{code:02b}"] = trips[code][name]
        points[f"r_div_mohm_{code:02b}"] = trips[code]["r_div_mohm"]
    points["i_sink_3v5_ua"] = sink["sink_ua_3500"]
    points["i_sink_5v0_ua"] = sink["sink_ua_5000"]
    points["sink_fit_error_pct"] = sink_error
    return parameters, points


def run_model(work, parameters, conditions, dump, levels=()):
    """Compile and run the model testbench, with the level code steps if any, and return its record."""
    os.makedirs(work, exist_ok=True)
    options = [f"+dump={dump}"]
    if levels:
        path = os.path.join(work, "levels.txt")
        with open(path, "w") as handle:
            handle.writelines(f"{when * 1e9:.1f} {code}\n" for when, code in levels)
        options.append(f"+levels={path}")
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_VERILOG)
    settings = []
    for name, value in {**parameters, **conditions}.items():
        settings.append(f"-Ptb_model.{name}={value:.9g}")
    program = os.path.join(work, "tb_model.vvp")
    compile_line = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", *settings, "-o", program,
                    os.path.join(ROOT, "model", "tb_model.sv"), os.path.join(ROOT, "model", "bb_model.sv"),
                    os.path.join(ROOT, "rtl", "bb_ctrl.sv"), os.path.join(kit, "primitives.v"),
                    os.path.join(kit, "sky130_fd_sc_hd.v")]
    for line in (compile_line, ["vvp", "-n", program, *options]):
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


def settling(time, rail, en, below, clock, released, level, what):
    """Enable to 4.75 V, and the mean rail and ripple over whole skip periods from there on."""
    t_en = measure.first_crossing(time, en, level, True, what=f"{what} en")
    t_up = measure.first_crossing(time, rail, measure.RAIL_MIN, True, after=t_en, what=f"{what} rail")
    falls = measure.trips(time, below, clock, level)
    falls = falls[falls > max(released, t_up)]
    start, stop, periods = measure.skip_window(falls, t_up, time[-1], what)
    grid = (time >= start) & (time <= stop)
    return {
        "t_en": t_en,
        "t_rail": t_up - t_en,
        "rail_mean": measure.average(time, rail, start, stop),
        "ripple_pp": float(np.ptp(rail[grid])),
        "skip_periods": periods,
    }


def model_settling(record):
    time = record["time"]
    if record["release_sync"][-1] < 0.5:
        raise RunError("model: release_sync never rises")
    released = float(time[np.argmax(record["release_sync"] > 0.5)])
    return settling(time, record["rail"], record["en"], record["below"], record["clk"], released, 0.5, "model")


def transistor_settling(vectors):
    """Figures of the transistor run, which is void if a controller flop misbehaved."""
    run = measure.Run(vectors, ("rail", "en", "below", "clock", "vdd", "discharge", *measure.CONTROLLER))
    released = measure.check_controller(run)
    measure.check_no_discharge(run, released)
    figures = settling(run.time, run.rail, run.en, run.below, run.clock, released, run.logic, "transistors")
    return figures, run


def errors(model, transistors):
    for name in ("t_rail", "rail_mean"):
        if not (np.isfinite(model[name]) and np.isfinite(transistors[name])):
            raise RunError(f"{name} is not a number")
    if transistors["t_rail"] <= 0:
        raise RunError("transistors: no start-up time")
    return {
        "rail_error": abs(model["rail_mean"] - transistors["rail_mean"]),
        "startup_error_pct": abs(model["t_rail"] - transistors["t_rail"]) / transistors["t_rail"] * 100,
    }


def compare_rails(record, model, run, transistors, path):
    """Both rails against the time since en, written to a file and printed every COMPARE_STEP."""
    span = min(record["time"][-1] - model["t_en"], run.time[-1] - transistors["t_en"])
    after = np.arange(0.0, span, 10e-9)
    model_rail = np.interp(model["t_en"] + after, record["time"], record["rail"])
    transistor_rail = np.interp(transistors["t_en"] + after, run.time, run.rail)
    np.savetxt(path, np.column_stack((after, model_rail, transistor_rail)), fmt="%.6e",
               header="after_en model_rail transistor_rail", comments="")
    every = int(round(COMPARE_STEP / 10e-9))
    print("model: rail after en     model  transistors")
    for when, ours, theirs in zip(after[::every], model_rail[::every], transistor_rail[::every]):
        print(f"model: {when * 1e6:8.2f} us  {ours:8.4f}  {theirs:8.4f} V")


def switch_ons(record):
    """Switch-on times of every output in the record, with the output that switched."""
    names = ["sw"] + [f"sw{index}" for index in range(1, OUTPUTS) if f"sw{index}" in record]
    events = []
    for output, name in enumerate(names):
        events += [(float(on), output) for on in measure.crossings(record["time"], record[name], 0.5, rising=True)]
    return sorted(events)


def level_steps(record):
    """Level code at the start of the record, and its changes as (time, code before, code after)."""
    if "sel" not in record:
        raise RunError("record: no sel column")
    late = record["time"] > 1e-9
    time, sel = record["time"][late], record["sel"][late]
    changes = np.nonzero(np.diff(sel) != 0)[0] + 1
    return int(sel[0]), [(float(time[index]), int(sel[index - 1]), int(sel[index])) for index in changes]


def record_figures(record):
    """Rail range after start-up, and the worst dip and recovery over every switch-on of any output."""
    time, rail = record["time"], record["rail"]
    settled = time >= RECORD_SETTLE
    if not np.any(settled):
        raise RunError("record: shorter than its start-up")
    events = switch_ons(record)
    if not events:
        raise RunError("record: the switch never turns on")
    _, steps = level_steps(record)

    # Judge each switch-on up to the next one of any output
    # A switch-on that meets a level step or its settling is left out, because the rail moves for the step.
    dips, recoveries, outputs = [], [], set()
    for index, (on, output) in enumerate(events):
        end = on + RECORD_AFTER
        if index + 1 < len(events):
            end = min(end, events[index + 1][0])
        before = (time >= on - 2e-6) & (time < on)
        after = (time >= on) & (time < end)
        if on - 2e-6 < time[0] or end > time[-1] or not np.any(before) or not np.any(after):
            continue
        if any(on - 2e-6 < when + RECORD_SETTLE and end > when for when, _, _ in steps):
            continue
        prior = float(np.mean(rail[before]))
        dips.append(prior - float(np.min(rail[after])))
        outside = np.nonzero(np.abs(rail[after] - prior) > measure.RECOVER_BAND * prior)[0]
        recoveries.append(float(time[after][outside[-1]] - on) if outside.size else 0.0)
        outputs.add(output)
    if not dips:
        raise RunError("record: no whole switch-on inside the record")
    return {
        "record_rail_mean": measure.average(time, rail, RECORD_SETTLE, float(time[-1])),
        "record_rail_min": float(np.min(rail[settled])),
        "record_rail_max": float(np.max(rail[settled])),
        "record_switch_ons": len(dips),
        "record_outputs": len(outputs),
        "record_dip_max": max(dips),
        "record_recover_us": max(recoveries) * 1e6,
    }


def level_means(record):
    """Mean rail of every code, each time it holds, from RECORD_SETTLE after en or its step to the next step."""
    time, rail = record["time"], record["rail"]
    first, steps = level_steps(record)
    starts = [RECORD_SETTLE] + [when + RECORD_SETTLE for when, _, _ in steps]
    stops = [when for when, _, _ in steps] + [float(time[-1])]
    codes = [first] + [after for _, _, after in steps]
    area = dict.fromkeys(CODES, 0.0)
    span = dict.fromkeys(CODES, 0.0)
    for start, stop, code in zip(starts, stops, codes):
        if stop > start:
            area[code] += measure.average(time, rail, start, stop) * (stop - start)
            span[code] += stop - start
    missing = [f"{code:02b}" for code in CODES if span[code] == 0]
    if missing:
        raise RunError(f"record: code {', '.join(missing)} never holds past its settling")
    return {f"record_mean_{measure.LEVEL_NAMES[code]}": area[code] / span[code] for code in CODES}


def step_times(record):
    """Time from each level step until the rail is within 5% of the new level and stays there to the next step."""
    time = record["time"]
    _, steps = level_steps(record)
    stops = [when for when, _, _ in steps[1:]] + [float(time[-1])]
    run = types.SimpleNamespace(time=time, rail=record["rail"])
    figures = {}
    for (when, before, after), stop in zip(steps, stops):
        level = measure.LEVELS[after]
        direction = "down" if level < measure.LEVELS[before] else "up"
        settle = measure.settle_time(run, when, stop, level,
                                     f"record step {before:02b} to {after:02b} at {when * 1e6:.1f} us")
        name = f"record_{direction}_{measure.LEVEL_NAMES[after]}_us"
        figures[name] = max(figures.get(name, 0.0), settle * 1e6)
    return figures


def print_parameters(parameters, points):
    print(f"period_ns = {parameters['PERIOD_NS']:.6g}")
    for name, value in points.items():
        if name.startswith("pump_"):
            print(f"{name} = {value:.6g}")
    print(f"pump_voc = {parameters['PUMP_VOC']:.6g}")
    print(f"pump_rout_kohm = {parameters['PUMP_ROUT'] / 1e3:.6g}")
    print(f"trip = {parameters['TRIP']:.6g}")
    for code in CODES[1:]:
        print(f"trip_{code:02b} = {parameters[f'TRIP{code}']:.6g}")
    print(f"delay_fall_ns = {parameters['DELAY_FALL_NS']:.6g}")
    print(f"delay_rise_ns = {parameters['DELAY_RISE_NS']:.6g}")
    print(f"c_rail_pf = {parameters['C_RAIL'] / 1e-12:.6g}")
    print(f"r_rail_mohm = {parameters['R_RAIL'] / 1e6:.6g}")
    for code in CODES[1:]:
        print(f"r_rail_mohm_{code:02b} = {parameters[f'R_RAIL{code}'] / 1e6:.6g}")
    print(f"r_sink_kohm = {parameters['R_SINK'] / 1e3:.6g}")
    print(f"i_load_ua = {parameters['I_LOAD'] / 1e-6:.6g}")
    print(f"t_rise_ns = {parameters['RISE_NS']:.6g}")
    print(f"t_fall_ns = {parameters['FALL_NS']:.6g}")
    for name, value in points.items():
        if not name.startswith("pump_"):
            print(f"{name} = {value:.6g}")


def main_record(work, header, netlist):
    try:
        parameters, points = block_parameters(work, header, netlist)
        dump = os.path.join(work, "model", "record.txt")
        record = run_model(os.path.join(work, "model"), parameters, RECORD, dump, RECORD_LEVELS)
        figures = {**record_figures(record), **level_means(record)}
    except (RunError, measure.MeasureError, stress.StressError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print_parameters(parameters, points)
    print(f"model: record in {dump}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # Print the step times last, so that a level the rail never reaches still leaves the figures above
    try:
        steps = step_times(record)
    except (RunError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in steps.items():
        print(f"{name} = {value:.6g}")
    return 0


def kit_root():
    return os.path.realpath(os.environ.get("PDK_ROOT", "/opt/pdk"))


def main_model(work, header, netlist):
    """Model alone from a fixed rail, with parameters from block runs at this corner."""
    try:
        parameters, points = block_parameters(work, header, netlist)
        record = run_model(os.path.join(work, "model"), parameters, FIXED, os.path.join(work, "model", "fixed.txt"))
        model = model_settling(record)
    except (RunError, measure.MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print_parameters(parameters, points)
    print(f"rail_start = {FIXED_START:.6g}")
    print(f"rail_mean = {model['rail_mean']:.6g}")
    print(f"ripple_pp = {model['ripple_pp']:.6g}")
    print(f"skip_periods = {model['skip_periods']}")
    return 0


def main_startup(work, header, netlist):
    """Transistor start-up into regulation, then the block runs and the model from the same start."""
    try:
        # Transistors from zero, pump extracted
        folder = os.path.join(work, "startup")
        deck = os.path.join(folder, "run.sp")
        run_spice("start-up", make_deck(os.path.join(ROOT, "benches", "startup.sp"), header, netlist), folder, [])
        vectors = stress.read_raw(os.path.join(folder, "run.raw"))
        figures = measure.measure_run("startup", vectors)
        count, worst = stress.deck_stress(deck, vectors, kit_root())
        junctions = stress.deck_junctions(deck, vectors, kit_root())
        transistors, run = transistor_settling(vectors)
        rail_start = first_pump_rail(run)
        del vectors

        # Model parameters and the model's run, from the transistors' rail at their first pump edge
        parameters, points = block_parameters(work, header, netlist)
        conditions = {"RAIL_START": rail_start, "LOAD_START": 0.0, "EN_NS": MODEL_EN_NS, "SW_NS": 0.0,
                      "SW_OUTPUTS": 1, "STOP_NS": MODEL_EN_NS + (run.time[-1] - transistors["t_en"]) * 1e9}
        record = run_model(os.path.join(work, "model"), parameters, conditions,
                           os.path.join(work, "model", "startup.txt"))
        model = model_settling(record)
        compare_rails(record, model, run, transistors, os.path.join(work, "compare.txt"))
        result = errors(model, transistors)
    except (RunError, measure.MeasureError, stress.StressError, OSError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1

    # Report
    print("measure startup: figures from startup/run.raw")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    stress.report(count, worst)
    stress.report_junctions(*junctions)
    print_parameters(parameters, points)
    print(f"rail_first_edge = {rail_start:.6g}")
    for prefix, values in (("model_", model), ("", transistors)):
        if prefix:
            print(f"{prefix}t_rail_us = {values['t_rail'] * 1e6:.6g}")
        print(f"{prefix}rail_mean = {values['rail_mean']:.6g}")
        print(f"{prefix}ripple_pp = {values['ripple_pp']:.6g}")
        print(f"{prefix}skip_periods = {values['skip_periods']}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="budboost model from block runs at one corner")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    what = parser.add_mutually_exclusive_group()
    what.add_argument("--startup", action="store_true",
                      help="run the transistors' start-up into regulation and compare the model with it")
    what.add_argument("--record", action="store_true", help="run the 1 ms record at 10 kHz")
    args = parser.parse_args(argv)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (args.dir and header and netlist):
        print("model: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    work = os.path.abspath(args.dir)
    if args.record:
        return main_record(work, header, netlist)
    if args.startup:
        return main_startup(work, header, netlist)
    return main_model(work, header, netlist)


if __name__ == "__main__":
    sys.exit(main())
