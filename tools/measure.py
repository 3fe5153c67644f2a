#!/usr/bin/env python3
"""Whole-circuit figures of budboost runs."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import replay  # noqa: E402
import stress  # noqa: E402

RAIL_MIN = 4.75
SETTLE_WINDOW = (5e-6, 6.5e-6)
RECOVER_BAND = 0.03
RECOVER_END = 6e-6
ENERGY_WINDOW = (1e-6, 8e-6)
SWITCH_OFF = 7.5e-6
PUMP_CLOCK_START = 50e-9
SUPPLY_UP = replay.SUPPLY_UP
FULL_HIGH = 0.9
FLOP_WINDOW = replay.FLOP_WINDOW
SAMPLE_MARGIN = replay.SAMPLE_MARGIN
CONTROLLER_NETS = ("release_meta", "release_sync", "below_sample", "pgood", "pump_clk", "below")
OUTPUTS = 5
EVENT_GROUP = 10e-9
BURST_GAP = 1.5
RISE_WINDOW = 1e-6
OFF_SETTLE = 200e-9
SAMPLE_LEAD = 20e-9
HIGH_FRACTION = 0.9
LOW_FRACTION = 0.1
CYCLE_RATE = 10e3
LEVELS = {0b00: 5.0, 0b01: 4.5, 0b10: 4.0, 0b11: 3.5}
LEVEL_NAMES = {0b00: "5v0", 0b01: "4v5", 0b10: "4v0", 0b11: "3v5"}
LEVEL_BAND = 0.05
MIN_PERIODS = 2
CODE_GROUP = 10e-9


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


def release_flips(time, release, en, vdd, level):
    """Falls of the release synchroniser while en is high, after its release with the supply up.

    The flops power up in no known state while VDD ramps, so the release is the first moment, once VDD is
    within 5% of its final value, at which the synchroniser is within 10% of VDD with en high.
    """
    up = np.nonzero(vdd >= SUPPLY_UP * np.max(vdd))[0][0]
    high = (release >= FULL_HIGH * vdd) & (en > level)
    high[:up] = False
    if not np.any(high):
        raise MeasureError("release_sync never rises with en high")
    released = float(time[np.argmax(high)])
    falls = crossings(time, release, level, rising=False)
    falls = falls[falls > released]

    # Keep the falls whose neighbouring samples both have en high
    enabled = en > level
    index = np.searchsorted(time, falls)
    held = enabled[np.clip(index - 1, 0, time.size - 1)] & enabled[np.clip(index, 0, time.size - 1)]
    return released, falls[held]


def controller_faults(time, clock, en, nets, released, level):
    """Changes of the controller's flops and gated clock that neither a clock edge nor its inputs explain.

    Judged from the release until en next falls. Every change of a flop must follow its own clock edge
    within FLOP_WINDOW, the release flops must stay high, the comparator sample must take the value that
    below had at the edge, pgood must only rise and only on a trip, and the gated clock must pass exactly
    the rising edges whose gate enable was high.
    """
    falls_en = crossings(time, en, level, rising=False)
    falls_en = falls_en[falls_en > released]
    stop = float(falls_en[0]) if falls_en.size else float(time[-1])
    rises = crossings(time, clock, level, rising=True)
    falls = crossings(time, clock, level, rising=False)
    # Any edge up to the stop explains a change after it, but only an edge with FLOP_WINDOW of run after it
    # has its values judged
    rises_any = rises[(rises > released) & (rises < stop)]
    falls_any = falls[(falls > released) & (falls < stop)]
    rises = rises[(rises > released) & (rises < stop - FLOP_WINDOW)]
    falls = falls[(falls > released) & (falls < stop - FLOP_WINDOW)]
    high = {name: (lambda when, name=name: np.interp(when, time, nets[name]) > level) for name in nets}
    faults = []

    def after_edge(name, edges, changes):
        for when in changes[(changes > released) & (changes < stop)]:
            ahead = edges[edges <= when]
            if ahead.size == 0 or when - ahead[-1] > FLOP_WINDOW:
                faults.append((float(when), f"{name} changed away from its clock edge"))

    # Flop changes only just after their own clock edges
    for name, edges in (("release_meta", rises_any), ("release_sync", rises_any), ("below_sample", falls_any),
                        ("pgood", falls_any)):
        changes = np.concatenate([crossings(time, nets[name], level, True), crossings(time, nets[name], level, False)])
        after_edge(name, edges, changes)
    after_edge("pump_clk rise", rises_any, crossings(time, nets["pump_clk"], level, True))
    after_edge("pump_clk fall", falls_any, crossings(time, nets["pump_clk"], level, False))

    # Values after each edge
    for name in ("release_meta", "release_sync"):
        for when in crossings(time, nets[name], level, False):
            if released < when < stop:
                faults.append((float(when), f"{name} fell with en high"))
    for edge in falls:
        steady = high["below"](edge - SAMPLE_MARGIN) == high["below"](edge + SAMPLE_MARGIN)
        if steady and high["below_sample"](edge + FLOP_WINDOW) != high["below"](edge - SAMPLE_MARGIN):
            faults.append((float(edge), "below_sample differs from below at its clock edge"))
        trip = high["release_sync"](edge - SAMPLE_MARGIN) and not high["below"](edge - SAMPLE_MARGIN)
        was = high["pgood"](edge - SAMPLE_MARGIN)
        if steady and high["pgood"](edge + FLOP_WINDOW) != (was or trip):
            faults.append((float(edge), "pgood differs from its set rule at its clock edge"))
    pulses = crossings(time, nets["pump_clk"], level, True)
    for edge in rises:
        enabled = high["below_sample"](edge - SAMPLE_MARGIN) and high["release_sync"](edge - SAMPLE_MARGIN)
        passed = bool(np.any(np.abs(pulses - edge) <= FLOP_WINDOW))
        if enabled and not passed:
            faults.append((float(edge), "pump clock edge dropped"))
        if passed and not enabled:
            faults.append((float(edge), "pump clock edge passed with the gate disabled"))
    return sorted(faults)


def check_controller(run):
    """Void a run in which a controller flop flipped, or the gated clock misbehaved, with its inputs steady."""
    released, flips = release_flips(run.time, run.release_sync, run.en, run.vdd, run.logic)
    if flips.size:
        listed = ", ".join(f"{t * 1e6:.3f}" for t in flips[:5])
        raise MeasureError(f"release_sync fell {flips.size} times with en high (at {listed} us), "
                           "so a controller flop flipped and the run is void")
    nets = {name: getattr(run, name) for name in CONTROLLER_NETS}
    faults = controller_faults(run.time, run.clock, run.en, nets, released, run.logic)
    if faults:
        listed = "; ".join(f"{what} at {when * 1e6:.3f} us" for when, what in faults[:4])
        raise MeasureError(f"{len(faults)} controller faults ({listed}), so the run is void")
    return released


def check_no_discharge(run, released):
    """Void a run at one level code in which the rail sink ran after the release.

    With the code held, the controller never sees a change, so discharge must stay low.
    """
    late = run.time > released
    high = late & (run.discharge > run.logic)
    if np.any(high):
        when = float(run.time[np.argmax(high)])
        raise MeasureError(f"discharge rose at {when * 1e6:.3f} us with the code held, so the run is void")


def phase_figures(time, phase_a, phase_b, vdd, vddh, after):
    """Lowest phase voltage, and phase A's level as phase B starts each full rise, in % of VDDH."""
    span = time >= after
    if not np.any(span):
        raise MeasureError("no samples after the phases start")
    undershoot = float(min(np.min(phase_a[span]), np.min(phase_b[span])))

    # A full rise of phase B passes 90% of VDD; it starts where B last left 10% before that
    low, high = 0.1 * vdd, 0.9 * vdd
    starts = crossings(time, phase_b - low, 0.0, rising=True)
    tops = crossings(time, phase_b - high, 0.0, rising=True)
    starts, tops = starts[starts > after], tops[tops > after]
    if tops.size == 0:
        raise MeasureError("phase B never makes a full rise")
    residue = []
    for top in tops:
        before = starts[starts < top]
        if before.size == 0:
            continue
        when = before[-1]
        residue.append(np.interp(when, time, phase_a) / np.interp(when, time, vddh))
    if not residue:
        raise MeasureError("no start of a phase B rise found")
    return {
        "phase_undershoot": undershoot,
        "phase_a_residue_pct": float(max(residue)) * 100,
        "phase_b_rises": len(residue),
    }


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
        "load": "v(load0)",
        "en": "v(en)",
        "sw": "v(sw0)",
        "below": "v(xdut.below)",
        "clock": "v(xdut.clk)",
        "pump_clock": "v(xdut.pump_clk)",
        "power": "ptot",
        "release_meta": "v(xdut.xctrl.release_meta)",
        "release_sync": "v(xdut.xctrl.release_sync)",
        "below_sample": "v(xdut.xctrl.below_sample)",
        "pgood": "v(pgood)",
        "pump_clk": "v(xdut.pump_clk)",
        "phase_a": "v(xdut.xpump.phase_a)",
        "phase_b": "v(xdut.xpump.phase_b)",
        "vdd": "v(vdd)",
        "vddh": "v(vddh)",
        "sel0": "v(sel0)",
        "sel1": "v(sel1)",
        "discharge": "v(xdut.discharge)",
        **{f"load{index}": f"v(load{index})" for index in range(OUTPUTS)},
        **{f"sw{index}": f"v(sw{index})" for index in range(OUTPUTS)},
    }

    def __init__(self, vectors, needed, prefix="xdut."):
        if "time" not in vectors:
            raise MeasureError("run has no time vector")
        self.time = np.asarray(vectors["time"], dtype=float)
        if self.time.size < 3 or np.any(np.diff(self.time) < 0):
            raise MeasureError("time vector is short or not monotonic")
        for name in needed:
            key = self.NAMES[name].replace("xdut.", prefix)
            if key not in vectors:
                raise MeasureError(f"vector {key} is missing")
            setattr(self, name, np.asarray(vectors[key], dtype=float))
        if "en" in needed:
            self.logic = 0.5 * float(np.max(vectors["v(en)"]))
            if self.logic < 0.5:
                raise MeasureError("enable never reaches a logic high")


def measure_startup(run):
    check_no_discharge(run, check_controller(run))
    t_en = first_crossing(run.time, run.en, run.logic, True, what="en")
    t_rail = first_crossing(run.time, run.rail, RAIL_MIN, True, after=t_en, what="rail") - t_en
    falls = trips(run.time, run.below, run.clock, run.logic)
    falls = falls[falls > t_en]
    if falls.size == 0 or falls[0] >= SETTLE_WINDOW[0]:
        raise MeasureError(f"comparator did not trip before {SETTLE_WINDOW[0] * 1e6:g} us, so the rail has not settled")
    settled = average(run.time, run.rail, *SETTLE_WINDOW)
    return {
        "t_rail": t_rail * 1e6,
        "t_first_trip": (falls[0] - t_en) * 1e6,
        "rail_settled": settled,
        **phase_figures(run.time, run.phase_a, run.phase_b, run.vdd, run.vddh, t_en),
    }


def measure_regulate(run):
    released = check_controller(run)
    check_no_discharge(run, released)
    falls = trips(run.time, run.below, run.clock, run.logic)
    falls = falls[falls > released]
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
    released = check_controller(run)
    check_no_discharge(run, released)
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
    falls = falls[falls > released]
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


class Event:
    """Command changes that fall within EVENT_GROUP of the first, each output with its own crossing time."""

    def __init__(self, when):
        self.time = when
        self.rises = {}
        self.falls = {}


def command_events(run):
    changes = []
    for index in range(OUTPUTS):
        command = getattr(run, f"sw{index}")
        for rising in (True, False):
            changes.extend((float(when), index, rising) for when in crossings(run.time, command, run.logic, rising))
    events = []
    for when, index, rising in sorted(changes):
        if not events or when - events[-1].time > EVENT_GROUP:
            events.append(Event(when))
        (events[-1].rises if rising else events[-1].falls)[index] = when
    return events


def commanded_on(run, index, when):
    return value_at(run.time, getattr(run, f"sw{index}"), when) > run.logic


def bursts(run):
    """Starts and ends of the pump's bursts; a gap of over 1.5 clock periods between pump clock edges splits them."""
    period = clock_period(run.time, run.clock, run.logic)
    edges = crossings(run.time, run.pump_clock, run.logic, rising=True)
    if edges.size == 0:
        raise MeasureError("the pump clock never runs")
    split = np.diff(edges) > BURST_GAP * period
    starts = edges[np.concatenate(([True], split))]
    ends = edges[np.concatenate((split, [True]))] + period
    return starts, ends


def prior_mean(run, burst_times, after, event, what):
    """Rail mean before an event, from the last regulation burst that ends before it.

    The mean is half the sum of the rail at that burst's first pump clock edge and the highest rail from that
    edge to the event, as in measure_switchon. A burst counts as regulation once the first burst that starts
    after the previous switch-on (`after`), which is that switch-on's recovery, is over.
    """
    starts, ends = burst_times
    later = np.nonzero(starts > after)[0]
    if later.size == 0:
        raise MeasureError(f"{what}: no burst after the previous switch-on")
    index = np.nonzero((np.arange(starts.size) > later[0]) & (ends <= event))[0]
    if index.size == 0:
        raise MeasureError(f"{what}: no regulation burst before the event, so the rail has not settled")
    start = float(starts[index[-1]])
    span = (run.time >= start) & (run.time <= event)
    return 0.5 * (value_at(run.time, run.rail, start) + float(np.max(run.rail[span])))


def recovery_time(run, event, stop, prior, what):
    """Time from the event until the rail is back within 3% of its prior mean and stays there up to stop."""
    span = (run.time >= event) & (run.time <= stop)
    times = run.time[span]
    outside = np.nonzero(np.abs(run.rail[span] - prior) > RECOVER_BAND * prior)[0]
    if times.size == 0 or (outside.size and outside[-1] == times.size - 1):
        raise MeasureError(f"{what}: rail is outside the 3% band at {stop * 1e6:.3f} us")
    return float(times[outside[-1] + 1] - event) if outside.size else 0.0


def off_peak(run, up):
    """Highest load of an output commanded off, with the output and the time, over every off interval.

    An interval is judged from OFF_SETTLE after its command fell, or after the supply came up for the interval
    that starts the run, to the next rise of the command.
    """
    worst = None
    for index in range(OUTPUTS):
        command, load = getattr(run, f"sw{index}"), getattr(run, f"load{index}")
        rises = crossings(run.time, command, run.logic, rising=True)
        starts = list(crossings(run.time, command, run.logic, rising=False))
        if command[0] <= run.logic:
            starts.insert(0, float(run.time[0]))
        for start in starts:
            begin = max(start, up) + OFF_SETTLE
            following = rises[rises > start]
            end = float(following[0]) if following.size else float(run.time[-1])
            span = (run.time >= begin) & (run.time <= end)
            if not np.any(span):
                continue
            peak = int(np.argmax(np.where(span, load, -np.inf)))
            if worst is None or load[peak] > worst[0]:
                worst = (float(load[peak]), index, float(run.time[peak]))
    if worst is None:
        raise MeasureError("no output is commanded off long enough to be judged")
    return worst


def wrong_outputs(run, events, gated=False):
    """Outputs whose load disagrees with their command at any sample.

    Samples are taken SAMPLE_LEAD before every event and at the end of the run, once VDD is within 5% of its final
    value, because the outputs are not defined while the supplies ramp. An output commanded on must be
    above 90% of the rail, one commanded off below 10% of VDD; with gated, an output is on only while en is high
    as well. The samples must hold all five on, all five off and a mix.
    """
    up = float(run.time[np.nonzero(run.vdd >= SUPPLY_UP * np.max(run.vdd))[0][0]])
    samples = [when for when in (event.time - SAMPLE_LEAD for event in events) if when >= up]
    samples.append(float(run.time[-1]))
    kinds = set()
    wrong = {}
    for when in samples:
        enabled = value_at(run.time, run.en, when) > run.logic if gated else True
        states = [enabled and commanded_on(run, index, when) for index in range(OUTPUTS)]
        kinds.add("on" if all(states) else "off" if not any(states) else "mixed")
        high = HIGH_FRACTION * value_at(run.time, run.rail, when)
        low = LOW_FRACTION * value_at(run.time, run.vdd, when)
        for index, state in enumerate(states):
            level = value_at(run.time, getattr(run, f"load{index}"), when)
            if (level < high) if state else (level > low):
                wrong.setdefault(index, when)
    missing = {"on", "off", "mixed"} - kinds
    if missing:
        raise MeasureError(f"the samples lack outputs {' and '.join(sorted(missing))}")
    return wrong, len(samples)


def find_event(events, what, test):
    for position, event in enumerate(events):
        if test(event):
            return position
    raise MeasureError(f"the bench has no {what}")


def measure_outputs(run):
    """Figures of the five-output bench.

    power5 is the regulation power with five outputs on, averaged over whole skip periods after the all-five
    recovery, plus five on-off cycles' energy at 10 kHz. That energy is taken from the last trip before all
    five switch off to the last trip of the run, less the regulation power over the times with five on, so
    the off interval counts in full, as in measure_switchon.
    """
    released = check_controller(run)
    check_no_discharge(run, released)
    events = command_events(run)
    everyone = set(range(OUTPUTS))
    burst_times = bursts(run)
    up = float(run.time[np.nonzero(run.vdd >= SUPPLY_UP * np.max(run.vdd))[0][0]])

    def previous_switch_on(position):
        earlier = [event.time for event in events[:position] if event.rises]
        return earlier[-1] if earlier else released

    def next_time(position):
        return events[position + 1].time if position + 1 < len(events) else float(run.time[-1])

    # Time output 0 switching on while outputs 1 to 4 are on
    first = find_event(events, "switch-on of output 0 alone with outputs 1 to 4 on",
                       lambda event: set(event.rises) == {0} and not event.falls
                       and all(commanded_on(run, index, event.time - SAMPLE_LEAD) for index in range(1, OUTPUTS)))
    t_first = events[first].rises[0]
    prior0 = prior_mean(run, burst_times, previous_switch_on(first), t_first, "output 0 switch-on")
    t_recover0 = recovery_time(run, t_first, next_time(first), prior0, "output 0 switch-on")
    if t_first + RISE_WINDOW > next_time(first):
        raise MeasureError("output 0 switch-on: next event comes within 1 us")
    low = value_at(run.time, run.load0, t_first)
    high = value_at(run.time, run.load0, t_first + RISE_WINDOW)
    if high - low < 1.0:
        raise MeasureError("output 0 does not rise after its command")
    t10 = first_crossing(run.time, run.load0, low + 0.1 * (high - low), True, after=t_first, what="load0")
    t90 = first_crossing(run.time, run.load0, low + 0.9 * (high - low), True, after=t_first, what="load0")

    # Time all five switching on at once after all five off
    together = find_event(events, "switch-on of all five outputs at once",
                          lambda event: set(event.rises) == everyone and not event.falls)
    if together == 0 or set(events[together - 1].falls) != everyone or events[together - 1].rises:
        raise MeasureError("all five outputs do not switch off together before they switch on together")
    t_off, t_on = events[together - 1].time, events[together].time
    stop = next_time(together)
    prior5 = prior_mean(run, burst_times, previous_switch_on(together), t_on, "all-five switch-on")
    t_recover5 = recovery_time(run, t_on, stop, prior5, "all-five switch-on")
    rise5 = []
    for index, when in sorted(events[together].rises.items()):
        load = getattr(run, f"load{index}")
        reach = first_crossing(run.time, load, HIGH_FRACTION * prior5, True, after=when, what=f"load{index}")
        if reach > stop:
            raise MeasureError(f"load{index} reaches 90% of the prior mean only after the next event")
        rise5.append(reach - when)

    # Take regulation with five on and the energy of five on-off cycles
    falls = trips(run.time, run.below, run.clock, run.logic)
    falls = falls[falls > released]
    start, end, periods = skip_window(falls, t_on + t_recover5, stop, "all-five regulation")
    regulation = average(run.time, run.power, start, end)
    before = falls[(falls < t_off) & (falls > t_first + t_recover0)]
    if before.size == 0:
        raise MeasureError("no trip with five outputs on before they switch off")
    begin = float(before[-1])
    total = average(run.time, run.power, begin, end) * (end - begin)
    energy = total - regulation * ((t_off - begin) + (end - t_on))

    # Judge the off outputs and every output's state
    off_max, off_output, off_time = off_peak(run, up)
    wrong, samples = wrong_outputs(run, events)
    print(f"measure outputs: off_max on load{off_output} at {off_time * 1e6:.4f} us; "
          f"{samples} state samples, wrong: " + (", ".join(f"load{index} at {when * 1e6:.4f} us"
                                                          for index, when in sorted(wrong.items())) or "none"))
    return {
        "t_rise0": (t90 - t10) * 1e9,
        "t_recover0": t_recover0 * 1e6,
        "t_recover5": t_recover5 * 1e6,
        "t_rise5_max": max(rise5) * 1e9,
        "off_max": off_max,
        "wrong_outputs": len(wrong),
        "power5": (regulation + energy * CYCLE_RATE) * 1e3,
        "prior_mean0": prior0,
        "prior_mean5": prior5,
        "regulation5": regulation * 1e3,
        "cycle_energy5": energy * 1e9,
        "five_on_periods": periods,
    }


def code_steps(run):
    """Changes of the level code, as (time, code before, code after); bit changes within 10 ns are one step."""
    changes = []
    for bit, name in ((0, "sel0"), (1, "sel1")):
        for rising in (True, False):
            changes.extend((float(when), bit, rising)
                           for when in crossings(run.time, getattr(run, name), run.logic, rising))
    code = first = code_start(run)
    steps = []
    for when, bit, rising in sorted(changes):
        after = (code | (1 << bit)) if rising else (code & ~(1 << bit))
        if steps and when - steps[-1][0] <= CODE_GROUP:
            steps[-1] = (steps[-1][0], steps[-1][1], after)
        else:
            steps.append((when, code, after))
        code = after
    return first, steps


def code_start(run):
    return (int(run.sel1[0] > run.logic) << 1) | int(run.sel0[0] > run.logic)


def settle_time(run, start, stop, level, what):
    """Time from start until the rail is within 5% of level and stays there up to stop."""
    span = (run.time >= start) & (run.time <= stop)
    times = run.time[span]
    outside = np.nonzero(np.abs(run.rail[span] - level) > LEVEL_BAND * level)[0]
    if times.size == 0 or (outside.size and outside[-1] == times.size - 1):
        raise MeasureError(f"{what}: rail is not within 5% of {level:.2f} V at {stop * 1e6:.3f} us")
    return float(times[outside[-1] + 1] - start) if outside.size else 0.0


def level_window(run, falls, start, stop, level, what):
    """Whole skip periods at a level, from the later of the rail settling within 5% and the sink's last pulse.

    Returns the settling time from start, the first and last trip of the window and the number of whole skip
    periods between them, of which there must be at least MIN_PERIODS.
    """
    settle = settle_time(run, start, stop, level, what)
    begin = start + settle
    sink = run.discharge > run.logic
    span = (run.time >= start) & (run.time <= stop)
    if np.any(sink & span):
        if sink[np.nonzero(span)[0][-1]]:
            raise MeasureError(f"{what}: the rail sink still runs at {stop * 1e6:.3f} us")
        ends = crossings(run.time, run.discharge, run.logic, rising=False)
        begin = max(begin, float(ends[(ends > start) & (ends <= stop)][-1]))
    first, last, periods = skip_window(falls, begin, stop, what)
    if periods < MIN_PERIODS:
        raise MeasureError(f"{what}: {periods} whole skip period after the rail settled and the sink stopped, "
                           f"{MIN_PERIODS} are needed")
    return settle, first, last, periods


def level_figures(run, first, last, level, name):
    grid = (run.time >= first) & (run.time <= last)
    mean = average(run.time, run.rail, first, last)
    return {
        f"mean_pct_{name}": 100 * (mean - level) / level,
        f"ripple_{name}": float(np.ptp(run.rail[grid])),
        f"mean_{name}": mean,
    }


def measure_modes(run):
    """Figures of the code step bench.

    The code goes from 00 to 11 and back to 00. The 5.0 V level is judged in the first window and the 3.5 V
    level after the step down, each over whole skip periods from the later of the rail settling within 5% of
    the level and the rail sink's last pulse. The two steps give t_down and t_up, each until the rail is
    within 5% of the new level and stays there up to the next step or the end of the run.
    """
    released = check_controller(run)
    first, steps = code_steps(run)
    if first != 0b00 or [(before, after) for _, before, after in steps] != [(0b00, 0b11), (0b11, 0b00)]:
        raise MeasureError("the bench must hold code 00, step to 11 and step back to 00")
    falls = trips(run.time, run.below, run.clock, run.logic)
    falls = falls[falls > released]
    (down, _, _), (up, _, _) = steps
    stop = float(run.time[-1])

    figures = {}
    for start, end, code in ((released, down, 0b00), (down, up, 0b11)):
        level, name = LEVELS[code], LEVEL_NAMES[code]
        settle, begin, last, periods = level_window(run, falls, start, end, level,
                                                    f"code {code:02b} from {start * 1e6:.3f} us")
        figures.update(level_figures(run, begin, last, level, name))
        figures[f"periods_{name}"] = periods
        figures[f"t_settle_{name}"] = settle * 1e6
    figures["t_down"] = settle_time(run, down, up, LEVELS[0b11], "step 00 to 11") * 1e6
    figures["t_up"] = settle_time(run, up, stop, LEVELS[0b00], "step 11 to 00") * 1e6
    span = (run.time >= down) & (run.time <= up)
    figures["rail_min_3v5"] = float(np.min(run.rail[span]))
    return figures


def measure_level(run):
    """Figures of the level bench, which holds one code from the threshold with five outputs on.

    The release reads as a change from the cleared code 00, so the level is judged over whole skip periods from
    the later of the rail settling within 5% of it and the rail sink's last pulse.
    """
    released = check_controller(run)
    code, steps = code_steps(run)
    if steps:
        raise MeasureError("the level code changes in the level bench")
    falls = trips(run.time, run.below, run.clock, run.logic)
    falls = falls[falls > released]
    level, name = LEVELS[code], LEVEL_NAMES[code]
    settle, begin, last, periods = level_window(run, falls, released, float(run.time[-1]), level,
                                                f"code {code:02b}")
    return {
        "code": code,
        **level_figures(run, begin, last, level, name),
        f"periods_{name}": periods,
        f"t_settle_{name}": settle * 1e6,
    }


def enable_events(run):
    """Command events of the outputs, with every edge of en as an event of its own."""
    events = command_events(run)
    for rising in (True, False):
        for when in crossings(run.time, run.en, run.logic, rising):
            event = Event(float(when))
            event.enable = rising
            events.append(event)
    return sorted(events, key=lambda event: event.time)


def measure_enable(run):
    """Figures of the enable bench: outputs switched at staggered times and en low with outputs on.

    An output must follow its command while en is high and be low while en is low.
    """
    released = check_controller(run)
    check_no_discharge(run, released)
    events = enable_events(run)
    if not any(getattr(event, "enable", None) is False and event.time > released for event in events):
        raise MeasureError("en never falls after the release")
    wrong, samples = wrong_outputs(run, events, gated=True)
    print(f"measure enable: {samples} state samples, wrong: " + (
        ", ".join(f"load{index} at {when * 1e6:.4f} us" for index, when in sorted(wrong.items())) or "none"))
    return {
        "wrong_outputs": len(wrong),
        "state_samples": samples,
    }


def measure_pump(run):
    return phase_figures(run.time, run.phase_a, run.phase_b, run.vdd, run.vddh, PUMP_CLOCK_START)


CONTROLLER = ("release_meta", "release_sync", "below_sample", "pgood", "pump_clk")

BENCHES = {
    "startup": (measure_startup, ("rail", "en", "below", "clock", "phase_a", "phase_b", "vdd", "vddh", "discharge",
                                  *CONTROLLER)),
    "regulate": (measure_regulate, ("rail", "en", "below", "clock", "power", "vdd", "discharge", *CONTROLLER)),
    "switchon": (measure_switchon, ("rail", "en", "sw", "load", "below", "clock", "pump_clock", "power", "vdd",
                                    "discharge", *CONTROLLER)),
    "outputs": (measure_outputs, ("rail", "en", "below", "clock", "pump_clock", "power", "vdd", "discharge",
                                  *CONTROLLER,
                                  *(f"load{index}" for index in range(OUTPUTS)),
                                  *(f"sw{index}" for index in range(OUTPUTS)))),
    "modes": (measure_modes, ("rail", "en", "below", "clock", "pump_clock", "vdd", "sel0", "sel1", "discharge",
                              *CONTROLLER)),
    "level": (measure_level, ("rail", "en", "below", "clock", "pump_clock", "vdd", "sel0", "sel1", "discharge",
                              *CONTROLLER)),
    "enable": (measure_enable, ("rail", "en", "below", "clock", "vdd", "discharge", *CONTROLLER,
                                *(f"load{index}" for index in range(OUTPUTS)),
                                *(f"sw{index}" for index in range(OUTPUTS)))),
    "pump": (measure_pump, ("phase_a", "phase_b", "vdd", "vddh")),
}

# The pump bench probes its core as xpump and not as a part of xdut
PREFIX = {"pump": ""}


def measure(bench, vectors):
    function, needed = BENCHES[bench]
    return function(Run(vectors, needed, PREFIX.get(bench, "xdut.")))


STRESS_BENCHES = ("startup", "regulate", "switchon", "outputs", "modes", "level", "enable")


def measure_run(bench, vectors):
    """Figures of a run, after the replay of every controller flop in a whole-circuit run."""
    if bench in STRESS_BENCHES:
        try:
            replay.check_run(vectors)
        except replay.ReplayError as error:
            raise MeasureError(str(error)) from None
    return measure(bench, vectors)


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
        figures = measure_run(args.bench, vectors)
        if args.bench in STRESS_BENCHES:
            kit_root = os.path.realpath(os.environ.get("PDK_ROOT", "/opt/pdk"))
            count, worst = stress.deck_stress(os.path.join(args.dir, args.deck), vectors, kit_root)
            junctions = stress.deck_junctions(os.path.join(args.dir, args.deck), vectors, kit_root)
    except (MeasureError, stress.StressError) as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    print(f"measure {args.bench}: figures from {args.raw}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.bench in STRESS_BENCHES:
        stress.report(count, worst)
        stress.report_junctions(*junctions)
    return 0


if __name__ == "__main__":
    sys.exit(main())
