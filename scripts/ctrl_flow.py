#!/usr/bin/env python3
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
FLOW_MINUTES = 30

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
"""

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
    values = {}
    for key, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE):
        values[key] = value
    return values


def number(values, key, session):
    if key not in values:
        raise FlowError(f"openroad {session} printed no {key}")
    value = float(values[key])
    if not math.isfinite(value):
        raise FlowError(f"openroad {session} gave {key} = {values[key]}, no path timed")
    return value


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not folder or not flow_home or not pdk_root:
        print("error: SIGNOFF_DIR, FLOW_HOME and PDK_ROOT must be set", file=sys.stderr)
        return 1
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            print(f"error: missing tool {tool}", file=sys.stderr)
            return 1

    work = os.path.join(folder, "flow")
    os.makedirs(work, exist_ok=True)
    start = time.monotonic()
    try:
        # FLOW
        # make runs in the work folder, because some steps write into the current one.
        command = ["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={CONFIG}",
                   f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}", "finish"]
        with open(os.path.join(folder, "flow.log"), "w") as log:
            result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT,
                                    timeout=FLOW_MINUTES * 60)
        if result.returncode != 0:
            raise FlowError(f"the flow failed with exit {result.returncode} "
                            f"(see {folder}/flow.log)")
        results = os.path.join(work, "results", "sky130hd", DESIGN, VARIANT)
        logs = os.path.join(work, "logs", "sky130hd", DESIGN, VARIANT)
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
            values = openroad(folder, f"sta_{corner}", STA.format(
                library=need(os.path.join(pdk_root, LIBRARY, library)), odb=odb, sdc=SDC,
                spef=spef))
            if values.get("constraints_clean") != "1":
                raise FlowError(f"check_setup found unconstrained or unclocked paths at {corner}")
            setup = number(values, "setup_slack", corner)
            hold = number(values, "hold_slack", corner)
            print(f"{corner}: setup slack {setup:.3f} ns, hold slack {hold:.3f} ns")
            figure(f"slack_{corner}_ns", f"{min(setup, hold):.4f}")

        # CELLS
        values = openroad(folder, "cells", CELLS.format(odb=odb))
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
