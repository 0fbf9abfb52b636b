#!/usr/bin/env python3
import os
import sys
from collections import defaultdict

TOP = ["x", "a_top", "b_top", "h_top"]
BOTTOM = {"a_top": "a_bot", "b_top": "b_bot", "h_top": "h_bot"}
REFERENCE_DRIVES = ["a_bot_refp", "a_bot_refn", "a_bot_cm"]
SCALE = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}


def value(text):
    text = text.lower().split("=")[-1]
    for suffix, factor in SCALE.items():
        if text.endswith(suffix) and text[:-1].replace(".", "", 1).replace("e-", "", 1).isdigit():
            return float(text[:-1]) * factor
    return float(text)


def read(path):
    pairs = defaultdict(float)
    lines = []
    with open(path) as netlist:
        for line in netlist:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.strip())
    subcircuit = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            subcircuit = words[1].lower()
        elif head == ".ends":
            subcircuit = None
        elif head.startswith("c") and subcircuit == "sc_stage" and len(words) >= 4:
            first = words[1].lower().split("/")[-1]
            second = words[2].lower().split("/")[-1]
            if first != second:
                pairs[frozenset((first, second))] += value(words[3])
    if not pairs:
        raise SystemExit(f"no capacitor of sc_stage found in {path}")
    return pairs


def between(pairs, net, others):
    return sum(pairs.get(frozenset((net, other)), 0.0) for other in others)


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_NETLIST", "build/extracted/sc_stage.spice")
    pairs = read(path)
    nets = set().union(*pairs)
    for net in TOP + list(BOTTOM.values()) + REFERENCE_DRIVES + ["out"]:
        if net not in nets:
            raise SystemExit(f"net {net} has no capacitance in {path}")
    femto = 1e15

    # TOP PLATES TO OUT AND FOREIGN BOTTOM PLATES
    for net in TOP:
        foreign = [bottom for top, bottom in BOTTOM.items() if top != net]
        to_out = between(pairs, net, ["out"])
        to_bottoms = between(pairs, net, foreign)
        print(f"{net}_to_out_ff = {to_out * femto:.4f}")
        print(f"{net}_to_bottoms_ff = {to_bottoms * femto:.4f}")
        print(f"{net}_coupling_ff = {(to_out + to_bottoms) * femto:.4f}")

    # DECISION-DEPENDENT DRIVES TO A_TOP
    for drive in REFERENCE_DRIVES:
        print(f"{drive}_to_a_top_ff = {between(pairs, drive, ['a_top']) * femto:.4f}")

    # X NODE
    to_ground = between(pairs, "x", ["vss"])
    total = sum(c for pair, c in pairs.items() if "x" in pair)
    print(f"x_to_vss_ff = {to_ground * femto:.3f}")
    print(f"x_total_ff = {total * femto:.3f}")


if __name__ == "__main__":
    main()
