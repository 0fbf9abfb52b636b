#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import couplings  # noqa: E402

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19

DRIVES = ["reset", "a_top_cm", "a_top_x", "b_top_cm", "b_top_x", "h_top_cm", "h_top_x",
          "a_bot_out", "a_bot_cm", "a_bot_refp", "a_bot_refn", "b_bot_out", "b_bot_cm",
          "h_bot_in", "h_bot_out"]

# SWITCH TABLE
# Drives that are on in each phase, phase 2 with D = 0.
PHASE_DRIVES = {
    "s": ["reset", "a_top_cm", "b_top_cm", "h_top_cm", "a_bot_cm", "b_bot_cm", "h_bot_in"],
    "p1": ["a_top_cm", "b_top_cm", "h_top_x", "a_bot_out", "b_bot_cm", "h_bot_out"],
    "p2": ["a_top_x", "b_top_x", "a_bot_cm", "b_bot_out"],
    "p3": ["a_top_cm", "h_top_x", "a_bot_out", "h_bot_out"],
    "p4": ["a_top_x", "b_top_x", "h_top_cm", "a_bot_out", "b_bot_cm", "h_bot_out"],
}
PHASES = ["s", "p1", "p2", "p3", "p4"]
SAMPLED_BY = {"s": "ch", "p1": "ca", "p2": "cb", "p3": "ca", "p4": "ch"}

CAPACITORS = {"ca": ("A_TOP", "A_BOT"), "cb": ("B_TOP", "B_BOT"), "ch": ("H_TOP", "H_BOT")}
UNITS = ["ca1", "ca2", "cb1", "cb2", "ch1", "ch2"]
MIM = "sky130_fd_pr__cap_mim_m3_1"

GAIN_LEVELS = {"0p5": 0.5, "0p9": 0.9, "1p3": 1.3}
GAIN_MIN = 1000.0
SWEEP_SPAN = 0.012  # OUT either side of each level, V; twice the largest Vos
SWEEP_POINTS = 6
OPEN_LOOP_DRIVES = ["a_top_cm", "b_top_cm", "h_top_cm", "a_bot_cm", "b_bot_cm", "h_bot_in"]

DC_RESISTANCE = 1e12  # X to OUT in the noise deck, corner near 0.2 Hz with 1 pF
SHIFT_STEPS = 3  # the first op can leave OUT on a rail, where a step falls short
X_TOLERANCE = 2e-3
OUT_TOLERANCE = 20e-3
NOISE_START = 1.0
NOISE_STOP = 1e9  # well past the switch and capacitor corner of every phase

# STAGE TRANSIENT
# Levels of VIN against VCM and the decisions of the parameter file's table.
BIT_LEVELS = [0.39, 0.035, -0.39]
BIT_DECISIONS = [1, 0, -1]
BIT_READS = ["s", "b1p1", "b1p2", "b1p3", "b1p4", "b2p1"]
CYCLE = 10e-6
TRACK_CYCLES = 2
READ_LEAD = 0.1e-6

TRIP_BRACKET = 0.3  # either side of the ideal threshold, V, so a tap one or two units off is still measured
TRIP_HALVINGS = 11

KIT_CELLS = ["sky130_fd_sc_hd__buf_2"]
PREFIX = "characterise_"  # decks, logs and data share the run folder with the model benches
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa", "set numdgt=12"]

ERROR_LINE = re.compile(r"^\s*Error\b|simulation\(s\) aborted|[Tt]imestep too small|"
                        r"singular matrix|no simulations run|\bfailed!")
VALUE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

NOISE_NOTE = ("noise is an estimate from closed-loop .noise across each sampling capacitor, "
              "whose switches give its kT/C, because ngspice has no periodic noise analysis")


class CharacterisationError(Exception):
    pass


# NETLIST
def subckt_instances(text, cell):
    """Instances of a subcircuit as (name, nets in capitals, model in lower case)."""
    try:
        lines = couplings.cell_lines(text, cell)
    except couplings.NetlistError as error:
        raise CharacterisationError(str(error)) from None
    instances = []
    for line, words in lines:
        if not words[0].lower().startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 2:
            raise CharacterisationError(f"instance line '{line}' has no nets and model")
        instances.append((words[0], [net.upper() for net in positional[:-1]],
                          positional[-1].lower()))
    return instances


def stage_devices(text):
    """Capacitor units, Cc, input and mirror devices of sc_stage, found by their nets."""
    instances = subckt_instances(text, "sc_stage")
    mims = [item for item in instances if item[1] and item[2] == MIM]
    devices = {}
    for key, nets in CAPACITORS.items():
        units = [name for name, pins, _ in mims if sorted(pins) == sorted(nets)]
        if len(units) != 2:
            raise CharacterisationError(f"{key}: {len(units)} MIM units between {nets[0]} and "
                                        f"{nets[1]}, two expected")
        devices[key] = units
    compensation = [name for name, pins, _ in mims
                    if "OUT" in pins and not set(pins) & {"VSS", "A_BOT", "B_BOT", "H_BOT"}]
    if len(compensation) != 1:
        raise CharacterisationError(f"{len(compensation)} MIM capacitors on OUT, one Cc expected")
    devices["cc"] = compensation[0]

    fets = [(name, pins, model) for name, pins, model in instances
            if "fet" in model and len(pins) == 4]
    inputs = [item for item in fets if "nfet" in item[2] and item[1][1] == "XIN"]
    others = [item for item in fets if "nfet" in item[2] and item[1][1] == "VCM"]
    if not inputs or len(inputs) != len(others):
        raise CharacterisationError(f"input pair not found: {len(inputs)} devices on XIN, "
                                    f"{len(others)} on VCM")
    shared = set.intersection(*[{pins[0], pins[2]} for _, pins, _ in inputs + others])
    if len(shared) != 1:
        raise CharacterisationError("the input devices share no single tail net")
    tail = shared.pop()
    loads = {pins[0] if pins[2] == tail else pins[2] for _, pins, _ in inputs}
    if len(loads) != 1:
        raise CharacterisationError("the XIN devices do not share one load net")
    mirror = loads.pop()
    diodes = [item for item in fets if "pfet" in item[2] and item[1][1] == mirror
              and mirror in (item[1][0], item[1][2])]
    if not diodes:
        raise CharacterisationError(f"no PMOS mirror device with gate and drain on {mirror}")
    devices["input"] = [(name, model) for name, _, model in inputs]
    devices["mirror"] = [(name, model) for name, _, model in diodes]
    return devices


def capacitance_of(name):
    return f"@c.xstage.{name.lower()}.c1[capacitance]"


def fet_parameter(name, model, parameter):
    return f"@m.xstage.{name.lower()}.m{model}[{parameter}]"


def read_header(path):
    with open(path) as handle:
        text = handle.read()
    params = {match.group(1).lower(): match.group(2) for match in
              re.finditer(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", text, re.M | re.I)}
    temp = re.search(r"^\s*\.temp\s+(\S+)", text, re.M | re.I)
    seed = re.search(r"^\s*\.options?\s+seed\s*=\s*(\d+)", text, re.M | re.I)
    corner = re.match(r"\s*\*\s*(.+)", text)
    kit = re.search(r"(\S*/sky130A)/libs\.tech/", text)
    try:
        header = {name: float(params[name]) for name in ("vdd", "vrefp", "vrefn", "vcm")}
        header["temp"] = float(temp.group(1))
    except (KeyError, AttributeError, ValueError) as error:
        raise CharacterisationError(f"header {path} lacks a parameter or .temp ({error})")
    header["seed"] = int(seed.group(1)) if seed else None
    header["mismatch"] = params.get("mc_mm_switch", "0").strip() == "1"
    header["title"] = corner.group(1).strip() if corner else ""
    header["kit"] = kit.group(1) if kit else os.path.join(os.environ.get("PDK_ROOT", ""),
                                                          "sky130A")
    return header


def kit_cells(kit, netlist_text, names=KIT_CELLS):
    """Kit standard cells that the benches use and the netlist lacks, taken from the kit."""
    path = os.path.join(kit, "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    wanted = [name for name in names
              if not re.search(rf"^\s*\.subckt\s+{name}\s", netlist_text, re.M | re.I)]
    if not wanted:
        return ""
    with open(path) as handle:
        library = handle.read()
    blocks = []
    for name in wanted:
        match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends.*?$", library, re.M | re.S | re.I)
        if not match:
            raise CharacterisationError(f"{name} not found in {path}")
        blocks.append(match.group(0))
    return "\n\n".join(blocks) + "\n"


# DECKS
def fixture(stage_drives, out="OUT", x="X", comparator_input="OUT", strobe="0",
            phase_inputs=("0", "VDD", "0", "0", "0", "0", "0", "0"), phase_drives=None,
            phase_strobe="PHASE_STROBE"):
    # Every deck instantiates these first and in this order, so that each gets the same
    # AGAUSS draws for a seed. A sample's draw is defined only within this deck set.
    if phase_drives is None:
        phase_drives = [f"PHASE_{name.upper()}" for name in DRIVES]
    return "\n".join([
        "* FIXTURE",
        "Xbias VDD 0 0 IBIAS bias",
        f"Xstage VDD 0 VIN VREFP VREFN VCM IBIAS 0 {x} {x} {out} " + " ".join(stage_drives)
        + " sc_stage",
        "Xladder VDD VREFP VREFN 0 0 VTH_H VTH_L ladder",
        f"Xcmp_h VDD 0 {comparator_input} VTH_H {strobe} CMP_H comparator",
        f"Xcmp_l VDD 0 {comparator_input} VTH_L {strobe} CMP_L comparator",
        "Xphases VDD 0 " + " ".join(phase_inputs) + " " + " ".join(phase_drives)
        + f" {phase_strobe} phases",
        "",
    ])


SUPPLIES = """* SUPPLIES AND REFERENCES
VDD VDD 0 {vdd}
VREFP REFP_SOURCE 0 {vrefp}
RREFP REFP_SOURCE VREFP 100
VREFN REFN_SOURCE 0 {vrefn}
RREFN REFN_SOURCE VREFN 100
VCM CM_SOURCE 0 {vcm}
RCM CM_SOURCE VCM 100
"""

LOADS = """* WIRE LOADS
* The estimates of the top level for the routes between the blocks
CWOUT OUT 0 20f
CWVTH_H VTH_H 0 5f
CWVTH_L VTH_L 0 5f
CWCMP_H CMP_H 0 5f
CWCMP_L CMP_L 0 5f
"""


def deck_head(title, paths, cells=False):
    lines = [title, f".include {paths['header']}", f".include {paths['netlist']}"]
    if cells:
        lines.append(f".include {paths['cells']}")
    return "\n".join(lines) + "\n\n"


def mim_prints(devices):
    lines = []
    for key in ("ca", "cb", "ch"):
        for index, name in enumerate(devices[key], 1):
            lines.append(f"let mim_{key}{index} = {capacitance_of(name)}")
            lines.append(f"print mim_{key}{index}")
    lines.append(f"let mim_cc = {capacitance_of(devices['cc'])}")
    lines.append("print mim_cc")
    return "\n".join(lines) + "\n"


def open_loop_deck(paths, devices, header):
    """XIN driven, OUT free: sweeps along the DC transfer curve around each level, then cx."""
    text = deck_head("sc_stage open loop, XIN driven", paths)
    text += fixture([f"D_{name.upper()}" for name in DRIVES])
    text += SUPPLIES
    text += "VIN VIN 0 {vcm}\n"
    for name in DRIVES:
        text += f"VD_{name.upper()} D_{name.upper()} 0 0\n"
    text += """
* XIN DRIVE
* With LOOP at 1, XIN follows OUT less TARGET, so a sweep of TARGET walks the open-loop
* transfer curve point by point without the ill-conditioned solve of a swept XIN. The tanh
* keeps XIN near VCM, because a plain difference also has a solution with XIN above VDD.
BXIN XB 0 v = v(base) + v(loop)*0.1*tanh((v(out) - v(target))/0.1)
VAC X XB dc 0 ac 1
VBASE BASE 0 {vcm}
VLOOP LOOP 0 1
VTARGET TARGET 0 {vcm}

* OUT is held at VCM for the capacitance of X alone
RHOLD OUT HOLD 1e15
VHOLD HOLD 0 {vcm}

"""
    text += LOADS
    text += ".options reltol=1e-6 vntol=1e-9 noopiter\n"
    text += "\n.control\n"
    text += "* capacitors to VCM and VIN, so that no island floats\n"
    for name in OPEN_LOOP_DRIVES:
        text += f"alter vd_{name} dc = {header['vdd']:g}\n"
    text += "op\n" + mim_prints(devices)
    for key, level in sweep_levels(header).items():
        step = 2 * SWEEP_SPAN / SWEEP_POINTS
        text += (f"dc vtarget {level - SWEEP_SPAN:.12g} {level + SWEEP_SPAN:.12g} {step:.6g}\n"
                 f"wrdata {PREFIX}sweep_{key}.txt v(x) v(out)\n")
    text += "\n* CAPACITANCE OF X\n"
    for name in OPEN_LOOP_DRIVES:
        text += f"alter vd_{name} dc = 0\n"
    text += f"alter vtarget dc = {header['vcm']:.12g}\nop\nlet follower = v(x)\n"
    text += "alter vbase dc = $&follower\nalter vloop dc = 0\nalter rhold = 1e-3\n"
    text += "ac lin 1 1k 1k\n"
    text += "let cx = -imag(i(vac)) / (2 * pi * 1000)\n"
    text += "let cx_loss = real(i(vac))\n"
    text += "print cx cx_loss\n"
    text += ".endc\n.end\n"
    return text


def sweep_levels(header):
    """Levels of OUT to sweep around: the gain levels, and VCM for the offset unless it is one."""
    levels = dict(GAIN_LEVELS)
    if offset_sweep(header) == "vcm":
        levels["vcm"] = header["vcm"]
    return levels


def offset_sweep(header):
    for key, level in GAIN_LEVELS.items():
        if abs(level - header["vcm"]) < 1e-9:
            return key
    return "vcm"


def noise_deck(paths, devices, header, vos):
    text = deck_head("sc_stage closed-loop noise in each phase", paths)
    text += fixture([f"D_{name.upper()}" for name in DRIVES])
    text += SUPPLIES
    text += "VIN IN_SOURCE 0 dc {vcm} ac 1\nRIN IN_SOURCE VIN 1k\n"
    for name in DRIVES:
        text += f"VD_{name.upper()} D_{name.upper()} 0 0\n"
    text += "\n* DC PATH OF X\n"
    text += "* Noiseless, and far below the band. The shift takes up the leakage drop across it.\n"
    text += f"RDC X SHIFTED {DC_RESISTANCE:g} noisy=0\n"
    text += "VSHIFT OUT SHIFTED 0\n\n"
    text += LOADS
    text += ".options noopiter\n"
    text += "\n.control\n"
    text += "op\n" + mim_prints(devices)
    for phase in PHASES:
        level = header["vcm"] + vos if phase == "s" else header["vcm"]
        text += f"\n* PHASE {phase.upper()}\n"
        for name in DRIVES:
            value = header["vdd"] if name in PHASE_DRIVES[phase] else 0
            text += f"alter vd_{name} dc = {value:g}\n"
        text += "alter vshift dc = 0\nop\n"
        for _ in range(SHIFT_STEPS):
            text += f"let shift = @vshift[dc] + {level:.12g} - v(out)\n"
            text += "alter vshift dc = $&shift\nop\n"
        text += f"let {phase}_x = v(x)\nlet {phase}_out = v(out)\n"
        text += f"print {phase}_x {phase}_out\n"
        for group in ("input", "mirror"):
            for parameter in ("gm", "id"):
                terms = " + ".join(f"abs({fet_parameter(name, model, parameter)})"
                                   for name, model in devices[group])
                text += f"let {phase}_{group}_{parameter} = {terms}\n"
                text += f"print {phase}_{group}_{parameter}\n"
        top, bottom = (f"xstage.{net.lower()}" for net in CAPACITORS[SAMPLED_BY[phase]])
        text += f"noise v({bottom},{top}) vin dec 20 {NOISE_START:g} {NOISE_STOP:g}\n"
        text += f"let {phase}_onoise = onoise_total\nprint {phase}_onoise\n"
        text += f"setplot previous\nwrdata {PREFIX}noise_{phase}.txt onoise_spectrum\n"
        text += "destroy all\n"
    text += ".endc\n.end\n"
    return text


def trip_deck(paths, devices, header):
    text = deck_head("Comparator trip points with the ladder and an OUT source like the stage",
                     paths, cells=True)
    drives = [name.upper() for name in DRIVES]
    quarter = (header["vrefp"] - header["vrefn"]) / 8
    text += fixture(drives, out="STAGE_OUT", comparator_input="OUT", strobe="STROBE",
                    phase_drives=drives)
    text += SUPPLIES
    text += "VIN VIN 0 {vcm}\nVDRIVE VDRIVE 0 {vdd}\n\n"
    text += """* STAGE OUTPUT
VLEVEL LEVEL 0 0.9
ROUT LEVEL OUT 20k $ OTA output resistance estimate
COUT OUT VCM 1p $ OTA load estimate

* STROBE
* One strobe soon after the operating point, which the comparator resolves within a few ns
VSTROBE STROBE_SOURCE 0 PWL(0 0 5n 0 8n {vdd} 108n {vdd} 111n 0)
XDRIVE STROBE_SOURCE 0 0 VDRIVE VDRIVE STROBE sky130_fd_sc_hd__buf_2
CSTROBE STROBE 0 20f $ estimate of the route

"""
    text += LOADS
    text += """
* Both latches start with Q low, so a run that ends with Q high has tripped.
.ic v(cmp_h)=0 v(cmp_l)=0
* The default step is coarse enough at the strobe edge to let the latch resolve the wrong way.
.tran 1n 15n 0 100p
.save v(cmp_h) v(cmp_l) v(vdd)

.control
"""
    text += mim_prints(devices)
    text += """
* BISECTION ON EACH COMPARATOR
* A bracket that never tripped or always tripped does not hold the trip point, and a Q
* between the rails at the read is an unresolved decision.
let side = 0
foreach node cmp_h cmp_l
  let ideal = HIGH_IDEAL - 2*QUARTER*side
  let lo = ideal - BRACKET
  let hi = ideal + BRACKET
  let moved_lo = 0
  let moved_hi = 0
  let unresolved = 0
  repeat HALVINGS
    let level = (lo + hi)/2
    alter vlevel dc = $&level
    run
    let supply = 0
    let state = 0
    meas tran supply find v(vdd) at=14n
    meas tran state find v($node) at=14n
    let tripped = state gt supply/2
    if abs(state - supply/2) lt 0.3*supply
      let unresolved = unresolved + 1
    end
    set flag = "$&tripped"
    destroy all
    if $flag
      let hi = level
      let moved_hi = 1
    else
      let lo = level
      let moved_lo = 1
    end
  end
  let trip = (lo + hi)/2
  let valid = moved_lo * moved_hi * (unresolved eq 0)
  if side = 0
    let trip_h = trip
    let valid_h = valid
  else
    let trip_l = trip
    let valid_l = valid
  end
  let side = side + 1
end
print trip_h trip_l valid_h valid_l
.endc
.end
""".replace("HALVINGS", str(TRIP_HALVINGS)).replace("BRACKET", f"{TRIP_BRACKET:g}").replace(
        "HIGH_IDEAL", f"{header['vcm'] + quarter:.12g}").replace("QUARTER", f"{quarter:.12g}")
    return text


def pwl_windows(windows, high):
    points = ["0 0"]
    for start, stop in windows:
        points.append(f"{start * 1e6:.6g}u 0 {start * 1e6 + 0.001:.6g}u {high}")
        if stop is not None:
            points.append(f"{stop * 1e6:.6g}u {high} {stop * 1e6 + 0.001:.6g}u 0")
    return "pwl(" + " ".join(points) + ")"


def pwl_points(windows, high, end):
    """PWL pairs in seconds for alter: high in each window (stop None: to the end), else 0."""
    merged = []
    for start, stop in windows:
        if merged and merged[-1][1] is not None and abs(merged[-1][1] - start) < 1e-12:
            merged[-1] = (merged[-1][0], stop)
        else:
            merged.append((start, stop))
    points = [(0.0, 0.0)]
    level = 0.0
    for start, stop in merged:
        points += [(start, 0.0), (start + 1e-9, high)]
        level = high
        if stop is not None:
            points += [(stop, high), (stop + 1e-9, 0.0)]
            level = 0.0
    points.append((end, level))
    return " ".join(f"{time:.9g} {value:.9g}" for time, value in points)


def bit_times():
    """Start of each phase of the stage transient, and the time of each read."""
    track_end = TRACK_CYCLES * CYCLE
    starts = {"p1": [], "p2": [], "p3": [], "p4": []}
    for bit in range(2):
        for index, phase in enumerate(("p1", "p2", "p3", "p4")):
            if bit == 1 and phase != "p1":
                continue
            starts[phase].append(track_end + (4 * bit + index) * CYCLE)
    reads = [track_end + index * CYCLE - READ_LEAD for index in range(len(BIT_READS))]
    return track_end, starts, reads


def bit_deck(paths, devices, header, rows):
    track_end, starts, reads = bit_times()
    stop = reads[-1] + READ_LEAD + 0.5e-6
    text = deck_head("sc_stage transient of one bit and the next phase 1, phases and "
                     "comparators on transistors", paths, cells=True)
    text += fixture([name.upper() for name in DRIVES], comparator_input="OUT", strobe="STROBE",
                    phase_inputs=["CLK", "P_S", "P1", "P2", "P3", "P4", "UP", "DN"],
                    phase_drives=[name.upper() for name in DRIVES], phase_strobe="STROBE")
    text += SUPPLIES
    text += "VIN IN_SOURCE 0 {vcm}\nRIN IN_SOURCE VIN 1k\n"
    text += "VSTIMULUS VDD_STIMULUS 0 {vdd}\n\n"
    text += "* CONTROLLER STIMULUS\n"
    text += "* UP or DN takes the decision from the start of phase 2.\n"
    text += "VCLK CLK_SOURCE 0 pulse(0 {vdd} 0 1n 1n {5u-1n} 10u)\n"
    text += f"VPS PS_SOURCE 0 pwl(0 {{vdd}} {track_end * 1e6:.6g}u {{vdd}} "
    text += f"{track_end * 1e6 + 0.001:.6g}u 0)\n"
    for phase in ("p1", "p2", "p3", "p4"):
        windows = [(start, start + CYCLE) for start in starts[phase]]
        if phase == "p1":
            windows[-1] = (windows[-1][0], None)
        text += f"V{phase.upper()} {phase.upper()}_SOURCE 0 {pwl_windows(windows, '{vdd}')}\n"
    text += "VUP UP_SOURCE 0 pwl(0 0 1 0)\nVDN DN_SOURCE 0 pwl(0 0 1 0)\n\n"
    text += "* Kit buffers give real edges, and the phase lines take a second one so that they\n"
    text += "* follow the CLK edge as a register would.\n"
    text += "XCLK_BUFFER CLK_SOURCE 0 0 VDD_STIMULUS VDD_STIMULUS CLK sky130_fd_sc_hd__buf_2\n"
    for line in ("PS", "P1", "P2", "P3", "P4"):
        net = "P_S" if line == "PS" else line
        text += (f"X{line}_BUFFER {line}_SOURCE 0 0 VDD_STIMULUS VDD_STIMULUS {line}_MIDDLE "
                 "sky130_fd_sc_hd__buf_2\n")
        text += (f"X{line}_REGISTER {line}_MIDDLE 0 0 VDD_STIMULUS VDD_STIMULUS {net} "
                 "sky130_fd_sc_hd__buf_2\n")
    for line in ("UP", "DN"):
        text += (f"X{line}_REGISTER {line}_SOURCE 0 0 VDD_STIMULUS VDD_STIMULUS {line} "
                 "sky130_fd_sc_hd__buf_2\n")
    text += "\n" + LOADS
    text += "CWSTROBE STROBE 0 10f\n"
    for name in DRIVES:
        text += f"CW{name.upper()} {name.upper()} 0 10f\n"
    text += "\n* Residues move by up to 1.5 mV at the default reltol and by under 10 uV from 1e-4 to 1e-5.\n"
    text += f".options klu reltol=1e-4\n.tran 1u {stop * 1e6:.6g}u\n"
    text += "\n.control\nsave v(out) v(vcm) v(vin)\n"
    for index, (level, decided) in enumerate(rows):
        text += f"\n* LEVEL {index + 1}\n"
        text += f"alter vin dc = {header['vcm'] + level:.12g}\n"
        for source, sign in (("vup", 1), ("vdn", -1)):
            windows = [(starts["p2"][0], None)] if decided == sign else []
            text += f"alter @{source}[pwl] = [ {pwl_points(windows, header['vdd'], stop)} ]\n"
        text += "run\n"
        text += f"meas tran l{index}_vin find v(vin) at={reads[0] * 1e6:.6g}u\n"
        for read, moment in zip(BIT_READS, reads):
            text += f"meas tran l{index}_out_{read} find v(out) at={moment * 1e6:.6g}u\n"
            text += f"meas tran l{index}_cm_{read} find v(vcm) at={moment * 1e6:.6g}u\n"
        names = [f"l{index}_vin"] + [f"l{index}_{kind}_{read}" for read in BIT_READS
                                     for kind in ("out", "cm")]
        text += "print " + " ".join(names) + "\n"
        if index == 0:
            text += mim_prints(devices)
        text += "destroy all\n"
    text += ".endc\n.end\n"
    return text


# RUNS
def run_deck(folder, name, text, seconds=None):
    began = time.time()
    deck = PREFIX + name + ".sp"
    with open(os.path.join(folder, deck), "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, PREFIX + name + ".log"), "w") as handle:
        handle.write(log)
    reason = log_error(log) or (result.returncode and f"exit status {result.returncode}")
    if reason:
        raise CharacterisationError(f"{name}: ngspice failed ({reason}), "
                                    f"see {PREFIX}{name}.log")
    if seconds is not None:
        seconds[name] = time.time() - began
    return parse_values(log)


def log_error(log):
    """First line of an ngspice log that reports a failure, or None."""
    for line in log.splitlines():
        if ERROR_LINE.search(line):
            return line.strip()
    return None


def parse_values(log):
    """Lines 'name = value' of an ngspice log, values kept as text."""
    values = {}
    for line in log.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            values[match.group(1).lower()] = match.group(2)
    return values


def number(values, name, source=""):
    if name not in values:
        raise CharacterisationError(f"{name} missing from the {source or 'simulation'} output")
    try:
        value = float(values[name])
    except ValueError:
        raise CharacterisationError(f"{name} is not a number: '{values[name]}'")
    if not math.isfinite(value):
        raise CharacterisationError(f"{name} is not finite: {values[name]}")
    return value


def read_sweep(path):
    """XIN and OUT of a wrdata file of v(x) and v(out) against the swept target."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise CharacterisationError(f"sweep {path} unreadable ({error})")
    if data.shape[0] < 5 or data.shape[1] != 4 or not np.all(np.isfinite(data)):
        raise CharacterisationError(f"sweep {path} is short, garbled or not finite")
    return data[:, 1], data[:, 3]


# FIGURES
def mim_values(values, source):
    names = [f"mim_{unit}" for unit in UNITS] + ["mim_cc"]
    return {name[4:]: number(values, name, source) for name in names}


def crossing(xin, out, level):
    """XIN at which OUT passes the level, and dOUT/d(VCM - XIN) there, from a quadratic fit."""
    if not (out.min() < level < out.max()):
        raise CharacterisationError(f"open loop: OUT does not pass {level:.3f} V "
                                    f"(sweep reads {out.min():.4f} to {out.max():.4f} V)")
    order = np.argsort(out)
    if np.any(np.diff(xin[order]) >= 0):
        raise CharacterisationError(f"open loop: OUT does not fall as XIN rises near {level} V")
    where = float(np.interp(level, out[order], xin[order]))
    fit = np.polyfit(xin - where, out, 2)
    gain = -float(fit[1])
    if not math.isfinite(gain) or gain < GAIN_MIN:
        raise CharacterisationError(f"open-loop gain at OUT = {level} V is {gain:.4g}, "
                                    f"below {GAIN_MIN:g}")
    return where, gain


def decision(level, vref):
    return 1 if level > vref / 4 else -1 if level < -vref / 4 else 0


def bit_rows(values, levels_and_decisions):
    rows = []
    for index, (_, decided) in enumerate(levels_and_decisions):
        vin = number(values, f"l{index}_vin") - number(values, f"l{index}_cm_s")
        outs = [number(values, f"l{index}_out_{read}") - number(values, f"l{index}_cm_{read}")
                for read in BIT_READS]
        rows.append([vin, decided] + outs)
    return rows


def noise_check(values, capacitance, cx, cc, vos, header):
    """Held noise of each phase, and phases 1 to 4 against n(1 + gm3/gm1) kT/(beta Cc) + kT/C.

    The held noise is the integrated noise across the sampling capacitor, which carries the
    kT/C of its switches and only the part of the OTA's noise that they let through.
    """
    kelvin = header["temp"] + 273.15
    thermal = BOLTZMANN * kelvin
    thermal_voltage = thermal / ELECTRON
    ca, cb, ch = capacitance["ca"], capacitance["cb"], capacitance["ch"]
    beta = {"p1": ch / (ch + cx), "p2": cb / (ca + cb + cx), "p3": ch / (ch + cx),
            "p4": ca / (ca + cb + cx)}
    result = {"held": {}, "formula": {}, "formula_ota": {}, "error": {}, "slope": {}}
    for phase in PHASES:
        x = number(values, f"{phase}_x")
        out = number(values, f"{phase}_out")
        level = header["vcm"] + vos if phase == "s" else header["vcm"]
        if abs(x - header["vcm"] - vos) > X_TOLERANCE or abs(out - level) > OUT_TOLERANCE:
            raise CharacterisationError(
                f"noise operating point off in {phase}: X {x:.5f} V against "
                f"{header['vcm'] + vos:.5f} V, OUT {out:.5f} V against {level:.5f} V")
        result["held"][phase] = number(values, f"{phase}_onoise")
        if phase == "s":
            continue
        sampled = thermal / capacitance[SAMPLED_BY[phase]]
        gm1 = number(values, f"{phase}_input_gm")
        id1 = number(values, f"{phase}_input_id")
        gm3 = number(values, f"{phase}_mirror_gm")
        if min(gm1, id1, gm3) <= 0:
            raise CharacterisationError(f"input or mirror device off in {phase}")
        slope = id1 / (gm1 * thermal_voltage)
        ota = slope * (1 + gm3 / gm1) * thermal / (beta[phase] * cc)
        result["slope"][phase] = slope
        result["formula_ota"][phase] = math.sqrt(ota)
        result["formula"][phase] = math.sqrt(ota + sampled)
        result["error"][phase] = result["held"][phase] / result["formula"][phase] - 1
    result["beta"] = beta
    return result


def formula_error(check):
    """Largest distance of the held noise from the formula over phases 1 to 4, in %."""
    errors = check.get("error") or {}
    if sorted(errors) != PHASES[1:]:
        raise CharacterisationError("noise check lacks a phase")
    return max(abs(error) for error in errors.values()) * 100


# PARAMETER FILE
def format_parameters(parameters, header, corner):
    seed = header["seed"] if header["seed"] is not None else "none"
    draw = "mismatch draw" if header["mismatch"] else "no mismatch"
    lines = [f"# Lodecyc model parameters, corner {corner}, seed {seed} ({draw})",
             "# generated by scripts/characterise.py from the netlist of the run",
             f"# {NOISE_NOTE}"]
    for name in UNITS + ["cx", "vos", "gain_out_0p5", "gain_out_0p9", "gain_out_1p3",
                         "vth_h", "vth_l", "noise_s", "noise_p1", "noise_p2", "noise_p3",
                         "noise_p4"]:
        value = parameters.get(name)
        if value is None or not math.isfinite(value):
            raise CharacterisationError(f"parameter {name} is missing or not finite")
        lines.append(f"{name} {value:.9g}")
    rows = parameters.get("bit_run") or []
    if len(rows) != len(BIT_LEVELS):
        raise CharacterisationError(f"{len(rows)} bit_run lines, {len(BIT_LEVELS)} expected")
    for row in rows:
        if len(row) != 2 + len(BIT_READS) or not all(math.isfinite(item) for item in row):
            raise CharacterisationError("bit_run line is short or not finite")
        lines.append("bit_run " + " ".join([f"{row[0]:.9g}", f"{row[1]:d}"]
                                            + [f"{item:.9g}" for item in row[2:]]))
    return "\n".join(lines) + "\n"


def write_spiceinit(folder):
    """The run folder's .spiceinit: written if absent, else it must hold the same settings."""
    path = os.path.join(folder, ".spiceinit")
    if os.path.exists(path):
        with open(path) as handle:
            present = {line.strip() for line in handle}
        lacking = [line for line in SPICEINIT[:3] if line not in present]
        if lacking:
            raise CharacterisationError(f"{path} lacks {', '.join(lacking)}")
        return
    with open(path, "w") as handle:
        handle.write("\n".join(SPICEINIT) + "\n")


def characterise(folder, noise=True):
    """Simulate the blocks of the run, write folder/model_params.txt and return its items.

    Without noise the noise items are written as 0, for benches that run the model silent.
    """
    began = time.time()
    folder = os.path.abspath(folder)
    try:
        header_path = os.environ["SIGNOFF_HEADER"]
        netlist_path = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise CharacterisationError(f"{error.args[0]} is not set")
    header = read_header(header_path)
    for name, key in (("SIGNOFF_TEMP", "temp"), ("SIGNOFF_VDD", "vdd")):
        if os.environ.get(name) and abs(float(os.environ[name]) - header[key]) > 1e-9:
            raise CharacterisationError(f"{name} {os.environ[name]} differs from the header's "
                                        f"{header[key]:g}")
    corner = os.environ.get("SIGNOFF_CORNER") or header["title"] or "unknown"
    with open(netlist_path) as handle:
        netlist = handle.read()
    devices = stage_devices(netlist)
    write_spiceinit(folder)
    cells_path = os.path.join(folder, PREFIX + "kit_cells.spice")
    with open(cells_path, "w") as handle:
        handle.write(kit_cells(header["kit"], netlist))
    paths = {"header": header_path, "netlist": netlist_path, "cells": cells_path}
    vref = (header["vrefp"] - header["vrefn"]) / 2
    rows = [(level, decision(level, vref)) for level in BIT_LEVELS]
    if [row[1] for row in rows] != BIT_DECISIONS:
        raise CharacterisationError("ideal decisions of the bit_run levels differ from the table")
    mims = {}
    seconds = {}

    # OFFSET AND GAIN
    open_values = run_deck(folder, "open_loop", open_loop_deck(paths, devices, header),
                           seconds)
    mims["open loop"] = mim_values(open_values, "open_loop")
    gains = {}
    for key, level in sweep_levels(header).items():
        xin, out = read_sweep(os.path.join(folder, f"{PREFIX}sweep_{key}.txt"))
        where, gain = crossing(xin, out, level)
        if key in GAIN_LEVELS:
            gains[key] = gain
        if key == offset_sweep(header):
            vos = crossing(xin, out, header["vcm"])[0] - header["vcm"]
    cx = number(open_values, "cx", "open_loop")
    if not 0 < cx < 1e-12:
        raise CharacterisationError(f"capacitance of X {cx:.4g} F out of range")

    # NOISE
    if noise:
        noise_values = run_deck(folder, "noise", noise_deck(paths, devices, header, vos),
                                seconds)
        mims["noise"] = mim_values(noise_values, "noise")

    # TRIP POINTS
    trip_values = run_deck(folder, "trip", trip_deck(paths, devices, header), seconds)
    mims["trip"] = mim_values(trip_values, "trip")
    for side in ("h", "l"):
        if number(trip_values, f"valid_{side}", "trip") != 1:
            raise CharacterisationError(f"trip point of the {side} comparator outside its "
                                        "bracket, or a strobe left Q between the rails")

    # STAGE TRANSIENT
    bit_values = run_deck(folder, "bits", bit_deck(paths, devices, header, rows), seconds)
    mims["bits"] = mim_values(bit_values, "bits")

    reference = mims["open loop"]
    for source, values in mims.items():
        if values != reference:
            raise CharacterisationError(f"MIM values of the {source} deck differ from the "
                                        "open loop deck, so the draws do not match")
    capacitance = {key: reference[f"{key}1"] + reference[f"{key}2"]
                   for key in ("ca", "cb", "ch")}
    check = None
    if noise:
        check = noise_check(noise_values, capacitance, cx, reference["cc"], vos, header)

    parameters = {unit: reference[unit] for unit in UNITS}
    parameters.update({"cx": cx, "vos": vos, "vth_h": number(trip_values, "trip_h", "trip"),
                       "vth_l": number(trip_values, "trip_l", "trip")})
    for key, gain in gains.items():
        parameters[f"gain_out_{key}"] = gain
    for phase in PHASES:
        parameters[f"noise_{phase}"] = check["held"][phase] if noise else 0.0
    parameters["bit_run"] = bit_rows(bit_values, rows)
    text = format_parameters(parameters, header, corner)
    if not noise:
        text = text.replace(f"# {NOISE_NOTE}", "# noise items are 0: this bench runs the model "
                            "without noise")
    with open(os.path.join(folder, "model_params.txt"), "w") as handle:
        handle.write(text)

    figures = {"vos_mv": vos * 1e3}
    for key, gain in gains.items():
        figures[f"gain_out_{key}_db"] = 20 * math.log10(gain)
    figures.update({"vth_h_v": parameters["vth_h"], "vth_l_v": parameters["vth_l"],
                    "cx_ff": cx * 1e15, "ca_ff": capacitance["ca"] * 1e15,
                    "cb_ff": capacitance["cb"] * 1e15, "ch_ff": capacitance["ch"] * 1e15,
                    "cc_ff": reference["cc"] * 1e15})
    for unit in UNITS:
        figures[f"{unit}_ff"] = reference[unit] * 1e15
    if noise:
        for phase in PHASES:
            figures[f"held_noise_{phase}_uv"] = check["held"][phase] * 1e6
        for phase in PHASES[1:]:
            figures[f"formula_{phase}_uv"] = check["formula"][phase] * 1e6
            figures[f"formula_ota_{phase}_uv"] = check["formula_ota"][phase] * 1e6
        figures["noise_formula_error_pct"] = formula_error(check)
    for name, value in seconds.items():
        figures[f"{name}_seconds"] = value
    figures["characterise_seconds"] = time.time() - began
    return {"parameters": parameters, "figures": figures, "header": header, "corner": corner,
            "noise_check": check}


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    try:
        result = characterise(folder)
    except (CharacterisationError, OSError) as error:
        print(f"characterise failed: {error}")
        return 1
    for name, value in result["figures"].items():
        print(f"{name} = {value:.6g}")
    print(f"note: {NOISE_NOTE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
