#!/usr/bin/env python3
"""Writes params_tt.json, an example model parameter file for the typical corner.

The figures are typed from the README's tt results and the TDC and DCO design
notes (schematic, osc and tdc benches). The tuning table is not a simulation:
each band follows f0 / (1 + 0.1398 band) at code 0, which meets the slowest
band's 256.8 MHz and the fastest band's 1370 MHz (1822.3 MHz at code 1023 over
a range of 1.33), and rises linearly with the code by a range that grows from
1.33 (band 0) to 1.61 (band 31). The TDC transitions carry a made-up INL
pattern with the measured 0.30 LSB of largest DNL. The noise figures are
placeholders of the right order until the model bench measures them.
"""
import json
import math
from pathlib import Path

CODES = [0, 128, 320, 512, 700, 895, 1023]
STEP = 17.58e-12
LATENCY_CODES = -38.1


def band_row(band):
    low = 1370e6 / (1 + 0.1398 * band)
    span = 0.33 + 0.28 * band / 31
    return [round(low * (1 + span * code / 1023), 1) for code in CODES]


def transitions():
    # position p of lap 1 begins where (t + latency) / step = 24 + p
    latency = LATENCY_CODES * STEP
    shape = [0.38 * math.sin(2 * math.pi * p / 24) + 0.255 * math.sin(2 * math.pi * 3 * p / 24 + 0.7)
             for p in range(24)]
    return [round(((24 + p) + shape[p]) * STEP - latency, 16) for p in range(24)]


def params():
    return {
        "corner": "tt", "vdd": 1.8, "temp": 27, "netlist": "schematic",
        "source": "typed from the README's tt results and the design notes; tuning table and noise are "
                  "stand-ins, see tests/cases/model/make_params_tt.py",
        "dco": {
            "bands": list(range(32)),
            "codes": CODES,
            "f_hz": [band_row(band) for band in range(32)],
            "fitted": [],
            "step_tau_s": 1e-9,
            "period_jitter_s": 2e-13,
            "flicker_corner_hz": 1e6,
            "dac_freq_noise_hz2_per_hz": 1e3,
        },
        "divider": {"delay_s": 3e-10},
        "tdc": {
            "step_s": STEP,
            "latency_s": round(LATENCY_CODES * STEP, 16),
            "transitions_s": transitions(),
            "dither_step_s": 4.17e-12,
            "noise_s": 1e-12,
            "range_s": 7.5e-9,
        },
        "bias": {"settle_s": 2e-6},
    }


if __name__ == "__main__":
    path = Path(__file__).with_name("params_tt.json")
    path.write_text(json.dumps(params(), indent=1) + "\n")
