#!/usr/bin/env python3
import os
import sys
import tempfile

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import measure  # noqa: E402
import model_bench  # noqa: E402

CASES = os.path.join(HERE, "cases")
failures = []


def check(name, condition, detail=""):
    print(f"{'ok  ' if condition else 'FAIL'} {name} {detail}")
    if not condition:
        failures.append(name)


folder = tempfile.mkdtemp(prefix="test_model_")
lsb = measure.LSB

# IDEAL STAGE
# The final halving of the RSD sum puts every edge a quarter LSB below k LSB, so a level
# at the middle of a code, less a quarter, converts to exactly that code.
codes_wanted = np.array([0, 1, 127, 128, 383, 384, 385, 511, 512, 639, 640, 895, 896, 1022, 1023])
levels = 0.5 + (codes_wanted + 0.25) * lsb
codes, _, _ = model_bench.run_model(folder, "ideal", levels)
check("ideal stage codes", np.array_equal(codes, codes_wanted),
      f"{codes.tolist()} against {codes_wanted.tolist()}")

# SWAP
# With CB 1% high, swapping still gives 2v - r, while the flip-around stage is ratio bound.
ramp = measure.ramp(0.44, 1.36, 4)
inl = {}
for mode, swap in (("swap", 1), ("noswap", 0)):
    codes, _, _ = model_bench.run_model(folder, f"cb_{mode}", ramp, swap=swap, cb_error=0.01)
    inl[mode] = measure.linearity(ramp, codes)["inl_max"]
check("1% CB/CA error cancelled by swapping", inl["swap"] < 0.3, f"{inl['swap']:.3f} LSB")
check("1% CB/CA error shows without swapping", inl["noswap"] > 1.0, f"{inl['noswap']:.3f} LSB")

# INJECTION FIT
# A stage walked through the same equations with known injections must be fitted exactly.
synthetic = os.path.join(CASES, "model_params_synthetic.txt")
_, _, residual = model_bench.run_model(folder, "synthetic", [0.9, 0.6, 1.2], synthetic)
check("fit of a known stage", residual < 1e-6, f"{residual * 1e6:.4f} uV")

# BAD PARAMETER FILES
for name, path in (("incomplete parameter file", "model_params_incomplete.txt"),
                   ("missing parameter file", "no_such_params.txt")):
    try:
        model_bench.run_model(folder, "bad", [0.9], os.path.join(CASES, path))
    except model_bench.BenchError as problem:
        check(name, "lodecyc_model" in str(problem), "(run failed)")
    else:
        check(name, False, "(run passed)")

print(f"{len(failures)} failed")
sys.exit(1 if failures else 0)
