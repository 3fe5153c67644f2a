#!/usr/bin/env python3
"""Write benches/threshold.sp, the initial state of the rail at the comparator threshold."""

import os

# Start just under the trip (4.949 to 4.952 V), so that one burst fires at once at every corner
RAIL_START = 4.945
UNITS = 33
TAP_UNIT = 8
OFF_OUTPUTS = (1, 2, 3, 4)


def main():
    names = ["v(xdut.tap)" if k == TAP_UNIT else f"v(xdut.xdiv.n{k})" for k in range(1, UNITS)]
    values = [(name, RAIL_START * k / UNITS) for k, name in enumerate(names, start=1)]
    lines = [
        "* budboost rail at the comparator threshold",
        "* Written by benches/threshold.py",
        "",
        "* Set the rail just under the trip, and the divider ladder and the tap to its fractions",
        f".ic v(rail)={RAIL_START}",
    ]
    for start in range(0, len(values), 4):
        lines.append(".ic " + " ".join(f"{name}={value:.4f}" for name, value in values[start:start + 4]))
    lines += [
        "",
        "* Set the pump nodes near their stopped state, before phase B rises with the supplies",
        ".ic v(xdut.xpump.n1)={vddh-0.35} v(xdut.xpump.n2)={vddh-0.85} v(xdut.xpump.n3)={vddh+0.6}",
        "",
        "* Set the drivers of outputs 1 to 4 off, with their pull-up gates at the rail",
        "* From 0 V the pull-ups would charge the off loads from the reservoir while the supplies ramp.",
    ]
    for output in OFF_OUTPUTS:
        lines.append(f".ic v(xdut.xdrv{output}.shift_b)={RAIL_START} v(xdut.xdrv{output}.pu_gate)={RAIL_START}")
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "threshold.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
