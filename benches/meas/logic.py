import json
import math
import re
from pathlib import Path

from meas.model import MeasurementError, tuning_at, tuning_code, tuning_slopes

F_REF_HZ = 100e6
N_MIN = 6.0
N_MAX = 12.0
ACCEPTED_CODES = (320, 700)
BANDWIDTH_HZ = 2e6
# the sampled-loop factor and integral ratio that the sequencer documents for its four cycles
# from capture to DAC, in place of the plan's 0.55 and 64 for three, and for its faster
# integral option
GAIN_FACTOR = 0.52
INTEGRAL_RATIO = 128
FAST_GAIN_FACTOR = 0.50
FAST_INTEGRAL_RATIO = 64
GAIN_TOLERANCE = 0.01
TC_TOLERANCE = 0.005
NEAR_EDGE = 0.002
EDGE_CODES = 2

UNKNOWN = re.compile(r"^unknown output bits after reset: (\d+)$", re.MULTILINE)
SUMMARY = re.compile(r"^reset: (\d+) passed, (\d+) failed$", re.MULTILINE)

LINE_FORMS = {
    "read": re.compile(r"^read (\w+) (\d+) (\d+)$"),
    "until": re.compile(r"^until (\w+) (met|timeout) (\d+)$"),
    "watch": re.compile(r"^watch (\w+) cycles (\d+) lock_rises (\d+) lock_falls (\d+) "
                        r"dac_min (\d+) dac_max (\d+) div_edges (\d+) missing (\d+) hold (\d+)$"),
    "end": re.compile(r"^end (\d+)$"),
}


class LogicError(Exception):
    pass


class ParamError(LogicError):
    pass


def reset_unknown(output):
    unknown = UNKNOWN.findall(output)
    summary = SUMMARY.findall(output)
    if len(unknown) != 1 or len(summary) != 1:
        raise LogicError("reset test output has no single result line")
    passed, failed = (int(value) for value in summary[0])
    if passed + failed == 0:
        raise LogicError("reset test ran no check")
    return int(unknown[0])


# model parameters

def load_params(path):
    path = Path(path)
    try:
        params = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ParamError(f"{path}: {error}") from error
    if not isinstance(params, dict):
        raise ParamError(f"{path}: not a parameter object")
    return params


def need(params, *keys):
    value = params
    for key in keys:
        if not isinstance(value, dict) or value.get(key) is None:
            raise ParamError(f"parameter {'.'.join(keys)} is missing")
        value = value[key]
    return value


def positive(params, *keys):
    value = need(params, *keys)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 \
            or not math.isfinite(value):
        raise ParamError(f"parameter {'.'.join(keys)} = {value!r} is not a positive number")
    return float(value)


def band_table(params):
    """Codes, frequencies and spline slopes of each band, checked to rise with the code."""
    bands = need(params, "dco", "bands")
    codes = need(params, "dco", "codes")
    rows = need(params, "dco", "f_hz")
    if not isinstance(codes, list) or len(codes) < 2 \
            or any(isinstance(code, bool) or not isinstance(code, int) for code in codes) \
            or codes != sorted(set(codes)) or codes[0] < 0 or codes[-1] > 1023:
        raise ParamError(f"dco.codes {codes!r} is not an ascending list of DAC codes")
    if not isinstance(bands, list) or not isinstance(rows, list) or len(bands) != len(rows) \
            or len(set(bands)) != len(bands) or not all(band in range(32) for band in bands):
        raise ParamError("dco.bands and dco.f_hz do not pair up")
    table = {}
    for band, row in zip(bands, rows):
        if not isinstance(row, list) or len(row) != len(codes) or any(
                isinstance(value, bool) or not isinstance(value, (int, float))
                or not math.isfinite(value) or value <= 0 for value in row):
            raise ParamError(f"dco.f_hz of band {band} is not {len(codes)} positive frequencies")
        if any(low >= high for low, high in zip(row, row[1:])):
            raise ParamError(f"dco.f_hz of band {band} does not rise with the code")
        freqs = [float(value) for value in row]
        try:
            table[band] = (list(codes), freqs, tuning_slopes(codes, freqs))
        except MeasurementError as error:
            raise ParamError(f"dco.f_hz of band {band}: {error}") from error
    return table


def frequency_at(table, band, code):
    codes, freqs, slopes = table[band]
    if not codes[0] <= code <= codes[-1]:
        raise ParamError(f"code {code} is outside the table of band {band}")
    return tuning_at(codes, freqs, slopes, code)


def predicted_code(table, band, f_hz):
    """Code at which the band runs at f_hz, or None outside its table."""
    return tuning_code(*table[band], f_hz)


def holds(table, band, f_hz):
    if band not in table:
        return False
    code = predicted_code(table, band, f_hz)
    return code is not None and ACCEPTED_CODES[0] <= code <= ACCEPTED_CODES[1]


def holding_bands(table, f_hz):
    return sorted(band for band in table if holds(table, band, f_hz))


def band_choice_ok(table, f_hz, band):
    """Whether a band choice, or None for a flagged calibration failure, is right for f_hz.

    The frequency count resolves about a code, so a choice may lie EDGE_CODES outside the
    accepted window, and a failure is right only where no band holds f_hz that far inside it.
    """
    low, high = ACCEPTED_CODES
    if band is None:
        return not any(low + EDGE_CODES <= predicted_code(table, held, f_hz) <= high - EDGE_CODES
                       for held in holding_bands(table, f_hz))
    code = predicted_code(table, band, f_hz) if band in table else None
    return code is not None and low - EDGE_CODES <= code <= high + EDGE_CODES


def band_targets(table):
    """Targets at, just inside and just outside the accepted windows of adjacent bands.

    Band 0 is the fastest. Only targets within N = 6.0 to 12.0 are kept.
    """
    low, high = ACCEPTED_CODES
    targets = {}
    for band in sorted(table):
        if band + 1 not in table:
            continue
        fast_low = frequency_at(table, band, low)
        slow_high = frequency_at(table, band + 1, high)
        targets[f"band{band}_code{low}"] = fast_low
        targets[f"band{band}_below_code{low}"] = fast_low * (1 - NEAR_EDGE)
        targets[f"band{band}_above_code{low}"] = fast_low * (1 + NEAR_EDGE)
        targets[f"band{band + 1}_code{high}"] = slow_high
        targets[f"band{band + 1}_below_code{high}"] = slow_high * (1 - NEAR_EDGE)
        targets[f"band{band + 1}_above_code{high}"] = slow_high * (1 + NEAR_EDGE)
        if slow_high > fast_low:
            targets[f"band{band}_band{band + 1}_overlap"] = (fast_low + slow_high) / 2
    return {name: f_hz for name, f_hz in targets.items()
            if N_MIN * F_REF_HZ <= f_hz <= N_MAX * F_REF_HZ}


def split_n(f_hz):
    """Integer part and 16-bit fraction of the division ratio nearest to f_hz."""
    word = round(f_hz / F_REF_HZ * 65536)
    n_integer, fraction = divmod(word, 65536)
    if not N_MIN <= word / 65536 <= N_MAX:
        raise ValueError(f"{f_hz / 1e6:.3f} MHz is outside N = {N_MIN} to {N_MAX}")
    return n_integer, fraction


def true_tc(params, f_hz):
    """Oscillator period in TDC codes."""
    return 1 / (f_hz * positive(params, "tdc", "step_s"))


def true_kdco(table, band, code, span=128):
    """DAC gain in Hz a code, the secant over span codes either side, clamped to the table."""
    codes = table[band][0]
    low = max(code - span, codes[0])
    high = min(code + span, codes[-1])
    return (frequency_at(table, band, high) - frequency_at(table, band, low)) / (high - low)


def expected_gains(tc_codes, kdco_hz_per_code, fast=False):
    if not (tc_codes > 0 and kdco_hz_per_code > 0):
        raise LogicError(f"Tc {tc_codes} or Kdco {kdco_hz_per_code} is not positive")
    factor, ratio = (FAST_GAIN_FACTOR, FAST_INTEGRAL_RATIO) if fast else (GAIN_FACTOR, INTEGRAL_RATIO)
    gp = factor * 2 * math.pi * BANDWIDTH_HZ / (tc_codes * kdco_hz_per_code)
    return gp, gp / ratio


def within(value, reference, tolerance):
    return reference != 0 and abs(value / reference - 1) <= tolerance


# simulator output

def parse_run(output):
    """Reads, waits and watches of one case run, by label.

    Every line that starts with a result keyword must have its full form, and the
    run must end with its end line, or the run is garbled.
    """
    result = {"read": {}, "until": {}, "watch": {}, "end": None}
    for line in output.splitlines():
        line = line.strip()
        keyword = line.split(" ", 1)[0]
        if keyword not in LINE_FORMS:
            continue
        match = LINE_FORMS[keyword].match(line)
        if not match:
            raise LogicError(f"garbled result line {line!r}")
        if result["end"] is not None:
            raise LogicError(f"result line after the end: {line!r}")
        fields = match.groups()
        if keyword == "end":
            result["end"] = int(fields[0])
            continue
        label = fields[0]
        if label in result[keyword]:
            raise LogicError(f"{keyword} {label} given twice")
        if keyword == "read":
            result["read"][label] = (int(fields[1]), int(fields[2]))
        elif keyword == "until":
            result["until"][label] = (fields[1] == "met", int(fields[2]))
        else:
            names = ("cycles", "lock_rises", "lock_falls", "dac_min", "dac_max", "div_edges",
                     "missing", "hold")
            result["watch"][label] = dict(zip(names, (int(value) for value in fields[1:])))
    if result["end"] is None:
        raise LogicError("run has no end line")
    return result


def value(result, label):
    """Value of a labelled read, which must be there."""
    if label not in result["read"]:
        raise LogicError(f"no read {label}")
    return result["read"][label][1]


def met(result, label):
    if label not in result["until"]:
        raise LogicError(f"no wait {label}")
    return result["until"][label][0]


def watch(result, label):
    if label not in result["watch"]:
        raise LogicError(f"no watch {label}")
    return result["watch"][label]


def signed(word, bits=16):
    return word - (1 << bits) if word >> (bits - 1) & 1 else word
