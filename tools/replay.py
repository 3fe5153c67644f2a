"""Controller replay of whole-circuit runs."""

import itertools

import numpy as np

FLOP_WINDOW = 5e-9
SAMPLE_MARGIN = 1e-9
FLOP_DELAY = 1e-9
SUPPLY_UP = 0.95
LOGIC_MIN = 0.5
SETTLE_PERIODS = 32

# Flops by clock edge (dfrtp_1 rising, dfrtn_1 falling)
FLOPS = {
    "release_meta": "rise",
    "release_sync": "rise",
    "code_meta0": "rise",
    "code_meta1": "rise",
    "code_sync0": "rise",
    "code_sync1": "rise",
    "below_sample": "fall",
    "pgood": "fall",
    "code_applied0": "fall",
    "code_applied1": "fall",
    "settle_count0": "fall",
    "settle_count1": "fall",
    "settle_count2": "fall",
    "settle_count3": "fall",
    "settle_count4": "fall",
    "discharge": "fall",
}
INPUTS = ("below", "sel0", "sel1")
EDGE_NAMES = {"rise": "rising", "fall": "falling"}

# Vectors of a whole-circuit run
NETS = {
    **{name: f"v(xdut.xctrl.{name})" for name in FLOPS},
    "pgood": "v(pgood)",
    "discharge": "v(xdut.discharge)",
    "clk": "v(xdut.clk)",
    "en": "v(en)",
    "vdd": "v(vdd)",
    "below": "v(xdut.below)",
    "sel0": "v(sel0)",
    "sel1": "v(sel1)",
}


class ReplayError(ValueError):
    pass


def word(state, name, width):
    return sum(state[f"{name}{bit}"] << bit for bit in range(width))


def assign(state, name, width, value):
    for bit in range(width):
        state[f"{name}{bit}"] = (value >> bit) & 1


def rising_edge(state, inputs):
    """State after a rising clock edge of bb_ctrl, from the state and inputs just before it."""
    after = dict(state)

    # Synchronise the reset release
    after["release_meta"] = 1
    after["release_sync"] = state["release_meta"]

    # Synchronise the level code
    assign(after, "code_meta", 2, inputs["sel1"] << 1 | inputs["sel0"])
    assign(after, "code_sync", 2, word(state, "code_meta", 2))
    return after


def falling_edge(state, inputs):
    """State after a falling clock edge of bb_ctrl, from the state and inputs just before it."""
    after = dict(state)
    below = inputs["below"]
    release_sync = state["release_sync"]
    code_sync = word(state, "code_sync", 2)
    code_applied = word(state, "code_applied", 2)
    settle_count = word(state, "settle_count", 5)

    # Sample the comparator
    after["below_sample"] = below

    # Latch the first trip after the release
    if release_sync and not below:
        after["pgood"] = 1

    # Discharge the rail after a code change
    assign(after, "code_applied", 2, code_sync)
    if code_sync != code_applied:
        assign(after, "settle_count", 5, SETTLE_PERIODS - 1)
        after["discharge"] = 1
    elif settle_count != 0:
        assign(after, "settle_count", 5, settle_count - 1)
        after["discharge"] = int(not below)
    elif below:
        after["discharge"] = 0
    return after


RULES = {"rise": rising_edge, "fall": falling_edge}


def cleared():
    return {name: 0 for name in FLOPS}


def crossings(time, value, level):
    """Crossings of level as (times, index of the sample before each, rising)."""
    above = value > level
    index = np.nonzero(above[:-1] != above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0), index, above[index + 1]


def microseconds(when):
    return f"{when * 1e6:.3f} us"


def validate(time, traces):
    """Check that a record can be replayed, and return its logic threshold."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 3:
        raise ReplayError("time vector is short")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise ReplayError("time vector is garbled or not monotonic")
    for name in (*FLOPS, "clk", "en", "vdd", *INPUTS):
        if name not in traces:
            raise ReplayError(f"vector {NETS[name]} is missing")
        trace = np.asarray(traces[name], dtype=float)
        if trace.shape != time.shape or not np.all(np.isfinite(trace)):
            raise ReplayError(f"vector {NETS[name]} does not match the time vector")
    level = 0.5 * float(np.max(traces["en"]))
    if level < LOGIC_MIN:
        raise ReplayError("en never reaches a logic high")
    if float(np.max(traces["vdd"])) <= 0:
        raise ReplayError("vdd never rises")
    return level


def record(vectors):
    """Time vector and replay traces of a run's vectors, named as in NETS."""
    if "time" not in vectors:
        raise ReplayError("run has no time vector")
    traces = {}
    for name, vector in NETS.items():
        if vector not in vectors:
            raise ReplayError(f"vector {vector} is missing")
        traces[name] = np.asarray(vectors[vector], dtype=float)
    return np.asarray(vectors["time"], dtype=float), traces


class Record:
    """Sampled logic values of a record, with every net's crossings."""

    def __init__(self, time, traces):
        self.level = validate(time, traces)
        self.time = np.asarray(time, dtype=float)
        self.traces = {name: np.asarray(trace, dtype=float) for name, trace in traces.items()}
        self.crossings = {name: crossings(self.time, self.traces[name], self.level)
                          for name in (*FLOPS, "clk", "en", *INPUTS)}

    def high(self, name, when):
        return int(np.interp(when, self.time, self.traces[name]) > self.level)

    def before(self, index, when):
        """Sample time just before a crossing, never later than the last sample ahead of it."""
        return min(when - SAMPLE_MARGIN, self.time[index])

    def after(self, index, when):
        return max(when + SAMPLE_MARGIN, self.time[index + 1])

    def edges(self):
        times, index, rising = self.crossings["clk"]
        return [(float(when), int(at), "rise" if up else "fall") for when, at, up in zip(times, index, rising)]

    def flops(self, when):
        return {name: self.high(name, when) for name in FLOPS}

    def inputs(self, index, when):
        """Every combination of inputs that the flops may see at an edge.

        An input that crosses the logic threshold within the margin on either side of the edge may be taken
        either way, so it gives both values.
        """
        start, stop = self.before(index, when), self.after(index, when)
        choices = []
        for name in INPUTS:
            times = self.crossings[name][0]
            moving = np.any((times >= start) & (times <= stop))
            choices.append((0, 1) if moving else (self.high(name, start),))
        return [dict(zip(INPUTS, values)) for values in itertools.product(*choices)]


def spans(run):
    """Stretches of the run with en high and the supply up, and the stretches with en low.

    Each enabled stretch is (start, end sample, what ends it, how it starts). A stretch that starts at a
    rise of en starts from cleared flops. When en is already high as VDD comes up, the stretch starts just
    before the first clock edge, from the flops as the run holds them there.
    """
    time = run.time
    vdd = run.traces["vdd"]
    up = float(time[np.argmax(vdd >= SUPPLY_UP * np.max(vdd))])
    times, index, rising = run.crossings["en"]
    later = times > up
    events = list(zip(times[later], index[later], rising[later]))
    edges = [edge for edge in run.edges() if edge[0] > up]

    enabled, low = [], []
    start, start_kind = None, None
    low_start = None
    if run.high("en", up):
        following = [edge for edge in edges if not events or edge[0] < events[0][0]]
        if following:
            first, at, _ = following[0]
            start, start_kind = run.before(at, first), "supply"
    else:
        low_start = up
    for when, at, rise in events:
        when = float(when)
        if rise:
            if low_start is not None:
                low.append((low_start, run.before(at, when)))
            low_start = None
            start, start_kind = when, "rise"
        else:
            if start is not None:
                enabled.append((start, run.before(at, when), f"before en falls at {microseconds(when)}",
                                start_kind))
            start = None
            low_start = when
    if start is not None:
        enabled.append((start, float(time[-1]), f"at the end of the run at {microseconds(time[-1])}", start_kind))
    if low_start is not None:
        low.append((low_start, float(time[-1])))
    return enabled, low


def replay_span(run, edges, start, end, end_text, start_kind):
    """Faults of one enabled stretch, replayed edge by edge."""
    faults = []
    if start_kind == "rise":
        possible = {name: {0} for name in FLOPS}
    else:
        possible = {name: {value} for name, value in run.flops(start).items()}

    def compare(when, sample, names, where):
        for name in names:
            value = run.high(name, sample)
            if value not in possible[name]:
                faults.append((when, f"{name} is {value} where the replay gives {1 - value} {where}"))
            possible[name] = {value}

    for position, (when, index, kind) in enumerate(edges):
        edge_text = f"{EDGE_NAMES[kind]} edge at {microseconds(when)}"

        # Compare every flop just before the edge, and carry the run's values on
        compare(when, run.before(index, when), FLOPS, f"before the {edge_text}")
        state = {name: value for name, (value,) in possible.items()}

        # Step the replay, with both values of an input that moves at the edge
        outcomes = [RULES[kind](state, inputs) for inputs in run.inputs(index, when)]
        # An edge this close after the release of the clear may come inside the flops' recovery time, so the
        # flops may also hold their cleared state.
        if start_kind == "rise" and when - start < SAMPLE_MARGIN:
            outcomes.append(state)
        possible = {name: {outcome[name] for outcome in outcomes} for name in FLOPS}

        # Check the flops that the edge clocks once they have settled
        check = when + FLOP_WINDOW
        following = edges[position + 1][0] if position + 1 < len(edges) else np.inf
        clocked = [name for name, edge in FLOPS.items() if edge == kind]
        if check < following - SAMPLE_MARGIN and check <= end:
            compare(when, check, clocked, f"at the {edge_text}")
        elif check > end:
            # The stretch ends inside the flop window, so a clocked flop may not have switched yet
            for name in clocked:
                possible[name].add(state[name])

    # Compare every flop at the end of the stretch
    compare(end, end, FLOPS, end_text)
    return faults


def stray_changes(run, edges, start, end):
    """Changes of the flops that come more than FLOP_WINDOW after the last edge of their own clock."""
    faults = []
    for name, kind in FLOPS.items():
        own_times = np.array([when for when, _, edge in edges if edge == kind])
        own_indices = np.array([index for _, index, edge in edges if edge == kind], dtype=int)
        times, indices, _ = run.crossings[name]
        for when, index in zip(times, indices):
            if not start < when <= end:
                continue
            # Crossings inside one sample interval cannot be ordered, so an edge in the same interval counts
            ahead = np.searchsorted(own_indices, index, side="right")
            if ahead == 0:
                faults.append((float(when), f"{name} changed at {microseconds(when)} before its first "
                                            f"{EDGE_NAMES[kind]} edge"))
            elif when - own_times[ahead - 1] > FLOP_WINDOW:
                faults.append((float(when), f"{name} changed at {microseconds(when)}, "
                                            f"{(when - own_times[ahead - 1]) * 1e9:.1f} ns after its last "
                                            f"{EDGE_NAMES[kind]} edge"))
    return faults


def replay_faults(time, traces):
    """Faults of a run against the replay of bb_ctrl, as (time, text), in time order.

    traces maps every name of FLOPS and clk, en, vdd, below, sel0 and sel1 to an array over time.
    """
    run = Record(time, traces)
    enabled, low = spans(run)
    if not enabled:
        raise ReplayError("en never rises with the supply up")
    everything = run.edges()
    faults = []
    judged = 0
    for start, end, end_text, start_kind in enabled:
        edges = [edge for edge in everything if start <= edge[0] < end]
        if start_kind == "rise":
            edges = [edge for edge in edges if edge[0] > start]
        judged += len(edges)
        faults += replay_span(run, edges, start, end, end_text, start_kind)
        faults += stray_changes(run, edges, start, end)
    if judged == 0:
        raise ReplayError(f"no clock edge after the release at {microseconds(enabled[0][0])}")

    # Check that every flop is cleared while en is low
    for start, stop in low:
        inside = (run.time >= start + FLOP_WINDOW) & (run.time <= stop)
        for name in FLOPS:
            high = inside & (run.traces[name] > run.level)
            if np.any(high):
                when = float(run.time[np.argmax(high)])
                faults.append((when, f"{name} is 1 at {microseconds(when)} while en is low"))
    return sorted(faults)


def check_run(vectors):
    """Void a whole-circuit run in which any controller flop differs from the replay."""
    faults = replay_faults(*record(vectors))
    if faults:
        listed = "; ".join(text for _, text in faults[:4])
        raise ReplayError(f"{len(faults)} controller flop faults ({listed}), so the run is void")


def ideal_flops(time, clk, en, below, sel0, sel1, initial=None, delay=FLOP_DELAY):
    """Flop traces that follow the replay exactly, each changing `delay` after its clock edge.

    The flops clear `delay` after each fall of en and start cleared at each rise. While en is high from the
    first sample they start from `initial` (cleared if not given). Inputs are sampled as the replay samples
    them, and one that moves at an edge is taken at its value before the edge.
    """
    time = np.asarray(time, dtype=float)
    traces = {name: np.asarray(value, dtype=float) for name, value in
              (("clk", clk), ("en", en), ("below", below), ("sel0", sel0), ("sel1", sel1))}
    high_level = float(np.max(traces["en"]))
    level = 0.5 * high_level
    sample = {name: crossings(time, trace, level) for name, trace in traces.items()}

    def high(name, when):
        return int(np.interp(when, time, traces[name]) > level)

    # Collect the state after every clock edge and every change of en
    state = {**cleared(), **(initial or {})} if high("en", time[0]) else cleared()
    changes = [(-np.inf, dict(state))]
    events = [(float(when), int(index), "rise" if up else "fall", "clk")
              for when, index, up in zip(*sample["clk"])]
    events += [(float(when), int(index), "rise" if up else "fall", "en") for when, index, up in zip(*sample["en"])]
    enabled = bool(high("en", time[0]))
    for when, index, kind, net in sorted(events):
        if net == "en":
            enabled = kind == "rise"
            state = cleared()
            changes.append((when + delay if kind == "fall" else when, dict(state)))
            continue
        if not enabled:
            continue
        before = min(when - SAMPLE_MARGIN, time[index])
        state = RULES[kind](state, {name: high(name, before) for name in INPUTS})
        changes.append((when + delay, dict(state)))

    # Hold each state from its change to the next
    changes.sort(key=lambda change: change[0])
    times = np.array([when for when, _ in changes])
    position = np.searchsorted(times, time, side="right") - 1
    return {name: high_level * np.array([values[name] for _, values in changes], dtype=float)[position]
            for name in FLOPS}


def ideal_vectors(vectors, initial=None, delay=FLOP_DELAY):
    """A copy of a run's vectors with the 16 flop vectors replaced by ideal ones."""
    for name in ("clk", "en", *INPUTS):
        if NETS[name] not in vectors:
            raise ReplayError(f"vector {NETS[name]} is missing")
    flops = ideal_flops(vectors["time"], *(vectors[NETS[name]] for name in ("clk", "en", "below", "sel0", "sel1")),
                        initial=initial, delay=delay)
    result = dict(vectors)
    result.update({NETS[name]: trace for name, trace in flops.items()})
    return result
