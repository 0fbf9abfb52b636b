#!/usr/bin/env python3
import os
import re
import sys

CELL = "sc_stage"
TOP_PLATES = {"X": None, "A_TOP": "A_BOT", "B_TOP": "B_BOT", "H_TOP": "H_BOT"}
BOTTOM_PLATES = ["A_BOT", "B_BOT", "H_BOT"]
REFERENCE_DRIVES = {"refp": "A_BOT_REFP", "refn": "A_BOT_REFN", "cm": "A_BOT_CM"}
MIM = "sky130_fd_pr__cap_mim_m3_1"
ARRAY_PINS = [{"A_TOP", "A_BOT"}, {"B_TOP", "B_BOT"}, {"H_TOP", "H_BOT"}, {"VSS"}]
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?$")


class NetlistError(Exception):
    pass


def farads(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"capacitor value '{text}' is not a number")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def cell_lines(text, cell=CELL):
    """Logical lines of the cell's subcircuit, each with its words."""
    inside = False
    found = False
    lines = []
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError("subcircuit without a name")
            inside = words[1].lower() == cell
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if inside:
            lines.append((line, words))
    if not found:
        raise NetlistError(f"no subcircuit {cell} in the netlist")
    return lines


def read_capacitors(text, cell=CELL):
    """Capacitors of the cell's subcircuit, as (net, net, farads) with nets in capitals."""
    capacitors = []
    for line, words in cell_lines(text, cell):
        if words[0].lower().startswith("c"):
            if len(words) != 4:
                raise NetlistError(f"capacitor line '{line}' does not have two nets and a value")
            value = farads(words[3])
            capacitors.append((words[1].upper(), words[2].upper(), value))
    return capacitors


def read_units(text, cell=CELL):
    """MIM capacitors of the cell's subcircuit, as (nets, w, l) with nets in capitals."""
    units = []
    for line, words in cell_lines(text, cell):
        models = [index for index, word in enumerate(words) if word.lower() == MIM]
        if not words[0].lower().startswith("x") or not models:
            continue
        size = {}
        for word in words[models[0] + 1:]:
            name, _, value = word.partition("=")
            size[name.lower()] = value
        try:
            width, length = float(size["w"]), float(size["l"])
        except (KeyError, ValueError):
            raise NetlistError(f"MIM line '{line}' has no numeric w and l")
        nets = frozenset(net.upper() for net in words[1:models[0]])
        units.append((nets, width, length))
    return units


def array_figures(units):
    """Units of CA, CB, CH and the dummy ring, and how many differ from the common size."""
    array = [(width, length) for nets, width, length in units if set(nets) in ARRAY_PINS]
    if not array:
        raise NetlistError("no MIM unit of the capacitor array in the netlist")
    sizes = {}
    for size in array:
        sizes[size] = sizes.get(size, 0) + 1
    common, count = max(sizes.items(), key=lambda item: item[1])
    if 2 * count <= len(array):
        raise NetlistError("no unit size is held by most of the capacitor array")
    return {"array_units": len(array), "array_units_off": len(array) - count,
            "array_unit_w_um": common[0], "array_unit_l_um": common[1]}


def between(capacitors, net, others):
    total = 0.0
    for first, second, value in capacitors:
        if (first == net and second in others) or (second == net and first in others):
            total += value
    return total


def figures(capacitors):
    touched = {net for first, second, _ in capacitors for net in (first, second)}
    needed = list(TOP_PLATES) + BOTTOM_PLATES + ["OUT"] + list(REFERENCE_DRIVES.values())
    missing = [net for net in needed if net not in touched]
    if missing:
        raise NetlistError("no parasitic capacitor on " + ", ".join(missing)
                           + ", so the netlist is not an extraction of the drawn stage")

    result = {}
    worst = 0.0
    for top, own in TOP_PLATES.items():
        others = {"OUT"} | {plate for plate in BOTTOM_PLATES if plate != own}
        coupling = between(capacitors, top, others) * 1e15
        result[f"coupling_{top.lower()}_ff"] = coupling
        worst = max(worst, coupling)
    result["coupling_top_max_ff"] = worst

    worst = 0.0
    for name, drive in REFERENCE_DRIVES.items():
        coupling = between(capacitors, drive, {"A_TOP"}) * 1e15
        result[f"coupling_{name}_a_top_ff"] = coupling
        worst = max(worst, coupling)
    result["coupling_reference_max_ff"] = worst

    result["x_total_ff"] = sum(value for first, second, value in capacitors
                               if "X" in (first, second)) * 1e15
    result["x_to_vss_ff"] = between(capacitors, "X", {"VSS"}) * 1e15
    return result


def main():
    path = os.environ.get("SIGNOFF_NETLIST") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not path:
        print("error: no netlist named (SIGNOFF_NETLIST or an argument)", file=sys.stderr)
        return 2
    try:
        with open(path) as handle:
            text = handle.read()
        values = figures(read_capacitors(text))
        values.update(array_figures(read_units(text)))
    except (OSError, NetlistError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
