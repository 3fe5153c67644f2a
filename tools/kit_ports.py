#!/usr/bin/env python3
"""Kit port order for Yosys SPICE"""

import argparse
import os
import re
import sys

SUPPLY_PINS = {"VGND": "vss", "VNB": "vss", "VPWR": "vdd", "VPB": "vdd"}
SUPPLY_PORTS = ["vdd", "vss"]

# write_spice names the constant 1 and 0 nets Vdd and Vss unless -pos or -neg is given.
CONSTANT_NETS = {"Vdd": "vdd", "Vss": "vss"}

BUS_BIT = re.compile(r"^(\w+)(?:\.(\d+)|\[(\d+)\])$")
JUMPER = re.compile(r"^V\S*\s+(\S+)\s+(\S+)\s+DC\s+0$", re.IGNORECASE)
MODULE = re.compile(r"\bmodule\s+(\S+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", re.DOTALL)
DECLARATION = re.compile(r"\b(input|output|inout)\s+(\[[^\]]*\]\s*)?(\w+)\s*;")


class NetlistError(Exception):
    pass


def log(message):
    print(f"kit_ports: {message}", flush=True)


def read_lines(path):
    if not os.path.isfile(path):
        raise NetlistError(f"{path}: no such file")
    with open(path, encoding="utf-8") as handle:
        return handle.read().splitlines()


def join_continuations(lines):
    joined = []
    for number, line in enumerate(lines, start=1):
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number, line))
    return joined


def read_kit_ports(path):
    ports = {}
    for _, line in join_continuations(read_lines(path)):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            ports[fields[1]] = fields[2:]
    if not ports:
        raise NetlistError(f"{path}: no .subckt lines")
    log(f"read {len(ports)} kit subcircuits from {path}")
    return ports


def read_yosys_ports(path):
    text = "\n".join(read_lines(path))
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", "", text)
    ports = {}
    for match in MODULE.finditer(text):
        name, header, body = match.groups()
        order = [port.strip() for port in header.split(",") if port.strip()]
        directions = {}
        for declaration in DECLARATION.finditer(body):
            direction, width, port = declaration.groups()
            if width:
                raise NetlistError(f"{path}: port {port} of {name} is a bus, which is not handled")
            directions[port] = direction
        for port in order:
            if port not in directions:
                raise NetlistError(f"{path}: port {port} of {name} has no direction")
        ports[name] = [(port, directions[port]) for port in order]
    if not ports:
        raise NetlistError(f"{path}: no module headers")
    log(f"read the Yosys port order of {len(ports)} cells from {path}")
    return ports


def read_yosys_netlist(path):
    name = None
    ports = None
    instances = []
    jumpers = []
    ended = False
    for number, line in enumerate(read_lines(path), start=1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        fields = text.split()
        keyword = fields[0].lower()
        where = f"{path}:{number}"
        if keyword == ".subckt":
            if name is not None:
                raise NetlistError(f"{where}: second .subckt, only one module is handled")
            if len(fields) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            name, ports = fields[1], fields[2:]
        elif keyword == ".ends":
            if name is None or ended:
                raise NetlistError(f"{where}: .ends without .subckt")
            ended = True
        elif name is None:
            raise NetlistError(f"{where}: no .subckt line before {fields[0]} (was write_spice run with -top?)")
        elif ended:
            raise NetlistError(f"{where}: line after .ends: {text}")
        elif keyword.startswith("x") and len(fields) >= 3:
            instances.append((fields[0], fields[1:-1], fields[-1], where))
        elif JUMPER.match(text):
            jumpers.append(JUMPER.match(text).groups() + (where,))
        else:
            raise NetlistError(f"{where}: cannot parse: {text}")
    if name is None:
        raise NetlistError(f"{path}: no .subckt line")
    if not ended:
        raise NetlistError(f"{path}: no .ends line")
    if not instances:
        raise NetlistError(f"{path}: no cell instances")
    log(f"read {len(instances)} instances and {len(jumpers)} jumpers of {name} from {path}")
    return name, ports, instances, jumpers


def check_net_names(ports, instances, jumpers):
    nets = set(ports)
    for _, pins, _, _ in instances:
        nets.update(pins)
    for first, second, _ in jumpers:
        nets.update((first, second))
    for net in nets:
        if net.lower() in SUPPLY_PORTS and net not in CONSTANT_NETS:
            raise NetlistError(f"net {net} would short to the supply port {net.lower()}")
        if renamed(net) != net and renamed(net) in nets:
            raise NetlistError(f"net {net} cannot be renamed {renamed(net)}, which is taken")

    # Refuse two renamed nets that meet, such as state.10 and state1.0
    first_of = {}
    for net in sorted(nets):
        if renamed(net) != net and renamed(net) in first_of:
            raise NetlistError(f"nets {first_of[renamed(net)]} and {net} would both be renamed {renamed(net)}")
        first_of.setdefault(renamed(net), net)
    for port in ports:
        if port in CONSTANT_NETS:
            raise NetlistError(f"port {port} has the name of a constant net")


def resolve_jumpers(ports, jumpers):
    # Merge jumpered nets, because a 0 V source between them is no kit device.
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for first, second, _ in jumpers:
        parent.setdefault(first, first)
        parent.setdefault(second, second)
        parent[find(second)] = find(first)

    groups = {}
    for net in parent:
        groups.setdefault(find(net), set()).add(net)

    alias = {}
    for root, members in groups.items():
        fixed = sorted(net for net in members if net in ports or net in CONSTANT_NETS)
        if len(fixed) > 1:
            raise NetlistError(f"nets {', '.join(fixed)} are joined by jumpers, so a buffer or tie cell is needed")
        target = fixed[0] if fixed else root
        for net in members:
            alias[net] = target
    return alias


def bus_bit(net):
    """Name a bus bit as the bus with its index, tap_sel.0 as tap_sel0, because a dot in a node name reads as
    a level of the SPICE hierarchy."""
    match = BUS_BIT.match(net)
    return f"{match.group(1)}{match.group(2) or match.group(3)}" if match else net


def renamed(net):
    """A net's name in the kit netlist, before jumpers are merged."""
    net = bus_bit(net)

    # Rename bare numbers, because node 0 is the global ground in SPICE.
    if net.isdigit():
        return f"net{net}"
    return net


def kit_net(net, alias):
    net = alias.get(net, net)
    if net in CONSTANT_NETS:
        return CONSTANT_NETS[net]
    return renamed(net)


def map_instance(instance, yosys_ports, kit_ports, alias):
    name, pins, cell, where = instance
    if cell not in yosys_ports:
        raise NetlistError(f"{where}: {name} is a {cell}, which has no Yosys port order")
    if cell not in kit_ports:
        raise NetlistError(f"{where}: {name} is a {cell}, which is not a kit cell")

    order = yosys_ports[cell]
    if len(pins) != len(order):
        raise NetlistError(f"{where}: {name} has {len(pins)} pins, Yosys's {cell} has {len(order)}")

    nets = {}
    for (pin, direction), net in zip(order, pins):
        if net.startswith("_NC") and direction != "output":
            raise NetlistError(f"{where}: {direction} {pin} of {name} is not connected")
        nets[pin] = net

    supplies = sorted(set(nets) & set(SUPPLY_PINS))
    if supplies:
        raise NetlistError(f"{where}: supply pin {', '.join(supplies)} of {name} has a net in the Yosys netlist")
    unknown = sorted(set(nets) - set(kit_ports[cell]))
    if unknown:
        raise NetlistError(f"{where}: pin {', '.join(unknown)} of {name} is not a pin of the kit's {cell}")

    ordered = []
    for pin in kit_ports[cell]:
        if pin in SUPPLY_PINS:
            ordered.append(SUPPLY_PINS[pin])
        elif pin in nets:
            net = nets[pin]
            if alias.get(net, net) in CONSTANT_NETS:
                log(f"{name} {pin} is tied to {kit_net(net, alias)} by a constant net")
            ordered.append(kit_net(net, alias))
        else:
            raise NetlistError(f"{where}: {name} has no net for pin {pin} of the kit's {cell}")
    return f"{name} {' '.join(ordered)} {cell}"


def convert(netlist_path, cells_path, kit_path, output_path, expected_ports=None):
    # Remove the old output, so a failed run leaves none behind.
    if os.path.exists(output_path):
        os.remove(output_path)

    kit_ports = read_kit_ports(kit_path)
    yosys_ports = read_yosys_ports(cells_path)
    name, ports, instances, jumpers = read_yosys_netlist(netlist_path)

    # Check the interface
    check_net_names(ports, instances, jumpers)
    alias = resolve_jumpers(ports, jumpers)
    ports = [bus_bit(port) for port in ports]
    if expected_ports is not None and ports != expected_ports:
        raise NetlistError(f"{name} ports are {' '.join(ports)}, expected {' '.join(expected_ports)}")

    # Map every instance
    lines = [map_instance(instance, yosys_ports, kit_ports, alias) for instance in instances]

    # Write the netlist
    directory = os.path.dirname(output_path)
    if directory:
        os.makedirs(directory, exist_ok=True)
    with open(output_path, "w", encoding="utf-8") as handle:
        handle.write(f"* {name} in kit cell port order\n")
        handle.write(f".subckt {name} {' '.join(ports + SUPPLY_PORTS)}\n")
        handle.write("\n".join(lines) + "\n")
        handle.write(f".ends {name}\n")
    log(f"wrote {len(lines)} cells of {name} to {output_path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rewrite a Yosys SPICE netlist in the kit's cell port order.")
    parser.add_argument("netlist", help="write_spice output")
    parser.add_argument("cells", help="write_verilog -blackboxes output of the cells used")
    parser.add_argument("kit", help="kit cell SPICE, sky130_fd_sc_hd.spice")
    parser.add_argument("-o", "--output", required=True, help="netlist to write")
    parser.add_argument("--ports", help="expected subcircuit ports in order, before vdd vss")
    args = parser.parse_args(argv)

    try:
        expected = args.ports.split() if args.ports else None
        convert(args.netlist, args.cells, args.kit, args.output, expected)
    except NetlistError as error:
        print(f"kit_ports: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
