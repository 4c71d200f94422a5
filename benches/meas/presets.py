import math
from pathlib import Path

import numpy as np

BANDWIDTH_HZ = 2e6
SAMPLED_LOOP_FACTOR = 0.52
INTEGRAL_SHIFT = 7

# CONTROL bit 7 puts the integral path at Gp/64, with its own factor
FAST_LOOP_FACTOR = 0.50
FAST_INTEGRAL_SHIFT = 6
REFERENCE_HZ = 100e6
COUNT_MODULUS = 12
COUNT_LENGTH = 12

# reference edges from the start of a conversion to the DAC word it moves, and the
# share of a reference period from the reference edge to the divided edge in lock
DAC_EDGE = 5
EDGE_SHARE = 0.17

N_MIN = 6.0
N_MAX = 12.0

TC_SCALE = 256
GP_SCALE = 4096
GD_SCALE = 256
KDCO_SCALE = 2 ** (COUNT_LENGTH + 8) / (COUNT_MODULUS * REFERENCE_HZ)

# the logic's own constant, 0.52 x 2 pi x 2 MHz x 2^28 / (12 x 100 MHz)
GAIN_CONSTANT = 1461746
GAIN_FAST = 1405525

CONTROL_ENABLE = 0x01
CONTROL_START_DITHER = 0x02
CONTROL_MASH_DITHER = 0x04
CONTROL_INL_TABLE = 0x08
CONTROL_AUTO_RELOCK = 0x10
CONTROL_TC_TRIM = 0x20
CONTROL_GD_LEARN = 0x40
CONTROL_INTEGRAL_FAST = 0x80

OVERRIDE_DAC = 0x02

# Preset words, one a line of presets.txt, in the register encodings of
# doc/registers.rst. benches/cosim/pll_cosim.sv loads them at time zero.
#   control    CONTROL; with bit 0 set the sequencer starts in closed-loop
#              tracking with frequency lock taken as reached
#   override   OVERRIDE; bit 1 drives dac_start onto the DAC with the loop open
#   n_integer  integer part of N, also the first modulus
#   fraction   16-bit fraction of N; the MASH starts as if it had run with it
#   band       DCO band
#   dac_start  DAC code, and the integrator's value
#   tc         oscillator period in TDC codes, 8 fractional bits
#   gp         proportional gain, 12 fractional bits; the integral path is Gp/128,
#              or Gp/64 with CONTROL bit 7
#   gd         TDC codes a step of the start dither, signed, 8 fractional bits
#   kdco       DAC gain in units of 1144.4 Hz a code, for a retune in lock
#   c0         fixed base of the DAC in codes, f = Kdco (code + c0)
# The divided edge sits where the bench's own start state puts it; the logic
# expects it at t0 = 2 T, Tc (2 + q) codes after the reference edge.
ORDER = ("control", "override", "n_integer", "fraction", "band", "dac_start", "tc", "gp",
         "gd", "kdco", "c0")


def loop_gains(tc_codes, kdco_hz_per_code, integral_fast=False):
    """Proportional and integral gains in DAC codes a TDC code."""
    tc_codes = _positive(tc_codes, "tc_codes")
    kdco_hz_per_code = _positive(kdco_hz_per_code, "kdco_hz_per_code")
    factor, shift = ((FAST_LOOP_FACTOR, FAST_INTEGRAL_SHIFT) if integral_fast
                     else (SAMPLED_LOOP_FACTOR, INTEGRAL_SHIFT))
    gp = factor * 2 * math.pi * BANDWIDTH_HZ / (tc_codes * kdco_hz_per_code)
    return gp, gp / 2 ** shift


def sampled_loop(factor, gain_error=1.0, integral_shift=INTEGRAL_SHIFT, dac_edge=DAC_EDGE,
                 edge_share=EDGE_SHARE, points=6000):
    """Closed-loop bandwidth (Hz) and peaking (dB) of the sampled loop.

    The DAC word from conversion n is driven from reference edge n + dac_edge,
    so it moves divided edge n + dac_edge by edge_share of a full step and
    edge n + dac_edge + 1 by the whole step. gain_error scales Gp x Tc x Kdco, so an estimate of Tc or Kdco 7%
    low is gain_error = 1.07.
    """
    if not (factor > 0 and gain_error > 0 and dac_edge >= 1 and 0 <= edge_share < 1):
        raise ValueError("factor and gain_error must be positive, dac_edge at least 1")
    f = np.logspace(4, math.log10(REFERENCE_HZ / 2), points)
    z = np.exp(1j * 2 * np.pi * f / REFERENCE_HZ)
    proportional = factor * gain_error * 2 * np.pi * BANDWIDTH_HZ / REFERENCE_HZ
    filter_ = proportional * (1 + 2.0 ** -integral_shift / (1 - 1 / z))
    plant = ((1 - edge_share) * z ** -(dac_edge + 1) + edge_share * z ** -dac_edge) / (1 - 1 / z)
    loop = filter_ * plant
    closed = np.abs(loop / (1 + loop))
    above = np.nonzero(closed >= 1 / math.sqrt(2))[0]
    return float(f[above[-1]]), float(20 * np.log10(closed.max()))


def gain_word(tc_word, kdco_word, integral_fast=False):
    """GP word that the sequencer computes from its TC and KDCO words."""
    if tc_word <= 0 or kdco_word <= 0:
        raise ValueError("tc_word and kdco_word must be positive")
    constant = GAIN_FAST if integral_fast else GAIN_CONSTANT
    return min(0xFFFF, (constant << COUNT_LENGTH) // (tc_word * kdco_word))


def split_n(n):
    """Integer part and 16-bit fraction word nearest to a division ratio."""
    n = float(n)
    if not math.isfinite(n):
        raise ValueError(f"N is not finite: {n}")
    word = round(n * 65536)
    n_integer, fraction = divmod(word, 65536)
    _check_n(n_integer, fraction)
    return n_integer, fraction


def register_words(band, dac_start, n_int, frac, tc_codes, kdco_hz_per_code,
                   gd_codes_per_step, dither=True, mash_dither=True, loop=True,
                   dac_override=False, trims=True, inl_table=True, auto_relock=False,
                   integral_fast=False):
    """Register values, by preset name, in the register encodings.

    With loop set, the sequencer starts in closed-loop tracking, frequency
    lock taken as reached, so the cancellation and the integral path act from
    the first conversion.
    """
    band = _word(band, "band", 31)
    dac_start = _word(dac_start, "dac_start", 1023)
    n_int = _word(n_int, "n_int", 15)
    frac = _word(frac, "frac", 0xFFFF)
    _check_n(n_int, frac)

    gp, _ = loop_gains(tc_codes, kdco_hz_per_code, integral_fast)
    gd = float(gd_codes_per_step)
    if not math.isfinite(gd):
        raise ValueError(f"gd_codes_per_step is not finite: {gd}")

    control = CONTROL_ENABLE if loop else 0
    control |= CONTROL_START_DITHER if dither else 0
    control |= CONTROL_MASH_DITHER if mash_dither else 0
    control |= CONTROL_INL_TABLE if inl_table else 0
    control |= CONTROL_AUTO_RELOCK if auto_relock else 0
    control |= (CONTROL_TC_TRIM | CONTROL_GD_LEARN) if trims else 0
    control |= CONTROL_INTEGRAL_FAST if integral_fast else 0

    target_hz = (n_int + frac / 65536) * REFERENCE_HZ
    c0 = round(target_hz / kdco_hz_per_code) - dac_start

    return {
        "control": control,
        "override": OVERRIDE_DAC if dac_override else 0,
        "n_integer": n_int,
        "fraction": frac,
        "band": band,
        "dac_start": dac_start,
        "tc": _fixed(tc_codes, TC_SCALE, "tc_codes"),
        "gp": _fixed(gp, GP_SCALE, "gp"),
        "gd": _fixed(gd, GD_SCALE, "gd_codes_per_step", signed=True),
        "kdco": _fixed(kdco_hz_per_code, KDCO_SCALE, "kdco_hz_per_code"),
        "c0": _word(c0, "c0", 0xFFFF),
    }


def write_presets(path, band, dac_start, n_int, frac, tc_codes, kdco_hz_per_code,
                  gd_codes_per_step, dither=True, mash_dither=True, loop=True,
                  dac_override=False, trims=True, inl_table=True, auto_relock=False,
                  integral_fast=False):
    """Write presets.txt (into path when it is a folder) and return the words written.

    gd_codes_per_step is the change of code a dither step. The dither delays the
    start edge, so the physical value is negative.
    """
    words = register_words(band, dac_start, n_int, frac, tc_codes, kdco_hz_per_code,
                           gd_codes_per_step, dither, mash_dither, loop, dac_override,
                           trims, inl_table, auto_relock, integral_fast)
    path = Path(path)
    if path.is_dir():
        path = path / "presets.txt"
    path.write_text("".join(f"{name} {words[name]}\n" for name in ORDER))
    return words


def calibrated_words(registers, n_int, frac, dither=True, mash_dither=True, trims=False, inl_table=True):
    """Preset words for closed-loop tracking from the registers that a calibration left: band and
    DAC code, Tc, Kdco, c0, Gp and Gd, each in its register encoding."""
    n_int = _word(n_int, "n_int", 15)
    frac = _word(frac, "frac", 0xFFFF)
    _check_n(n_int, frac)
    words = {name: registers.get(name) for name in ("band", "dac", "tc", "gp", "gd", "kdco", "c0")}
    missing = [name for name, word in words.items() if word is None]
    if missing:
        raise ValueError(f"registers {', '.join(missing)} missing")
    control = CONTROL_ENABLE
    control |= CONTROL_START_DITHER if dither else 0
    control |= CONTROL_MASH_DITHER if mash_dither else 0
    control |= CONTROL_INL_TABLE if inl_table else 0
    control |= (CONTROL_TC_TRIM | CONTROL_GD_LEARN) if trims else 0
    for name in ("tc", "gp", "kdco"):
        if _word(words[name], name, 0xFFFF) == 0:
            raise ValueError(f"register {name} reads zero")
    return {
        "control": control,
        "override": 0,
        "n_integer": n_int,
        "fraction": frac,
        "band": _word(words["band"], "band", 31),
        "dac_start": _word(words["dac"], "dac_start", 1023),
        "tc": words["tc"],
        "gp": words["gp"],
        "gd": _word(words["gd"], "gd", 0xFFFF),
        "kdco": words["kdco"],
        "c0": _word(words["c0"], "c0", 0xFFFF),
    }


def write_words(path, words):
    """Write preset words (into path when it is a folder) in the order the wrapper reads them."""
    missing = [name for name in ORDER if name not in words]
    if missing:
        raise ValueError(f"preset words {', '.join(missing)} missing")
    path = Path(path)
    if path.is_dir():
        path = path / "presets.txt"
    path.write_text("".join(f"{name} {int(words[name])}\n" for name in ORDER))
    return dict(words)


def loop_factor(gp_word, tc_codes, kdco_hz_per_code):
    """Factor of the loop gain that a GP word gives with the true Tc and DAC slope, to set beside
    SAMPLED_LOOP_FACTOR."""
    gp = _positive(gp_word, "gp_word") / GP_SCALE
    return gp * _positive(tc_codes, "tc_codes") * _positive(kdco_hz_per_code, "kdco_hz_per_code") / (
        2 * math.pi * BANDWIDTH_HZ)


def read_presets(path):
    """Register words from a presets file, by name."""
    words = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2 or fields[0] not in ORDER or fields[0] in words:
            raise ValueError(f"{path}:{number}: bad preset line {line!r}")
        words[fields[0]] = int(fields[1])
    missing = [name for name in ORDER if name not in words]
    if missing:
        raise ValueError(f"{path}: missing presets {', '.join(missing)}")
    return words


def _check_n(n_integer, fraction):
    n = n_integer + fraction / 65536
    if not N_MIN <= n <= N_MAX:
        raise ValueError(f"N = {n} is outside {N_MIN} to {N_MAX}")


def _word(value, name, top):
    if isinstance(value, bool) or not isinstance(value, int):
        raise TypeError(f"{name} must be an integer word, not {value!r}")
    if not 0 <= value <= top:
        raise ValueError(f"{name} = {value} is outside 0 to {top}")
    return value


def _positive(value, name):
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive and finite, not {value}")
    return value


def _fixed(value, scale, name, signed=False):
    word = round(value * scale)
    low, high = (-0x8000, 0x7FFF) if signed else (1, 0xFFFF)
    if not low <= word <= high:
        raise ValueError(f"{name} = {value} does not fit its register")
    return word & 0xFFFF
