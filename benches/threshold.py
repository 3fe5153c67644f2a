#!/usr/bin/env python3
"""Write the initial states of the benches that start the rail at the comparator threshold."""

import os

# Start 5 mV under the trip (the 5.0 V trip is 4.949 to 4.952 V), so that one burst fires at once at every corner
LEVELS = (5.0, 4.5, 4.0, 3.5)
TRIP_SHARE = 0.99
START_UNDER = 0.005
UNITS = 33
TAP_UNIT = 8

# Level segments under the lower leg in ladder units, each named by its top node, from the top, with the lowest
# code at which no switch shorts it
SEGMENTS = (("lower", 1.2166, 1), ("seg1", 1.6530, 2), ("seg2", 2.3754, 3))

OUTPUTS = 5

# Codes of the level bench, which takes its code from .param code
LEVEL_CODES = (1, 2)


def rail_start(code):
    return round(TRIP_SHARE * LEVELS[code] - START_UNDER, 4)


def ladder(code):
    """Every ladder node with its share of the rail at a code, from the bottom."""
    heights = []
    height = 0.0
    for name, units, active_from in reversed(SEGMENTS):
        if code >= active_from:
            height += units
        heights.append((f"xdut.xdiv.{name}", height))
    names = ["xdut.tap" if k == TAP_UNIT else f"xdut.xdiv.n{k}" for k in range(1, UNITS)]
    heights += [(name, height + k) for k, name in enumerate(names, start=1)]
    total = height + UNITS
    return [(name, value / total) for name, value in heights]


def pick(values):
    """A fixed value, or a choice on the deck's code where the value differs between codes."""
    if len(set(values.values())) == 1:
        return next(iter(values.values()))
    codes = sorted(values)
    text = values[codes[-1]]
    for code in reversed(codes[:-1]):
        text = f"code=={code} ? {values[code]} : {text}"
    return "{" + text + "}"


def initial_state(codes, loads_on=()):
    """.ic lines of the rail, the ladder, the pump and the drivers for one code or a choice of codes.

    Every driver starts off with its pull-up gate at the rail, because en is low while the supplies ramp. The
    loads of the outputs in loads_on, which the bench holds on from the start, start at the rail, so that they
    need little charge when en rises.
    """
    starts = {code: f"{rail_start(code)}" for code in codes}
    rail = pick(starts)
    shares = [dict(ladder(code)) for code in codes]
    nodes = [(name, pick({code: f"{share[name] * rail_start(code):.4f}" for code, share in zip(codes, shares)}))
             for name, _ in ladder(codes[0])]
    lines = [
        f".ic v(rail)={rail}",
    ]
    group = 4 if len(codes) == 1 else 2
    for first in range(0, len(nodes), group):
        lines.append(".ic " + " ".join(f"v({name})={value}" for name, value in nodes[first:first + group]))
    lines += [
        "",
        "* Set the pump nodes near their stopped state, before phase B rises with the supplies",
        ".ic v(xdut.xpump.n1)={vddh-0.35} v(xdut.xpump.n2)={vddh-0.85} v(xdut.xpump.n3)={vddh+0.6}",
        "",
        "* Set every driver off, with its pull-up gate at the rail",
        "* From 0 V the pull-ups would charge the off loads from the reservoir while the supplies ramp.",
    ]
    for output in range(OUTPUTS):
        lines.append(f".ic v(xdut.xdrv{output}.shift_b)={rail} v(xdut.xdrv{output}.pu_gate)={rail}")
    if loads_on:
        lines += [
            "",
            "* Start the loads of the outputs that are on at the rail",
            "* Their drivers pull them down only while en is low, so little of their charge comes from the rail.",
            ".ic " + " ".join(f"v(load{output})={rail}" for output in loads_on),
        ]
    return lines


def header(title, what):
    return [f"* {title}", "* Written by benches/threshold.py", "", what]


def write(name, lines):
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), name)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {path}")


def main():
    # Every load at 0 V, for the benches whose outputs switch on during the run
    write("threshold.sp", header("budboost rail at the comparator threshold",
                                 "* Set the rail just under the trip of code 00, and the divider ladder and the tap "
                                 "to their shares") + initial_state((0,)))

    # Every load at the rail, for the benches that hold all five outputs on from the start
    write("threshold_on.sp", header("budboost rail at the comparator threshold, five outputs on",
                                    "* Set the rail just under the trip of code 00, and the divider ladder and the "
                                    "tap to their shares") + initial_state((0,), range(OUTPUTS)))

    # Loads of outputs 1 to 4 at the rail, for the five-output bench, which switches output 0 on later
    write("threshold_others.sp", header("budboost rail at the comparator threshold, outputs 1 to 4 on",
                                        "* Set the rail just under the trip of code 00, and the divider ladder and "
                                        "the tap to their shares") + initial_state((0,), range(1, OUTPUTS)))

    # The level bench at the code of its .param code
    write("threshold_level.sp", header("budboost rail at the threshold of the level bench's code, five outputs on",
                                       "* Set the rail just under the trip of the code, and the divider ladder and "
                                       "the tap to their shares at that code") + initial_state(LEVEL_CODES,
                                                                                                range(OUTPUTS)))


if __name__ == "__main__":
    main()
