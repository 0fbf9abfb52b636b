#!/usr/bin/env python3
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["tests/ctrl_sim_tb.sv", "model/lodecyc_model.sv", "rtl/lodecyc_ctrl.sv"]
FIGURES = ("failures", "unknown_outputs")


class BenchError(RuntimeError):
    pass


# ONE PASS
# An empty parameter file gives the ideal stage.
def run_pass(folder, name, params):
    binary = os.path.join(folder, f"ctrl_sim_{name}.vvp")
    command = ["iverilog", "-g2012", "-o", binary, f'-Pctrl_sim_tb.PARAM_FILE="{params}"']
    command += [os.path.join(ROOT, source) for source in SOURCES]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed for pass {name}:\n{compiled.stdout}{compiled.stderr}")

    result = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True,
                            cwd=folder, timeout=300)
    text = result.stdout + result.stderr
    with open(os.path.join(folder, f"ctrl_sim_{name}.log"), "w") as log:
        log.write(text)
    if result.returncode != 0 or "$finish called" not in text:
        raise BenchError(f"pass {name} did not finish (exit {result.returncode}):\n{text}")

    figures = {}
    for figure in FIGURES:
        found = re.findall(rf"^{figure} = (\d+)$", result.stdout, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"pass {name} printed {len(found)} lines of {figure}")
        figures[figure] = int(found[0])
    for line in result.stdout.splitlines():
        if line.startswith(("FAIL", "unknown:", "offset")):
            print(f"{name}: {line}")
    print(f"{name}: {figures['failures']} failures, {figures['unknown_outputs']} unknown "
          f"output bits")
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set; run this through signoff", file=sys.stderr)
        return 1

    # Each parameter file named on the command line adds a characterised pass.
    passes = [("ideal", "")]
    for path in sys.argv[1:]:
        full = os.path.join(ROOT, path)
        if not os.path.isfile(full):
            print(f"error: no parameter file {path}", file=sys.stderr)
            return 1
        passes.append((os.path.splitext(os.path.basename(path))[0], full))

    totals = dict.fromkeys(FIGURES, 0)
    try:
        for name, params in passes:
            for figure, value in run_pass(folder, name, params).items():
                totals[figure] += value
    except (BenchError, OSError, subprocess.SubprocessError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    for figure in FIGURES:
        print(f"{figure} = {totals[figure]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
