#!/usr/bin/env python3
"""Whole-circuit figures of budboost runs."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import stress  # noqa: E402

RAIL_MIN = 4.75
SETTLE_WINDOW = (6e-6, 8e-6)
RECOVER_BAND = 0.03
RECOVER_END = 6e-6
ENERGY_WINDOW = (1e-6, 8e-6)
SWITCH_OFF = 7.5e-6


class MeasureError(Exception):
    pass


def crossings(time, value, level, rising):
    """Times where value crosses level, linearly interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, value, level, rising, after=-np.inf, what="signal"):
    times = crossings(time, value, level, rising)
    times = times[times > after]
    if times.size == 0:
        edge = "rise" if rising else "fall"
        raise MeasureError(f"{what} does not {edge} through {level:.4g}")
    return float(times[0])


def average(time, value, start, stop):
    """Time average of value over [start, stop]."""
    if stop <= start:
        raise MeasureError("empty averaging window")
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:.3g} to {stop:.3g} s lies outside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def value_at(time, value, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when:.3g} s lies outside the run")
    return float(np.interp(when, time, value))


def clock_period(time, clock, level):
    edges = crossings(time, clock, level, rising=True)
    if edges.size < 3:
        raise MeasureError("oscillator clock has fewer than three rising edges")
    return float(np.median(np.diff(edges)))


def trips(time, below, clock, level):
    """Comparator trips: falls of below, with chatter inside three clock periods merged."""
    merge = 3 * clock_period(time, clock, level)
    result = []
    for edge in crossings(time, below, level, rising=False):
        if result and edge - result[-1] < merge:
            continue
        result.append(float(edge))
    return np.array(result)


def skip_window(trip_times, start, stop, what):
    """First and last trip inside [start, stop], which bound whole skip periods."""
    inside = trip_times[(trip_times >= start) & (trip_times <= stop)]
    if inside.size < 2:
        raise MeasureError(f"{what}: {inside.size} comparator trips, two are needed for a whole skip period")
    return float(inside[0]), float(inside[-1]), int(inside.size - 1)


class Run:
    """Vectors of one whole-circuit run."""

    NAMES = {
        "rail": "v(rail)",
        "load": "v(load)",
        "en": "v(en)",
        "sw": "v(sw)",
        "below": "v(xdut.below)",
        "clock": "v(xdut.clk)",
        "pump_clock": "v(xdut.pump_clk)",
        "power": "ptot",
    }

    def __init__(self, vectors, needed):
        if "time" not in vectors:
            raise MeasureError("run has no time vector")
        self.time = np.asarray(vectors["time"], dtype=float)
        if self.time.size < 3 or np.any(np.diff(self.time) < 0):
            raise MeasureError("time vector is short or not monotonic")
        for name in needed:
            key = self.NAMES[name]
            if key not in vectors:
                raise MeasureError(f"vector {key} is missing")
            setattr(self, name, np.asarray(vectors[key], dtype=float))
        self.logic = 0.5 * float(np.max(vectors["v(en)"])) if "v(en)" in vectors else None
        if self.logic is None or self.logic < 0.5:
            raise MeasureError("enable never reaches a logic high")


def measure_startup(run):
    t_en = first_crossing(run.time, run.en, run.logic, True, what="en")
    t_rail = first_crossing(run.time, run.rail, RAIL_MIN, True, after=t_en, what="rail") - t_en
    falls = trips(run.time, run.below, run.clock, run.logic)
    falls = falls[falls > t_en]
    if falls.size == 0 or falls[0] >= SETTLE_WINDOW[0]:
        raise MeasureError("comparator did not trip before 6 us, so the rail has not settled")
    settled = average(run.time, run.rail, *SETTLE_WINDOW)
    return {
        "t_rail": t_rail * 1e6,
        "t_first_trip": (falls[0] - t_en) * 1e6,
        "rail_settled": settled,
    }


def measure_regulate(run):
    falls = trips(run.time, run.below, run.clock, run.logic)
    start, stop, periods = skip_window(falls, run.time[0], run.time[-1], "regulate")
    grid = (run.time >= start) & (run.time <= stop)
    return {
        "rail_mean": average(run.time, run.rail, start, stop),
        "ripple_pp": float(np.ptp(run.rail[grid])),
        "power": average(run.time, run.power, start, stop) * 1e3,
        "skip_periods": periods,
        "skip_period_us": (stop - start) / periods * 1e6,
    }


def measure_switchon(run):
    t_sw = first_crossing(run.time, run.sw, run.logic, True, what="sw")

    # Prior mean from the burst that starts the run
    t_burst = first_crossing(run.time, run.pump_clock, run.logic, True, what="pump clock")
    if t_burst >= t_sw:
        raise MeasureError("no burst before switch-on")
    before = (run.time >= t_burst) & (run.time <= t_sw)
    prior = 0.5 * (value_at(run.time, run.rail, t_burst) + float(np.max(run.rail[before])))

    # Recovery into the 3% band, kept up to 6 us
    band = RECOVER_BAND * prior
    span = (run.time >= t_sw) & (run.time <= RECOVER_END)
    if run.time[-1] < RECOVER_END:
        raise MeasureError("run ends before 6 us")
    outside = np.nonzero(np.abs(run.rail[span] - prior) > band)[0]
    times = run.time[span]
    if outside.size and outside[-1] == times.size - 1:
        raise MeasureError("rail is outside the 3% band at 6 us")
    t_back = times[outside[-1] + 1] if outside.size else t_sw
    t_recover = t_back - t_sw

    # Load rise from its level at switch-on to its level 1 us later
    low = value_at(run.time, run.load, t_sw)
    high = value_at(run.time, run.load, t_sw + 1e-6)
    if high - low < 1.0:
        raise MeasureError("load does not rise after switch-on")
    t10 = first_crossing(run.time, run.load, low + 0.1 * (high - low), True, after=t_sw, what="load")
    t90 = first_crossing(run.time, run.load, low + 0.9 * (high - low), True, after=t_sw, what="load")

    # Energy of the on-off cycle less regulation with the switch on
    falls = trips(run.time, run.below, run.clock, run.logic)
    start, stop, periods = skip_window(falls, t_back, SWITCH_OFF, "switchon regulation")
    regulation = average(run.time, run.power, start, stop)
    total = average(run.time, run.power, *ENERGY_WINDOW) * (ENERGY_WINDOW[1] - ENERGY_WINDOW[0])
    energy = total - regulation * (SWITCH_OFF - ENERGY_WINDOW[0])
    return {
        "t_rise": (t90 - t10) * 1e9,
        "t_recover": t_recover * 1e6,
        "prior_mean": prior,
        "cycle_energy": energy * 1e9,
        "switchon_periods": periods,
    }


BENCHES = {
    "startup": (measure_startup, ("rail", "en", "below", "clock")),
    "regulate": (measure_regulate, ("rail", "en", "below", "clock", "power")),
    "switchon": (measure_switchon, ("rail", "en", "sw", "load", "below", "clock", "pump_clock", "power")),
}


def measure(bench, vectors):
    function, needed = BENCHES[bench]
    return function(Run(vectors, needed))


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of a whole-circuit run")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    parser.add_argument("--raw", default="run.raw")
    parser.add_argument("--deck", default="run.sp")
    args = parser.parse_args(argv)
    if not args.dir:
        print("measure: no run folder (SIGNOFF_DIR unset)", file=sys.stderr)
        return 2
    try:
        vectors = stress.read_raw(os.path.join(args.dir, args.raw))
        figures = measure(args.bench, vectors)
        kit_root = os.path.realpath(os.environ.get("PDK_ROOT", "/opt/pdk"))
        count, worst = stress.deck_stress(os.path.join(args.dir, args.deck), vectors, kit_root)
    except (MeasureError, stress.StressError) as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    print(f"measure {args.bench}: figures from {args.raw}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    stress.report(count, worst)
    return 0


if __name__ == "__main__":
    sys.exit(main())
