#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "rtl", "flow", "config.mk")
SDC = os.path.join(ROOT, "rtl", "flow", "constraint.sdc")
DESIGN = "lodecyc_ctrl"
VARIANT = "ctrl"
LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_100C_1v95.lib"}
POWER_LIBRARY = "sky130_fd_sc_hd__tt_025C_1v80.lib"
FLOW_MINUTES = 30

SUPPLY_V = 1.8
CLOCK_PERIOD_NS = 10000.0       # 100 kHz, 50 cycles a conversion at 2 kS/s
DECISION_ACTIVITY = 0.2         # a comparator output moves at most once a bit, 10 in 50 cycles

# Each corner is timed in a session of its own, from the routed design and its extraction,
# with the committed constraints and their derate. Recovery and removal count with setup and
# hold, because the synchronised reset reaches every other flip-flop.
STA = """
read_liberty {library}
read_db {odb}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1
puts "constraints_clean = [check_setup -verbose]"
puts "setup_slack = [worst_slack -max]"
puts "hold_slack = [worst_slack -min]"
puts "gate_setup_slack = [get_property [get_pins clock_gate/GATE] slack_max]"
puts "gate_hold_slack = [get_property [get_pins clock_gate/GATE] slack_min]"
"""

# POWER
# Liberty power at typical, with the clock of the committed constraints. OpenSTA carries no
# constant through the synchronisers and the gate's latch (and a case on the gate's pins
# stops it), so in power-down the arc from CLK to GCLK is cut and GCLK is given no activity,
# which leaves the tree behind the gate still.
POWER = """
read_liberty {library}
read_db {odb}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
puts "clock_period = [get_property [get_clocks clk] period]"
set_power_activity -input -activity 0
{mode}
report_power
report_power -instances [get_cells {{free_buffer clock_gate clkbuf_0_clk_gated}}]
"""

POWER_MODES = {
    "standby": """
set_case_analysis 1 [get_ports {pd rst_n}]
set_disable_timing -from CLK -to GCLK [get_cells clock_gate]
set_power_activity -pins [get_pins clock_gate/GCLK] -activity 0 -duty 0
""",
    "run": f"""
set_case_analysis 0 [get_ports pd]
set_case_analysis 1 [get_ports rst_n]
set_power_activity -input_ports [get_ports {{cmp_h cmp_l}}] -activity {DECISION_ACTIVITY}
""",
}

# Logic cells are those of class CORE, so well taps and fillers are left out.
CELLS = """
read_db {odb}
set count 0
set area 0
foreach inst [[ord::get_db_block] getInsts] {{
  set master [$inst getMaster]
  if {{[$master getType] eq "CORE"}} {{
    incr count
    set area [expr {{$area + [$master getWidth] * [$master getHeight]}}]
  }}
}}
set units [[ord::get_db_tech] getDbUnitsPerMicron]
set die [[ord::get_db_block] getDieArea]
puts "cell_count = $count"
puts "cell_area = [expr {{double($area) / $units / $units}}]"
puts "die_area = [expr {{double([$die dx]) * [$die dy] / $units / $units}}]"
"""


class FlowError(RuntimeError):
    pass


def need(path):
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise FlowError(f"missing or empty: {path}")
    return path


def figure(name, value):
    print(f"{name} = {value}")


def openroad(folder, name, script):
    tcl = os.path.join(folder, f"{name}.tcl")
    with open(tcl, "w") as handle:
        handle.write(script)
    result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", tcl], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    text = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        log.write(text)
    if result.returncode != 0 or re.search(r"^\[ERROR|^Error", text, re.MULTILINE):
        raise FlowError(f"openroad {name} failed:\n{text[-3000:]}")
    return text


def printed(text):
    return dict(re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE))


def number(values, key, session):
    if key not in values:
        raise FlowError(f"openroad {session} printed no {key}")
    value = float(values[key])
    if not math.isfinite(value):
        raise FlowError(f"openroad {session} gave {key} = {values[key]}, no path timed")
    return value


# The Total row of the design's power report, in W. Its parts must add up to it.
def total_power(text):
    rows = re.findall(r"^Total((?:\s+\S+){4})\s+100\.0%\s*$", text, re.MULTILINE)
    if len(rows) != 1:
        raise FlowError(f"the power report holds {len(rows)} Total rows, expected 1")
    try:
        internal, switching, leakage, total = (float(field) for field in rows[0].split())
    except ValueError:
        raise FlowError(f"unreadable Total row of the power report:{rows[0]}") from None
    parts = (internal, switching, leakage, total)
    if not all(math.isfinite(part) and part >= 0 for part in parts):
        raise FlowError(f"the power report gives{rows[0]}")
    if abs(internal + switching + leakage - total) > 0.02 * total:
        raise FlowError(f"the parts of the power report do not add up to its total:{rows[0]}")
    return total


def supply_current(text, clock_period_ns):
    if abs(clock_period_ns - CLOCK_PERIOD_NS) > 1e-6 * CLOCK_PERIOD_NS:
        raise FlowError(f"the clock period is {clock_period_ns} ns, the power figures need "
                        f"{CLOCK_PERIOD_NS:.0f} ns")
    return total_power(text) / SUPPLY_V


# FLOW
# make runs in the work folder, because some steps write into the current one.
def run_flow(work, log_path, flow_home):
    os.makedirs(work, exist_ok=True)
    command = ["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}", "finish"]
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT,
                                timeout=FLOW_MINUTES * 60)
    if result.returncode != 0:
        raise FlowError(f"the flow failed with exit {result.returncode} (see {log_path})")
    return (os.path.join(work, "results", "sky130hd", DESIGN, VARIANT),
            os.path.join(work, "logs", "sky130hd", DESIGN, VARIANT))


def check_tools():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} must be set")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool {tool}")


# A fresh run of the flow alone into a folder of its own, for the routed view
def flow_only(work):
    try:
        check_tools()
        if os.path.exists(work):
            shutil.rmtree(work)
        start = time.monotonic()
        results, _ = run_flow(work, os.path.join(os.path.dirname(work) or ".", "flow.log"),
                              os.environ["FLOW_HOME"])
        need(os.path.join(results, "6_final.v"))
        need(os.path.join(results, "6_final.spef"))
    except (FlowError, OSError, subprocess.SubprocessError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    print(f"flow_seconds = {time.monotonic() - start:.0f}")
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--flow-only", metavar="FOLDER",
                        help="run the flow alone into FOLDER, which is emptied first")
    args = parser.parse_args()
    if args.flow_only:
        return flow_only(os.path.abspath(args.flow_only))

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR must be set", file=sys.stderr)
        return 1
    try:
        check_tools()
    except FlowError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    pdk_root = os.environ["PDK_ROOT"]

    start = time.monotonic()
    try:
        results, logs = run_flow(os.path.join(folder, "flow"), os.path.join(folder, "flow.log"),
                                 os.environ["FLOW_HOME"])
        odb = need(os.path.join(results, "6_final.odb"))
        spef = need(os.path.join(results, "6_final.spef"))

        # ROUTING
        with open(need(os.path.join(logs, "5_2_route.json"))) as handle:
            route = json.load(handle)
        if "detailedroute__route__drc_errors" not in route:
            raise FlowError("the detailed route metrics hold no violation count")
        figure("route_violations", int(route["detailedroute__route__drc_errors"]))

        # TIMING
        for corner, library in CORNERS.items():
            values = printed(openroad(folder, f"sta_{corner}", STA.format(
                library=need(os.path.join(pdk_root, LIBRARY, library)), odb=odb, sdc=SDC,
                spef=spef)))
            if values.get("constraints_clean") != "1":
                raise FlowError(f"check_setup found unconstrained or unclocked paths at {corner}")
            setup = number(values, "setup_slack", corner)
            hold = number(values, "hold_slack", corner)
            print(f"{corner}: setup slack {setup:.3f} ns, hold slack {hold:.3f} ns")
            figure(f"slack_{corner}_ns", f"{min(setup, hold):.4f}")

            # The gate's enable must be steady around the rising CLK edge.
            gate_setup = number(values, "gate_setup_slack", corner)
            gate_hold = number(values, "gate_hold_slack", corner)
            print(f"{corner}: clock gate enable setup slack {gate_setup:.3f} ns, "
                  f"hold slack {gate_hold:.3f} ns")
            figure(f"gate_slack_{corner}_ns", f"{min(gate_setup, gate_hold):.4f}")

        # POWER
        library = need(os.path.join(pdk_root, LIBRARY, POWER_LIBRARY))
        currents = {}
        for mode, settings in POWER_MODES.items():
            text = openroad(folder, f"power_{mode}", POWER.format(
                library=library, odb=odb, sdc=SDC, spef=spef, mode=settings.strip()))
            period = number(printed(text), "clock_period", f"power_{mode}")
            currents[mode] = supply_current(text, period)
        figure("standby_liberty_na", f"{currents['standby'] * 1e9:.2f}")
        figure("run_liberty_ua", f"{currents['run'] * 1e6:.4f}")

        # CELLS
        values = printed(openroad(folder, "cells", CELLS.format(odb=odb)))
        figure("cell_count", int(number(values, "cell_count", "cells")))
        figure("cell_area_um2", f"{number(values, 'cell_area', 'cells'):.1f}")
        figure("area_um2", f"{number(values, 'die_area', 'cells'):.1f}")
    except (FlowError, OSError, ValueError, subprocess.SubprocessError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    figure("flow_seconds", f"{time.monotonic() - start:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
