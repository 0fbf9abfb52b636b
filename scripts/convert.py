#!/usr/bin/env python3
import glob
import math
import subprocess
import sys
import time

VREFN = 0.5
VREFP = 1.3
CODES = 1024
RUN_FOLDER = "build/signoff/convert.sim.one"


def parse_level(text):
    try:
        level = float(text)
    except ValueError:
        return None
    if not math.isfinite(level) or not VREFN <= level <= VREFP:
        return None
    return level


def ideal_code(level):
    # Rounded first, so that a level on a code edge (0.6 V) is not put one code low.
    code = math.floor(round((level - VREFN) / (VREFP - VREFN) * CODES, 6))
    return min(max(code, 0), CODES - 1)


def read_figure(log_text, name):
    values = [line.split("=", 1)[1].strip() for line in log_text.splitlines()
              if line.startswith(name + " =")]
    if len(values) != 1:
        raise ValueError(f"expected one '{name} =' line, found {len(values)}")
    try:
        return float(values[0])
    except ValueError:
        raise ValueError(f"{name} '{values[0]}' is not a number") from None


# A code counts only from a run whose sequence check found no error.
def read_code(log_text):
    errors = read_figure(log_text, "sequence_errors")
    if errors != 0:
        raise ValueError(f"the sequence check found {errors:g} errors")
    value = read_figure(log_text, "code")
    if value != int(value) or not 0 <= value < CODES:
        raise ValueError(f"code {value:g} is not a 10-bit code")
    return int(value)


def main():
    text = sys.argv[1] if len(sys.argv) > 1 else ""
    level = parse_level(text)
    if level is None:
        print(f"error: VIN must be a number of volts from {VREFN} to {VREFP}, "
              f"got '{text}'; nothing was run", file=sys.stderr)
        return 2

    command = ["signoff", "sim", "configs/convert.toml", "one", "--corner", "tt",
               "--at", f"level={level}", "-j", "1"]
    start = time.monotonic()
    result = subprocess.run(command, capture_output=True, text=True)
    seconds = time.monotonic() - start
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        print("error: the conversion did not run", file=sys.stderr)
        return 1

    logs = glob.glob(f"{RUN_FOLDER}/spec/one/*/run.log")
    if len(logs) != 1:
        print(f"error: expected one run log, found {len(logs)}", file=sys.stderr)
        return 1
    with open(logs[0]) as handle:
        try:
            code = read_code(handle.read())
        except ValueError as problem:
            print(f"error: {problem} in {logs[0]}", file=sys.stderr)
            return 1

    print(f"VIN = {level} V at tt, on transistors with the controller cosimulated")
    print(f"code = {code}")
    print(f"ideal code = {ideal_code(level)}")
    print(f"run time = {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
