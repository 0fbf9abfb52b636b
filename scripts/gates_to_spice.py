#!/usr/bin/env python3
import argparse
import re
import sys

SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
PORTS = ["VDD", "VSS", "CLK", "RST_N", "PD", "CMP_H", "CMP_L", "P_S", "P1", "P2",
         "P3", "P4", "UP", "DN", "PD_A"] + [f"CODE{n}" for n in range(9, -1, -1)] + ["DRDY"]
CAP_UNITS = {"PF": 1e-12, "FF": 1e-15}


class NetlistError(ValueError):
    pass


# KIT CELLS
# A cell whose subcircuit holds no device (fill, tap) is physical only.
def read_cells(path):
    cells = {}
    name = None
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt" and len(fields) > 2:
                name = fields[1]
                cells[name] = {"ports": fields[2:], "devices": 0}
            elif keyword == ".ends":
                name = None
            elif name and keyword[0] in "xm":
                cells[name]["devices"] += 1
    if not cells:
        raise NetlistError(f"no subcircuits in {path}")
    return cells


def spice_net(name):
    name = name.strip().lstrip("\\").strip()
    if not name:
        raise NetlistError("empty net name")
    if re.fullmatch(r"\d*'[bBhHdD][0-9a-fA-FxXzZ]+", name):
        raise NetlistError(f"constant {name} on a cell pin, tie cells expected")
    match = re.fullmatch(r"code\[(\d+)\]", name)
    if match:
        return f"CODE{match.group(1)}"
    if name.upper() in PORTS:
        return name.upper()
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", name)


# VERILOG NETLIST
def read_ports(text):
    ports = []
    pattern = re.compile(r"^\s*(?:input|output|inout)\s+(?:wire\s+)?(?:\[(\d+):(\d+)\])?(.+?);",
                         re.M)
    for high, low, names in pattern.findall(text):
        for name in names.split(","):
            name = name.strip().lstrip("\\").strip()
            if high:
                step = 1 if int(high) >= int(low) else -1
                ports += [f"{name}[{n}]" for n in range(int(low), int(high) + step, step)]
            else:
                ports.append(name)
    return ports


def read_instances(text):
    pattern = re.compile(r"(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", re.S)
    instances = []
    for cell, name, body in pattern.findall(text):
        pins = dict(re.findall(r"\.(\w+)\(\s*(.*?)\s*\)\s*(?:,|$)", body.strip(), re.S))
        instances.append((cell, name.lstrip("\\"), pins))
    if not instances:
        raise NetlistError("no cell instances found")
    return instances


def check_ports(text):
    found = sorted(spice_net(name) for name in read_ports(text))
    wanted = sorted(PORTS[2:])
    if found != wanted:
        raise NetlistError(f"ports {' '.join(found)} do not match {' '.join(wanted)}")


def instance_lines(instances, cells):
    lines = []
    left_out = 0
    for cell, name, pins in instances:
        if cell not in cells:
            raise NetlistError(f"cell {cell} ({name}) is not in the kit's cell netlist")
        if cells[cell]["devices"] == 0:
            left_out += 1
            continue
        if not pins and set(cells[cell]["ports"]) - set(SUPPLY):
            raise NetlistError(f"no pins read for {name}")
        unknown = set(pins) - set(cells[cell]["ports"])
        if unknown:
            raise NetlistError(f"{name} connects pins {sorted(unknown)} that {cell} lacks")
        nodes = []
        for pin in cells[cell]["ports"]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pins.get(pin):
                nodes.append(spice_net(pins[pin]))
            else:
                nodes.append(f"n_open_{re.sub(r'[^A-Za-z0-9_]', '_', name)}_{pin}")
        lines.append(f"X{re.sub(r'[^A-Za-z0-9_]', '_', name)} {' '.join(nodes)} {cell}")
    return lines, left_out


# SPEF
# Each net's capacitance to ground is lumped on one node, and each coupling becomes a
# capacitor between the two nets. The wire resistance is left out. A coupling may be listed
# under both of its nets, so each pair of nodes is taken once.
def unescape(name):
    return name.replace("\\", "")


def read_spef(text, known_nets):
    unit = re.search(r"^\*C_UNIT\s+([\d.]+)\s+(\w+)", text, re.M)
    if not unit or unit.group(2).upper() not in CAP_UNITS:
        raise NetlistError("the SPEF gives no capacitance unit")
    scale = float(unit.group(1)) * CAP_UNITS[unit.group(2).upper()]
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$",
                            text.split("*NAME_MAP", 1)[1].split("*PORTS", 1)[0]
                            if "*NAME_MAP" in text else "", re.M))

    def resolve(token):
        return unescape(names.get(token, token))

    sections = re.findall(r"^\*D_NET\s+(\S+)\s+\S+\s*$(.*?)^\*END\s*$", text, re.M | re.S)
    if not sections:
        raise NetlistError("the SPEF holds no net")

    # Pins of instances name no net, so each is looked up in the connections of every net.
    net_of = {}
    for net, body in sections:
        node_net = spice_net(resolve(net))
        if node_net not in known_nets:
            raise NetlistError(f"SPEF net {resolve(net)} is not in the netlist")
        connections = body.split("*CONN", 1)[1].split("*CAP", 1)[0] if "*CONN" in body else ""
        for kind, node in re.findall(r"^\*([IP])\s+(\S+)", connections, re.M):
            net_of[node] = node_net
        net_of[net] = node_net

    def node_net(node):
        net = node.rsplit(":", 1)[0] if ":" in node and node.rsplit(":", 1)[0] in net_of \
            else node
        if net not in net_of:
            raise NetlistError(f"SPEF node {node} belongs to no net")
        return net_of[net]

    ground = {}
    couplings = {}
    for net, body in sections:
        if "*CAP" not in body:
            continue
        caps = body.split("*CAP", 1)[1].split("*RES", 1)[0]
        for line in caps.strip().splitlines():
            fields = line.split()
            if len(fields) == 3:
                name = node_net(fields[1])
                ground[name] = ground.get(name, 0.0) + float(fields[2]) * scale
            elif len(fields) == 4:
                couplings[tuple(sorted(fields[1:3]))] = float(fields[3]) * scale
            else:
                raise NetlistError(f"unreadable SPEF capacitor line: {line.strip()}")

    coupling = {}
    for nodes, value in couplings.items():
        pair = tuple(sorted(node_net(node) for node in nodes))
        if pair[0] != pair[1]:
            coupling[pair] = coupling.get(pair, 0.0) + value
    return ground, coupling


def capacitor_lines(ground, coupling):
    lines = []
    for net, value in sorted(ground.items()):
        if value > 0:
            lines.append(f"Cw{len(lines)} {net} VSS {value:.4e}")
    for (first, second), value in sorted(coupling.items()):
        if value > 0:
            lines.append(f"Cc{len(lines)} {first} {second} {value:.4e}")
    return lines


def convert(netlist_text, cells, spef_text=None, source="netlist"):
    instances = read_instances(netlist_text)
    assigns = re.findall(r"^\s*assign\s+(.+?)\s*=\s*(.+?)\s*;", netlist_text, re.M)
    if assigns:
        raise NetlistError(f"unexpected assign: {assigns[0]}")
    check_ports(netlist_text)
    body, left_out = instance_lines(instances, cells)
    lines = [f"* Generated by scripts/gates_to_spice.py from {source}",
             f"* {len(body)} cells, {left_out} physical-only cells left out",
             ".subckt ctrl " + " ".join(PORTS)] + body
    if spef_text is not None:
        nets = {node for line in body for node in line.split()[1:-1]}
        ground, coupling = read_spef(spef_text, nets)
        lines += capacitor_lines(ground, coupling)
    return lines + [".ends", ""], len(body), left_out


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("cells")
    parser.add_argument("output")
    parser.add_argument("--spef", help="wire capacitances of the routed netlist")
    args = parser.parse_args()

    try:
        cells = read_cells(args.cells)
        with open(args.netlist) as handle:
            text = handle.read()
        spef = None
        if args.spef:
            with open(args.spef) as handle:
                spef = handle.read()
        lines, count, left_out = convert(text, cells, spef, args.netlist)
    except (NetlistError, OSError) as problem:
        sys.exit(f"error: {problem}")
    with open(args.output, "w") as handle:
        handle.write("\n".join(lines))
    print(f"{args.output}: {count} cells, {left_out} physical-only cells left out")


if __name__ == "__main__":
    main()
