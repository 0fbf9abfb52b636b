import math

import numpy as np

CODES = 1024
VREFN = 0.5
VREFP = 1.3
LSB = (VREFP - VREFN) / CODES


class RecordError(ValueError):
    pass


def read_codes(path, count=None):
    """Codes, and the residue peak of each conversion, from a model run's codes file."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as problem:
        raise RecordError(f"cannot read {path}: {problem}") from None
    codes = []
    peaks = []
    for number, fields in enumerate(lines, 1):
        if len(fields) not in (1, 2):
            raise RecordError(f"{path}:{number}: expected a code and a peak, got {fields}")
        try:
            code = int(fields[0])
            peak = float(fields[1]) if len(fields) == 2 else math.nan
        except ValueError:
            raise RecordError(f"{path}:{number}: not a code: {' '.join(fields)}") from None
        if not 0 <= code < CODES:
            raise RecordError(f"{path}:{number}: code {code} outside 0 to {CODES - 1}")
        codes.append(code)
        peaks.append(peak)
    if not codes:
        raise RecordError(f"{path} holds no code")
    if count is not None and len(codes) != count:
        raise RecordError(f"{path} holds {len(codes)} codes, expected {count}")
    return np.array(codes), np.array(peaks)


def ramp(start, stop, steps_per_lsb):
    count = int(round((stop - start) / LSB * steps_per_lsb))
    return start + np.arange(count + 1) * (stop - start) / count


# LINEARITY
# Code density of a uniform ramp: the transition into code k lies where the ramp has spent
# as many steps below k as there are samples with a lower code. The fit is the line through
# the first and the last transition.
def linearity(levels, codes):
    levels = np.asarray(levels, dtype=float)
    codes = np.asarray(codes)
    if len(levels) != len(codes) or len(levels) < 2:
        raise RecordError("levels and codes differ in length or are too few")
    steps = np.diff(levels)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps.mean():
        raise RecordError("levels are not a uniform rising ramp")
    if codes.min() != 0 or codes.max() != CODES - 1:
        raise RecordError(f"the ramp reaches codes {codes.min()} to {codes.max()}, "
                          "not both end codes")
    step = steps.mean()
    counts = np.bincount(codes, minlength=CODES)
    below = np.cumsum(counts)[:-1]  # samples with a code below k, for k = 1 .. 1023
    transitions = levels[0] - step / 2 + below * step
    lsb_fit = (transitions[-1] - transitions[0]) / (CODES - 2)
    line = transitions[0] + np.arange(CODES - 1) * lsb_fit
    inl = (transitions - line) / lsb_fit  # codes 1 .. 1023
    dnl = np.diff(transitions) / lsb_fit - 1.0  # codes 1 .. 1022
    return {
        "inl": inl,
        "dnl": dnl,
        "inl_max": float(np.max(np.abs(inl))),
        "dnl_max": float(np.max(np.abs(dnl))),
        "missing": int(np.sum(counts[1:-1] == 0)),
        "lsb_fit": float(lsb_fit),
    }


# SPECTRUM
def sndr(codes, signal_bin):
    """SNDR in dB of a coherent record, rectangular window, DC left out."""
    codes = np.asarray(codes, dtype=float)
    count = len(codes)
    if count < 8 or not 0 < signal_bin < count // 2:
        raise RecordError(f"bin {signal_bin} does not fit a record of {count}")
    spectrum = np.fft.rfft(codes)
    power = np.abs(spectrum) ** 2
    power[1:count // 2] *= 2.0  # one-sided; DC and Nyquist stand once
    signal = power[signal_bin]
    rest = power[1:].sum() - signal
    if rest <= 0:
        raise RecordError("the record holds no noise or distortion")
    return 10.0 * math.log10(signal / rest)


def spectrum_dbfs(codes):
    codes = np.asarray(codes, dtype=float)
    count = len(codes)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[1:count // 2] *= 2.0
    full_scale = (CODES / 2) ** 2 / 2 * count ** 2  # sine of 512 codes amplitude
    return np.arange(len(power)), 10.0 * np.log10(np.maximum(power, 1e-30) / full_scale)


def worst(values, key=abs):
    """The value with the largest key; a list with a NaN or nothing in it fails."""
    values = list(values)
    if not values or any(math.isnan(value) for value in values):
        raise RecordError(f"no worst of {values}")
    return max(values, key=key)
