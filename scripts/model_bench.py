#!/usr/bin/env python3
import math
import os
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["model/model_run.sv", "model/lodecyc_model.sv", "rtl/lodecyc_ctrl.sv"]
VCM = 0.9
VREF = 0.4
RAMP_MARGIN = 0.045  # past each end, the 40 mV offset budget and some
STEPS_PER_LSB = 10
SINE_COUNT = 4096
SINE_BIN = 511  # 249.51171875 Hz at 2 kS/s, coherent
SINE_AMPLITUDE = VREF * 10 ** (-1 / 20)
OFFSET_CASES = {"plus": 0.040, "minus": -0.040}
AGREE_LEVELS = {"0.6": 0.6, "1.2": 1.2, "0.51": 0.51, "1.29": 1.29}
MINUTES_PER_CONVERSION = 6


class BenchError(RuntimeError):
    pass


def figure(name, value):
    print(f"{name} = {value:.6g}")


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set; run this through signoff")
    return folder


def corner_vdd():
    return float(os.environ.get("SIGNOFF_VDD", "1.8"))


def characterised(folder, noise=True):
    import characterise
    figures = characterise.characterise(folder, noise=noise)["figures"]
    for name, value in figures.items():
        figure(name, value)
    path = os.path.join(folder, "model_params.txt")
    if not os.path.isfile(path):
        raise BenchError(f"the characterisation wrote no {path}")
    return path


# MODEL RUNS
def run_model(folder, name, levels, params="", swap=1, noise=0, seed=1, cb_error=0.0,
              vos_error=0.0, vth_h_error=0.0, vth_l_error=0.0):
    levels_path = os.path.join(folder, f"{name}.levels")
    codes_path = os.path.join(folder, f"{name}.codes")
    binary = os.path.join(folder, f"{name}.vvp")
    np.savetxt(levels_path, np.asarray(levels), fmt="%.9f")
    if os.path.exists(codes_path):
        os.remove(codes_path)
    settings = {"LEVELS": f'"{levels_path}"', "CODES": f'"{codes_path}"',
                "PARAM_FILE": f'"{params}"', "SWAP": swap, "NOISE": noise, "SEED": seed,
                "CB_ERROR": cb_error, "VOS_ERROR": vos_error, "VTH_H_ERROR": vth_h_error,
                "VTH_L_ERROR": vth_l_error, "VDD": corner_vdd()}
    command = ["iverilog", "-g2012", "-o", binary]
    command += [f"-Pmodel_run.{key}={value}" for key, value in settings.items()]
    command += [os.path.join(ROOT, source) for source in SOURCES]
    subprocess.run(command, check=True)
    result = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0 or "$finish called" not in result.stdout + result.stderr:
        raise BenchError(f"model run {name} failed:\n{result.stdout}{result.stderr}")
    codes, peaks = measure.read_codes(codes_path, count=len(levels))
    fit = [line.split("=")[1] for line in result.stdout.splitlines()
           if line.startswith("fit_residual =")]
    return codes, peaks, float(fit[0]) if fit else math.nan


def write_table(path, header, columns):
    with open(path, "w") as handle:
        handle.write(",".join(header) + "\n")
        for row in zip(*columns):
            handle.write(",".join(f"{value:.6g}" if isinstance(value, float) else str(value)
                                  for value in row) + "\n")


# INL
# Without noise, so that each transition is that of the stage's own transfer.
def bench_inl(folder, params):
    levels = measure.ramp(VCM - VREF - RAMP_MARGIN, VCM + VREF + RAMP_MARGIN, STEPS_PER_LSB)
    results = {}
    for mode, swap in (("swap", 1), ("noswap", 0)):
        codes, _, fit = run_model(folder, f"ramp_{mode}", levels, params, swap=swap)
        results[mode] = measure.linearity(levels, codes)
        if mode == "swap":
            write_table(os.path.join(folder, "transfer.csv"), ["vin_v", "code"],
                        [[float(v) for v in levels], [int(c) for c in codes]])
            figure("model_fit_residual_uv", fit * 1e6)
    swap, noswap = results["swap"], results["noswap"]
    write_table(os.path.join(folder, "linearity.csv"),
                ["code", "dnl_swap_lsb", "inl_swap_lsb", "dnl_noswap_lsb", "inl_noswap_lsb"],
                [list(range(1, 1023)), [float(v) for v in swap["dnl"]],
                 [float(v) for v in swap["inl"][:-1]], [float(v) for v in noswap["dnl"]],
                 [float(v) for v in noswap["inl"][:-1]]])
    figure("inl_lsb", swap["inl_max"])
    figure("dnl_lsb", swap["dnl_max"])
    figure("missing_codes", swap["missing"])
    figure("inl_noswap_lsb", noswap["inl_max"])
    figure("dnl_noswap_lsb", noswap["dnl_max"])
    figure("missing_codes_noswap", noswap["missing"])


# SNDR
def sine_levels(shift=0.0):
    index = np.arange(SINE_COUNT)
    return VCM + shift + SINE_AMPLITUDE * np.sin(2 * np.pi * SINE_BIN * index / SINE_COUNT)


def bench_sndr(folder, params):
    print("note: the noise of each sampling event is an estimate from closed-loop .noise "
          "plus kT/C, because ngspice has no periodic noise analysis")
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    codes, _, _ = run_model(folder, "sine", sine_levels(), params, noise=1, seed=seed)
    value = measure.sndr(codes, SINE_BIN)
    figure("sndr_db", value)
    write_table(os.path.join(folder, "sine_codes.csv"), ["index", "code"],
                [list(range(SINE_COUNT)), [int(c) for c in codes]])
    bins, dbfs = measure.spectrum_dbfs(codes)
    write_table(os.path.join(folder, "spectrum.csv"), ["frequency_hz", "dbfs"],
                [[float(b) * 2000.0 / SINE_COUNT for b in bins], [float(v) for v in dbfs]])

    # The sine's mean is VCM, so the mean code less 511.5 is the model's own offset. The
    # offset cases shift the input so that the total input-referred offset is +/-40 mV.
    offset = (codes.mean() - 511.5) * measure.LSB
    figure("model_offset_mv", offset * 1e3)
    for name, total in OFFSET_CASES.items():
        codes, _, _ = run_model(folder, f"sine_offset_{name}", sine_levels(total - offset),
                                params, noise=1, seed=seed)
        figure(f"sndr_offset_{name}_db", measure.sndr(codes, SINE_BIN))


# AGREEMENT
def transistor_deck(folder, level):
    with open(os.path.join(ROOT, "benches", "convert_one.sp")) as handle:
        lines = handle.read().splitlines()
    vvp = os.path.join(folder, "ctrl_cosim.vvp")
    if not os.path.lexists(vvp):
        os.symlink(os.path.join(ROOT, "build", "ctrl", "ctrl_cosim.vvp"), vvp)
    deck = [lines[0], f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}", f".param level={level}"]
    for line in lines[1:]:
        if line.startswith(".include $ROOT/rtl/ctrl_cosim.spice"):
            with open(os.path.join(ROOT, "rtl", "ctrl_cosim.spice")) as view:
                text = view.read()
            # ngspice lowers the case of sim_args, so the controller is linked in here.
            text = text.replace('"$ROOT/build/ctrl/ctrl_cosim.vvp"', '"./ctrl_cosim.vvp"')
            if "./ctrl_cosim.vvp" not in text:
                raise BenchError("rtl/ctrl_cosim.spice no longer names its compiled controller")
            deck.append(text)
        else:
            deck.append(line.replace("$ROOT", ROOT))
    return "\n".join(deck) + "\n"


def transistor_code(folder, name, level):
    from convert import read_code
    run = os.path.join(folder, f"transistors_{name}")
    os.makedirs(run, exist_ok=True)
    with open(os.path.join(run, ".spiceinit"), "w") as init:
        init.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                   "set ngbehavior=hsa\n")
    with open(os.path.join(run, "run.sp"), "w") as deck:
        deck.write(transistor_deck(run, level))
    with open(os.path.join(run, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=log,
                                stderr=subprocess.STDOUT,
                                timeout=MINUTES_PER_CONVERSION * 60)
    with open(os.path.join(run, "run.log")) as log:
        text = log.read()
    if result.returncode != 0:
        raise BenchError(f"the transistor conversion of {level} V failed (see {run}/run.log)")
    return read_code(text)


def bench_agree(folder, params):
    print("note: the model runs without noise here, as the transistor runs have none")
    names = list(AGREE_LEVELS)
    model_codes, _, _ = run_model(folder, "agree", [AGREE_LEVELS[n] for n in names], params)
    differences = {}
    for name, model_code in zip(names, model_codes):
        code = transistor_code(folder, name, AGREE_LEVELS[name])
        differences[name] = int(model_code) - code
        print(f"code_{name.replace('.', 'p')}: transistors {code}, model {int(model_code)}")
    figure("code_diff_lsb", abs(measure.worst([differences["0.6"], differences["1.2"]])))
    figure("code_diff_ends_lsb", abs(measure.worst([differences["0.51"], differences["1.29"]])))


# DIRECTED CASES
# An ideal stage with both trip points moved by 60 mV, in the same and in opposite
# directions, and the OTA offset at +/-8 mV. Every residue must stay within Vref and no
# code may go missing. The offset shifts the input range by about 5 Vos, so inputs within
# 45 mV of either end, which overrange by design, are left out of the residue check.
def bench_cases(folder):
    levels = measure.ramp(VCM - VREF - 0.07, VCM + VREF + 0.07, 8)
    inside = np.abs(levels - VCM) <= VREF - 0.045
    over = 0
    missing = 0
    peak_worst = 0.0
    for high in (0.06, -0.06):
        for low in (0.06, -0.06):
            for vos in (0.008, -0.008):
                name = f"case_h{high * 1e3:+.0f}_l{low * 1e3:+.0f}_vos{vos * 1e3:+.0f}"
                codes, peaks, _ = run_model(folder, name, levels, vth_h_error=high,
                                            vth_l_error=low, vos_error=vos)
                peak = float(np.max(peaks[inside]))
                result = measure.linearity(levels, codes)
                print(f"{name}: residue peak {peak * 1e3:.1f} mV, missing codes "
                      f"{result['missing']}, INL {result['inl_max']:.3f} LSB")
                over += peak > VREF
                missing += result["missing"]
                peak_worst = max(peak_worst, peak)
    figure("residue_peak_mv", peak_worst * 1e3)
    figure("residue_over_vref", over)
    figure("missing_codes_cases", missing)


# IMPOSED CB/CA ERROR
def bench_imposed(folder, params):
    levels = measure.ramp(VCM - VREF - RAMP_MARGIN, VCM + VREF + RAMP_MARGIN, STEPS_PER_LSB)
    errors = [0.0, 0.1, 0.2, 0.3, 0.5, 0.7, 1.0]
    rows = []
    for error in errors:
        row = [error]
        for mode, swap in (("swap", 1), ("noswap", 0)):
            codes, _, _ = run_model(folder, f"imposed_{mode}", levels, params, swap=swap,
                                    cb_error=error / 100)
            row.append(measure.linearity(levels, codes)["inl_max"])
        print(f"CB/CA error {error:.1f} %: INL {row[1]:.3f} LSB swapping, "
              f"{row[2]:.3f} LSB without")
        rows.append(row)
    write_table(os.path.join(folder, "imposed.csv"),
                ["cb_error_pct", "inl_swap_lsb", "inl_noswap_lsb"],
                [[r[0] for r in rows], [r[1] for r in rows], [r[2] for r in rows]])
    figure("imposed_inl_swap_max_lsb", max(r[1] for r in rows))
    figure("imposed_inl_noswap_max_lsb", max(r[2] for r in rows))


def main():
    benches = {"inl": bench_inl, "sndr": bench_sndr, "agree": bench_agree,
               "imposed": bench_imposed}
    which = sys.argv[1] if len(sys.argv) > 1 else ""
    if which not in list(benches) + ["cases"]:
        print(f"usage: model_bench.py {'|'.join(list(benches) + ['cases'])}", file=sys.stderr)
        return 2
    start = time.monotonic()
    try:
        folder = run_folder()
        if which == "cases":
            bench_cases(folder)
        else:
            # Only the SNDR bench runs the model with noise, so only it characterises noise.
            benches[which](folder, characterised(folder, noise=(which == "sndr")))
    except (BenchError, measure.RecordError, subprocess.SubprocessError, OSError,
            KeyError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    print(f"bench_seconds = {time.monotonic() - start:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
