#!/usr/bin/env python3
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
failures = []


def check(name, condition, detail=""):
    print(f"{'ok  ' if condition else 'FAIL'} {name} {detail}")
    if not condition:
        failures.append(name)


def raises(name, function):
    try:
        function()
    except measure.RecordError as problem:
        check(name, True, f"({problem})")
        return
    check(name, False, "(no error)")


def quantize(levels, edges):
    return np.searchsorted(edges, levels, side="right")


# IDEAL TRANSFER
levels = measure.ramp(0.45, 1.35, 16)
ideal_edges = 0.5 + np.arange(1, 1024) * measure.LSB
result = measure.linearity(levels, quantize(levels, ideal_edges))
check("ideal INL", result["inl_max"] < 0.07, f"{result['inl_max']:.4f} LSB")
check("ideal missing codes", result["missing"] == 0)

# ONE CODE TWO LSB WIDE
# Code 500 twice as wide moves every later edge up one LSB, so the endpoint line is
# 1023/1022 LSB a code: INL of code 501 is (1022 - 500)/1023 and of code 500 -499/1023.
wide_edges = ideal_edges.copy()
wide_edges[500:] += measure.LSB
result = measure.linearity(levels, quantize(levels, wide_edges))
check("wide code INL peak", abs(result["inl_max"] - 522 / 1023) < 0.07,
      f"{result['inl_max']:.4f} LSB")
check("wide code INL sign at 501", result["inl"][500] > 0.44, f"{result['inl'][500]:.4f}")
check("wide code INL sign at 500", result["inl"][499] < -0.42, f"{result['inl'][499]:.4f}")
check("wide code DNL of 500", abs(result["dnl"][499] - 1.0) < 0.07, f"{result['dnl'][499]:.4f}")
missing_edges = ideal_edges.copy()
missing_edges[500] = missing_edges[501]
result = measure.linearity(levels, quantize(levels, missing_edges))
check("missing code counted", result["missing"] == 1, f"{result['missing']}")

raises("ramp short of an end code", lambda: measure.linearity(
    levels[levels < 1.2], quantize(levels[levels < 1.2], ideal_edges)))
raises("falling ramp", lambda: measure.linearity(levels[::-1], quantize(levels[::-1],
                                                                          ideal_edges)))

# SNDR
count, signal_bin = 4096, 511
time = np.arange(count)
for name, amplitude, low, high in (("ideal -1 dBFS", 10 ** (-1 / 20), 60.8, 61.2),
                                   ("ideal half amplitude", 0.5 * 10 ** (-1 / 20), 54.6, 55.2)):
    sine = 0.9 + 0.4 * amplitude * np.sin(2 * np.pi * signal_bin * time / count)
    value = measure.sndr(quantize(sine, ideal_edges), signal_bin)
    check(f"SNDR {name}", low <= value <= high, f"{value:.2f} dB")
sine = 0.9 + 0.4 * 10 ** (-1 / 20) * np.sin(2 * np.pi * signal_bin * time / count)
value = measure.sndr(quantize(sine, ideal_edges), signal_bin + 1)
check("SNDR at the wrong bin is low", value < 0, f"{value:.2f} dB")
raises("SNDR of a record too short", lambda: measure.sndr([512, 513], 1))

# WORST
check("worst magnitude, negative last", measure.worst([0.3, -0.5]) == -0.5)
check("worst magnitude, negative first", measure.worst([-0.5, 0.3]) == -0.5)
check("lowest, rising", measure.worst([58.0, 56.5], key=lambda v: -v) == 56.5)
check("lowest, falling", measure.worst([56.5, 58.0], key=lambda v: -v) == 56.5)
raises("worst of nothing", lambda: measure.worst([]))
raises("worst with a NaN", lambda: measure.worst([1.0, float("nan")]))

# RECORDS
raises("missing record", lambda: measure.read_codes(os.path.join(CASES, "no_such_codes.txt")))
raises("garbled record", lambda: measure.read_codes(os.path.join(CASES, "codes_garbled.txt")))
raises("code out of range", lambda: measure.read_codes(
    os.path.join(CASES, "codes_out_of_range.txt")))

print(f"{len(failures)} failed")
sys.exit(1 if failures else 0)
