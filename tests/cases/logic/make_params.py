#!/usr/bin/env python3
"""Writes params_ss.json and params_ff.json in this folder.

The band tables are a fit, not a simulation. Each corner's three osc figures from
the CI run in the README (lowest frequency of band 31, highest of band 0, least
overlap of adjacent bands) fix f(band, code) = f_top / (1 + a band) * (1 + (r - 1) code / 1023) / r,
with the DAC span r and the band spacing a solved from them. The DAC step's time
constant follows from the osc bench's step error 5 ns after a step. The TDC step
and dither step are the tdc bench's figures from the same run. The start latency
at ss is the 0.90 ns that the TDC design note gives, and at ff it is the tt figure
(0.67 ns) scaled by the ratio of the steps, not a measurement. The transitions are
those of an ideal line. The divider delay is the loop bench's stand-in value and
the bias settling time the plan's budget, neither measured. Noise terms are left
out, because the logic bench runs the model without noise.
"""
import json
import math
from pathlib import Path

CODES = [0, 128, 320, 512, 700, 895, 1023]
BANDS = list(range(32))
SOURCE = ("fit to the osc and tdc figures of the CI run of signoff/barley.toml given in the "
          "README (schematic); every table point is fitted")

CORNERS = {
    "ss": {"vdd": 1.71, "temp": 125, "low_mhz": 203.8, "high_mhz": 1457.7, "overlap_pct": 51.6,
           "step_ps": 22.57, "step_error_pct": 0.123, "dither_ps": 7.27, "latency_ps": -900.0},
    "ff": {"vdd": 1.89, "temp": -40, "low_mhz": 340.3, "high_mhz": 2290.5, "overlap_pct": 66.4,
           "step_ps": 13.25, "step_error_pct": 0.010, "dither_ps": 2.11,
           "latency_ps": -669.8 * 13.25 / 17.58},
}


def overlap_pct(span, spacing):
    return 100 * (1 / (1 + spacing) - 1 / span) / (1 - 1 / span)


def solve(low_mhz, high_mhz, target_pct):
    ratio = high_mhz / low_mhz
    low, high = 1.05, 3.0
    for _ in range(100):
        span = (low + high) / 2
        spacing = (ratio / span - 1) / 31
        if overlap_pct(span, spacing) < target_pct:
            low = span
        else:
            high = span
    return span, spacing


def params(corner, figures):
    span, spacing = solve(figures["low_mhz"], figures["high_mhz"], figures["overlap_pct"])
    f_hz = [[figures["high_mhz"] * 1e6 / (1 + spacing * band) * (1 + (span - 1) * code / 1023) / span
             for code in CODES] for band in BANDS]
    step = figures["step_ps"] * 1e-12
    latency = figures["latency_ps"] * 1e-12
    return {
        "corner": corner, "vdd": figures["vdd"], "temp": figures["temp"], "netlist": "schematic",
        "source": SOURCE,
        "dco": {
            "bands": BANDS, "codes": CODES,
            "f_hz": [[round(value, -3) for value in row] for row in f_hz],
            "fitted": [[band, code] for band in BANDS for code in CODES],
            "step_tau_s": round(5e-9 / math.log(100 / figures["step_error_pct"]), 13),
            "period_jitter_s": None, "flicker_corner_hz": None,
            "dac_freq_noise_hz2_per_hz": None,
        },
        "divider": {"delay_s": 1.3e-10},
        "tdc": {
            "step_s": step, "latency_s": round(latency, 16),
            "transitions_s": [round((24 + position) * step - latency, 16) for position in range(24)],
            "dither_step_s": figures["dither_ps"] * 1e-12, "noise_s": None, "range_s": 7.5e-9,
        },
        "bias": {"settle_s": 2e-6},
    }


if __name__ == "__main__":
    folder = Path(__file__).resolve().parent
    for corner, figures in CORNERS.items():
        text = json.dumps(params(corner, figures), indent=1)
        (folder / f"params_{corner}.json").write_text(text + "\n")
