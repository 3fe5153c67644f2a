#!/usr/bin/env python3
"""Write benches/threshold.sp, the initial state of the rail at the comparator threshold."""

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


def rail_lines(title, code=0):
    start = rail_start(code)
    values = [(f"v({name})", start * share) for name, share in ladder(code)]
    lines = [
        f"* {title}",
        "* Written by benches/threshold.py",
        "",
        f"* Set the rail just under the trip of code {code:02b}, and the divider ladder and the tap to their shares",
        f".ic v(rail)={start}",
    ]
    for start in range(0, len(values), 4):
        lines.append(".ic " + " ".join(f"{name}={value:.4f}" for name, value in values[start:start + 4]))
    lines += [
        "",
        "* Set the pump nodes near their stopped state, before phase B rises with the supplies",
        ".ic v(xdut.xpump.n1)={vddh-0.35} v(xdut.xpump.n2)={vddh-0.85} v(xdut.xpump.n3)={vddh+0.6}",
    ]
    return lines


def write(name, lines):
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), name)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {path}")


def main():
    # Every driver off, because en is low while the supplies ramp and every output is off until it rises
    lines = rail_lines("budboost rail at the comparator threshold")
    lines += [
        "",
        "* Set every driver off, with its pull-up gate at the rail",
        "* From 0 V the pull-ups would charge the off loads from the reservoir while the supplies ramp.",
    ]
    for output in range(OUTPUTS):
        lines.append(f".ic v(xdut.xdrv{output}.shift_b)={rail_start(0)} v(xdut.xdrv{output}.pu_gate)={rail_start(0)}")
    write("threshold.sp", lines)


if __name__ == "__main__":
    main()
