#!/usr/bin/env python3
"""Device stress of one ngspice run."""

import argparse
import os
import re
import sys

import numpy as np

KIT_MOS = re.compile(r"^sky130_fd_pr__(special_)?[np]fet_\w+$")
KIT_DEVICE = re.compile(r"^sky130_fd_pr__\w+$")
KIT_CELL = re.compile(r"^sky130_fd_sc_\w+$")
GROUND = {"0", "gnd", "vss!"}

# Nets of the bench that bias a body, and the supplies that must be up before junctions are judged
BODY_NETS = ("0", "vdd", "vddh", "rail")
SUPPLY_NETS = ("vdd", "vddh")
SUPPLY_BAND = 0.05


class StressError(Exception):
    pass


def logical_lines(path, kit_root, seen=None):
    """Read a deck, join continuations and follow the project's includes."""
    top_deck = seen is None
    seen = seen if seen is not None else set()
    real = os.path.realpath(path)
    if real in seen:
        return []
    seen.add(real)
    if not os.path.isfile(path):
        raise StressError(f"missing netlist file {path}")
    folder = os.path.dirname(path)
    lines = []
    in_control = False
    with open(path, encoding="utf-8", errors="replace") as handle:
        raw = handle.read().splitlines()

    # Skip the title line of the top deck only
    for text in raw[1 if top_deck else 0:]:
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        low = stripped.lower()
        if low.startswith(".control"):
            in_control = True
            continue
        if low.startswith(".endc"):
            in_control = False
            continue
        if in_control:
            continue
        text = re.split(r"\s[$;]", " " + stripped, maxsplit=1)[0].strip()
        low = text.lower()
        if not low:
            continue
        if low.startswith("+"):
            if not lines:
                raise StressError(f"continuation with nothing before it in {path}")
            lines[-1] += " " + low[1:].strip()
            continue
        if low.startswith((".include", ".inc ")):
            # Keep the path's own case, because file names are case-sensitive
            target = text.split(None, 1)[1].strip().strip("'\"")
            if not os.path.isabs(target):
                target = os.path.join(folder, target)
            if kit_root and os.path.realpath(target).startswith(kit_root):
                continue
            lines.extend(logical_lines(target, kit_root, seen))
            continue
        if low.startswith(".lib"):
            continue
        lines.append(low)
    return lines


def split_subckts(lines):
    subckts = {}
    top = []
    current = None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise StressError(f"nested .subckt {words[1]}")
            ports = [w for w in words[2:] if "=" not in w and w != "params:"]
            current = (words[1], ports, [])
            continue
        if words[0] == ".ends":
            if current is None:
                raise StressError(".ends without .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
            continue
        (current[2] if current is not None else top).append(line)
    if current is not None:
        raise StressError(f".subckt {current[0]} has no .ends")
    return subckts, top


def instance_parts(line):
    words = line.split()
    cut = len(words)
    for index, word in enumerate(words[1:], start=1):
        if "=" in word:
            cut = index
            break
    words = words[:cut]
    if len(words) < 3:
        raise StressError(f"cannot read instance line: {line}")
    return words[0], words[1:-1], words[-1]


def flatten(subckts, lines, prefix="", nodes=None, detail=False, in_cell=False):
    """Return (instance path, [d, g, s, b]) for every MOS in the deck.

    With detail, each entry also carries the device's model and whether it lies inside a kit cell.
    """
    nodes = nodes or {}

    def net(name):
        if name in GROUND:
            return "0"
        if name in nodes:
            return nodes[name]
        return prefix + name

    devices = []
    for line in lines:
        kind = line[0]
        if kind == ".":
            continue
        if kind == "x":
            name, pins, model = instance_parts(line)
            if KIT_MOS.match(model):
                if len(pins) != 4:
                    raise StressError(f"MOS {prefix}{name} has {len(pins)} pins")
                entry = (prefix + name, [net(p) for p in pins])
                devices.append(entry + (model, in_cell) if detail else entry)
            elif model in subckts:
                ports, body = subckts[model]
                if len(ports) != len(pins):
                    raise StressError(f"{prefix}{name}: {len(pins)} pins for {model} of {len(ports)}")
                inner = {port: net(pin) for port, pin in zip(ports, pins)}
                devices.extend(flatten(subckts, body, prefix + name + ".", inner, detail,
                                       in_cell or bool(KIT_CELL.match(model))))
            elif KIT_DEVICE.match(model):
                continue
            else:
                raise StressError(f"{prefix}{name}: unknown subcircuit {model}")
        elif kind == "m":
            words = line.split()
            if len(words) < 6:
                raise StressError(f"cannot read MOS line: {line}")
            entry = (prefix + words[0], [net(p) for p in words[1:5]])
            devices.append(entry + (words[5], in_cell) if detail else entry)
    return devices


def read_raw(path):
    """Read an ngspice raw file, binary or ASCII, of real vectors."""
    if not os.path.isfile(path):
        raise StressError(f"missing raw file {path}")
    with open(path, "rb") as handle:
        data = handle.read()
    names = []
    count = points = None
    offset = 0
    body = None
    while offset < len(data):
        end = data.find(b"\n", offset)
        if end < 0:
            raise StressError(f"{path}: header ends early")
        line = data[offset:end].decode("ascii", errors="replace")
        offset = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "flags" and "complex" in line.lower():
            raise StressError(f"{path}: complex data")
        if key == "no. variables":
            count = int(line.split(":", 1)[1])
        elif key == "no. points":
            points = int(line.split(":", 1)[1])
        elif key == "variables":
            if count is None:
                raise StressError(f"{path}: variables before their count")
            for _ in range(count):
                end = data.find(b"\n", offset)
                words = data[offset:end].decode("ascii", errors="replace").split()
                offset = end + 1
                if len(words) < 3:
                    raise StressError(f"{path}: garbled variable line")
                names.append(words[1].lower())
        elif key in ("binary", "values"):
            body = key
            break
    if body is None or count is None or points is None or len(names) != count:
        raise StressError(f"{path}: not an ngspice raw file")
    if body == "binary":
        need = count * points * 8
        block = data[offset:offset + need]
        if len(block) != need:
            raise StressError(f"{path}: {len(block)} bytes of data, {need} expected")
        table = np.frombuffer(block, dtype="<f8").reshape(points, count)
    else:
        numbers = data[offset:].decode("ascii", errors="replace").split()
        try:
            values = []
            index = 0
            for _ in range(points):
                int(numbers[index])
                values.append([float(v) for v in numbers[index + 1:index + 1 + count]])
                index += 1 + count
            table = np.array(values)
        except (IndexError, ValueError) as error:
            raise StressError(f"{path}: garbled values ({error})") from None
        if table.shape != (points, count):
            raise StressError(f"{path}: short values")
    if not np.all(np.isfinite(table)):
        raise StressError(f"{path}: values that are not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def node_voltage(vectors, node, length):
    if node == "0":
        return np.zeros(length)
    key = f"v({node})"
    if key in vectors:
        return vectors[key]
    if node in vectors:
        return vectors[node]
    raise StressError(f"node {node} is not in the raw file")


def stress(devices, vectors):
    """Largest gate-to-terminal and drain-to-source magnitudes over every MOS."""
    if not devices:
        raise StressError("no MOS device in the netlist")
    length = len(vectors.get("time", []))
    if length == 0:
        raise StressError("raw file has no time vector")
    worst_gate = (-1.0, "", "")
    worst_drain = (-1.0, "")
    for name, (drain, gate, source, body) in devices:
        vd, vg, vs, vb = (node_voltage(vectors, n, length) for n in (drain, gate, source, body))
        for label, other in (("gd", vd), ("gs", vs), ("gb", vb)):
            peak = float(np.max(np.abs(vg - other)))
            if peak > worst_gate[0]:
                worst_gate = (peak, name, label)
        peak = float(np.max(np.abs(vd - vs)))
        if peak > worst_drain[0]:
            worst_drain = (peak, name)
    return worst_gate, worst_drain


def supplies_up(vectors, supplies=SUPPLY_NETS):
    """First sample from which every supply stays within 5% of its final value."""
    length = len(vectors.get("time", []))
    if length == 0:
        raise StressError("raw file has no time vector")
    start = 0
    for name in supplies:
        value = node_voltage(vectors, name, length)
        final = value[-1]
        if final <= 0:
            raise StressError(f"supply {name} ends at {final:.3g} V")
        outside = np.nonzero(np.abs(value - final) > SUPPLY_BAND * final)[0]
        if outside.size:
            start = max(start, int(outside[-1]) + 1)
    if start >= length:
        raise StressError("the supplies never settle within 5% of their final values")
    return start


def junction_forward(devices, vectors, body_nets=BODY_NETS, supplies=SUPPLY_NETS):
    """Largest forward bias of a drain or source junction, over devices and over kit cells apart.

    devices come from flatten(..., detail=True). Only a MOS whose body is one of body_nets counts, and not
    one whose body is tied to its own gate (a diode-connected transfer device in its own well). An nMOS
    junction is forward-biased by body less terminal, a pMOS junction by terminal less body. Each worst is
    (volts, device, terminal net, time) and reads 0 V where no junction is forward-biased.
    """
    if not devices:
        raise StressError("no MOS device in the netlist")
    start = supplies_up(vectors, supplies)
    length = len(vectors["time"])
    time = vectors["time"][start:]
    worst = {False: (0.0, "", "", float(time[0])), True: (0.0, "", "", float(time[0]))}
    judged = 0
    for name, (drain, gate, source, body), model, in_cell in devices:
        if body not in body_nets or body == gate:
            continue
        judged += 1
        sign = 1.0 if "nfet" in model else -1.0
        vb = node_voltage(vectors, body, length)[start:]
        for terminal in (drain, source):
            if terminal == body:
                continue
            forward = sign * (vb - node_voltage(vectors, terminal, length)[start:])
            index = int(np.argmax(forward))
            if forward[index] > worst[in_cell][0]:
                worst[in_cell] = (float(forward[index]), name, terminal, float(time[index]))
    if judged == 0:
        raise StressError("no MOS with its body on a supply net")
    return judged, worst[False], worst[True]


def deck_junctions(deck, vectors, kit_root):
    """Junction forward bias of every MOS that a deck instantiates, from the run's vectors."""
    subckts, top = split_subckts(logical_lines(deck, kit_root))
    return junction_forward(flatten(subckts, top, detail=True), vectors)


def report_junctions(judged, own, cells):
    for label, (volts, name, terminal, when) in (("junction_forward", own), ("junction_forward_cells", cells)):
        where = f"{name} at {terminal}, {when * 1e6:.4f} us" if name else "none forward-biased"
        print(f"{label} over {judged} MOS devices with a supply body: {where}")
    print(f"junction_forward = {own[0]:.4f}")
    print(f"junction_forward_cells = {cells[0]:.4f}")


def deck_stress(deck, vectors, kit_root):
    """Stress of every MOS that a deck instantiates, from the run's vectors."""
    subckts, top = split_subckts(logical_lines(deck, kit_root))
    devices = flatten(subckts, top)
    return len(devices), stress(devices, vectors)


def report(count, worst):
    (gate, gate_name, pair), (drain, drain_name) = worst
    print(f"stress over {count} MOS devices: gate worst {gate_name} ({pair}), drain worst {drain_name}")
    print(f"gate_stress = {gate:.4f}")
    print(f"drain_stress = {drain:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="largest MOS voltages of a run")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    parser.add_argument("--deck", default="run.sp")
    parser.add_argument("--raw", default="stress.raw")
    args = parser.parse_args(argv)
    if not args.dir:
        print("stress: no run folder (SIGNOFF_DIR unset)", file=sys.stderr)
        return 2
    kit_root = os.path.realpath(os.environ.get("PDK_ROOT", "/opt/pdk"))
    try:
        vectors = read_raw(os.path.join(args.dir, args.raw))
        count, worst = deck_stress(os.path.join(args.dir, args.deck), vectors, kit_root)
        junctions = deck_junctions(os.path.join(args.dir, args.deck), vectors, kit_root)
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    report(count, worst)
    report_junctions(*junctions)
    return 0


if __name__ == "__main__":
    sys.exit(main())
