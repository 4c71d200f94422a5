#!/usr/bin/env python3
import argparse
import json
import os
import re
import resource
import subprocess
import sys
from time import process_time
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

import dac
import model as model_bench
import modelrun
import osc
from meas import blocks as block_meas
from meas import loop as meas
from meas import tdc as tdc_meas
from meas.presets import KDCO_SCALE, SAMPLED_LOOP_FACTOR, TC_SCALE, calibrated_words, loop_factor, split_n, write_words

# one ngspice process at a time, so that corners can run side by side
osc.WORKERS = 1

ROOT = Path(__file__).resolve().parents[1]
VVP = ROOT / "build" / "rtl" / "pll_cosim.vvp"
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

BLOCKS = ("bias_core", "ref_buf", "dco", "divider", "tdc", "out_buf")
UPPER_LEVELS = ("dco", "divider", "tdc")
STAND_INS = {"dco", "divider"}
PRERUN_STAND_INS = {"dco", "divider", "tdc"}

# The table holds the codes at which the logic counts (320, 512 and 700) and 128 and 895,
# which bound its gain codes for every accepted code.
TABLE_CODES = (128, 320, 512, 700, 895)
SEARCH_CODE = 512
GAIN_SPAN = 128
LOCAL_SPAN = 16

REFERENCE_HZ = 100e6
RATIO = 11.99
LOGIC_DELAY = 300e-12
CLOCK_LOAD = 100e-15

# settling run, stopped once WINDOW conversions in a row are within Tc/16
CYCLE_LIMIT = 80
WINDOW = 20
LOCK_FRACTION = 1 / 16
PHASE_STEP = 0.25

TRANSISTOR_CYCLES = 10
TRANSISTOR_STEP = 0.25
SMALL_CORRECTION = 4

# the wrapper logs conversion n with its DAC word at reference edge n + LOG_DELAY
LOG_DELAY = 5

BANDS = [f"band{k}" for k in range(4, -1, -1)]
DACS = [f"dac{k}" for k in range(9, -1, -1)]
MODS = [f"mod{k}" for k in range(3, -1, -1)]
DITHERS = [f"dith{k}" for k in range(2, -1, -1)]
FINES = [f"fine{k}" for k in range(11, -1, -1)]
COARSE_A = [f"coarse_a{k}" for k in range(4, -1, -1)]
COARSE_B = [f"coarse_b{k}" for k in range(4, -1, -1)]
TDC_OUTPUTS = FINES + COARSE_A + COARSE_B + ["done"]

# order of the wrapper's vectors, most significant bit first
LOGIC_INPUTS = ["ref", "div"] + TDC_OUTPUTS
LOGIC_OUTPUTS = BANDS + DACS + MODS + DITHERS + ["lock"]


class BenchError(Exception):
    pass


@dataclass
class Setup:
    corner: str
    vdd: float
    temp: float
    header: Path
    netlist: Path | None
    folder: Path
    process: str = "tt"
    behavioural: set = field(default_factory=set)

    def run(self, name, behavioural=()):
        folder = self.folder / name
        folder.mkdir(exist_ok=True)
        return replace(self, folder=folder, behavioural=set(behavioural))


@dataclass
class Blocks:
    band: int
    table_codes: list
    table_hz: list
    code: int
    kdco: float
    step: float
    latency: float
    dither_step: float
    divider_delay: float = 130e-12
    step_tau: float = 50e-12

    @property
    def period(self):
        return 1 / (RATIO * REFERENCE_HZ)

    @property
    def tc(self):
        return self.period / self.step


# blocks, measured as the model bench measures them

def dco_table(setup):
    """The bands that the logic's search visits at code 512, and both bracketing bands at every
    table code. Returns the model's dco group without its timing and noise, and the runs made."""
    folder = str(setup.folder / "dco")
    os.makedirs(folder, exist_ok=True)
    corner = (setup.vdd, setup.temp, setup.process)
    target = RATIO * REFERENCE_HZ / 1e6
    results = {}

    def runs(points, tag):
        model_bench.table_runs(folder, str(setup.header), str(setup.netlist), corner, points, results, tag)

    # frequency falls as the band word rises
    candidate, searched = 0, []
    for bit in range(4, -1, -1):
        band = candidate | 1 << bit
        runs([(band, SEARCH_CODE)], f"search{band}")
        searched.append(band)
        if results[band, SEARCH_CODE] >= target:
            candidate = band
    brackets = (30, 31) if candidate == 31 else (candidate, candidate + 1)
    runs([(band, code) for band in brackets for code in TABLE_CODES if (band, code) not in results], "rows")
    return table_from_runs(results, searched, brackets), len(results)


def table_from_runs(results, searched, brackets):
    """Rows of the model's table from runs in MHz by band and code. A band that the search alone
    visited takes the row of the nearer bracketing band scaled to its own run at 512, which is
    the only code at which the logic reads it, and its other points are listed as fitted."""
    rows, fitted = {}, []
    for band in brackets:
        missing = [code for code in TABLE_CODES if (band, code) not in results]
        if missing:
            raise BenchError(f"band {band} not run at codes {missing}")
        rows[band] = [float(results[band, code]) * 1e6 for code in TABLE_CODES]
        if any(later <= earlier for earlier, later in zip(rows[band], rows[band][1:])):
            raise BenchError(f"band {band} does not rise with the code: "
                             + " ".join(f"{hz / 1e6:.2f}" for hz in rows[band]) + " MHz")
    middle = TABLE_CODES.index(SEARCH_CODE)
    for band in searched:
        if band in rows:
            continue
        if (band, SEARCH_CODE) not in results:
            raise BenchError(f"band {band} was not run at code {SEARCH_CODE}")
        nearest = min(brackets, key=lambda bracket: (abs(bracket - band), bracket))
        scale = float(results[band, SEARCH_CODE]) * 1e6 / rows[nearest][middle]
        rows[band] = [hz * scale for hz in rows[nearest]]
        fitted += [[band, code] for code in TABLE_CODES if code != SEARCH_CODE]
    bands = sorted(rows)
    return {"bands": bands, "codes": list(TABLE_CODES), "f_hz": [rows[band] for band in bands],
            "fitted": fitted, "curve": "spline"}


# The model's loop settles with its noise off, so the flicker corner only has to be
# a valid number.
NO_FLICKER_CORNER = 1.0


@dataclass
class Measured:
    params: dict
    dco_runs: int


def measure_blocks(setup):
    """The model's parameter file at the corner from the model bench's own measurements, cut to
    what a start and a settling run at RATIO need: the DCO around the operating band, the TDC
    converter, the DAC step, the divider delay and the bias start-up. The loop settles without
    noise, so the noise terms are left at zero."""
    header, netlist = str(setup.header), str(setup.netlist)
    folder = setup.folder / "blocks"
    folder.mkdir(exist_ok=True)
    dco, runs = dco_table(setup)
    tdc = model_bench.tdc_parameters(str(folder / "tdc"), header, netlist, setup.vdd, setup.temp)

    # band and code of an ideal calibration, for the DAC step and the bias run
    params = {"dco": dco, "tdc": tdc}
    ideal = modelrun.calibrate(params, RATIO)
    period = 1 / (RATIO * REFERENCE_HZ)
    tau = model_bench.dac_step(str(folder), header, netlist, setup.vdd, ideal["band"], ideal["code"], period)
    delay = model_bench.divider_delay(str(folder), header, netlist, setup.vdd)
    settle = model_bench.bias_settle(str(folder), header, netlist, setup.vdd, ideal["code"])

    dco.update(step_tau_s=tau, period_jitter_s=0.0, flicker_corner_hz=NO_FLICKER_CORNER,
               dac_freq_noise_hz2_per_hz=0.0)
    params = {"corner": setup.corner, "vdd": setup.vdd, "temp": setup.temp, "netlist": "schematic",
              "source": f"loop bench at corner {setup.corner}, bands around N = {RATIO}, no noise",
              "dco": dco, "divider": {"delay_s": delay}, "tdc": tdc, "bias": {"settle_s": settle}}
    try:
        modelrun.load_params(params)
    except modelrun.ModelError as error:
        raise BenchError(str(error))
    return Measured(params=params, dco_runs=runs)


def local_gain_ratio(setup, code):
    """The DAC's own one-code step at code over the secant that calibration takes, from a DC sweep
    on transistors as the dacloop bench makes it."""
    folder = setup.folder / "blocks"
    folder.mkdir(exist_ok=True)
    low, high = max(code - GAIN_SPAN, 0), min(code + GAIN_SPAN, 1023)
    codes = sorted({low, high} | set(range(code - LOCAL_SPAN, code + LOCAL_SPAN + 1)))
    prefix = str(folder / "dac_sweep")
    model_bench.run_deck(prefix + ".sp", dac.deck(str(setup.header), str(setup.netlist), setup.vdd, prefix,
                                                  codes).splitlines(), [prefix + ".txt"])
    return block_meas.local_gain_ratio(dac.meas.read_sweep(prefix + ".txt", codes), code, GAIN_SPAN, LOCAL_SPAN)


def secant(params, band, code):
    """Secant of the model's tuning curve over GAIN_SPAN codes either side of code, as
    calibration takes it."""
    curves = modelrun.band_table(params)
    if band not in curves:
        raise BenchError(f"band {band} is not in the measured table")
    low, high = max(code - GAIN_SPAN, 0), min(code + GAIN_SPAN, 1023)
    return (modelrun.frequency_at(curves[band], high) - modelrun.frequency_at(curves[band], low)) / (high - low)


# start state from the model's own calibration

@dataclass
class Calibration:
    presets: dict
    registers: dict
    gain_factor: float
    local_ratio: float
    kdco_local: float
    cpu: float


def calibrated_start(setup, measured):
    """Preset words from the registers that the logic's own calibration reaches in the model at
    RATIO, on the measured parameters, and the loop gain factor that they give with the true Tc
    and the DAC's own slope at the code."""
    try:
        registers = modelrun.calibrated_registers(measured.params, RATIO, setup.folder / "calibration")
    except modelrun.ModelError as error:
        raise BenchError(f"model calibration: {error}")
    n_integer, fraction = split_n(RATIO)
    try:
        presets = calibrated_words(registers, n_integer, fraction)
    except (TypeError, ValueError) as error:
        raise BenchError(f"calibrated registers: {error}")
    before = cpu_of_children()
    ratio = local_gain_ratio(setup, presets["dac_start"])
    kdco_local = ratio * secant(measured.params, presets["band"], presets["dac_start"])
    tc = 1 / (RATIO * REFERENCE_HZ * measured.params["tdc"]["step_s"])
    factor = loop_factor(presets["gp"], tc, kdco_local)
    record(setup, ["calibrated_registers " + " ".join(f"{name}={registers[name]}" for name in modelrun.CALIBRATED),
                   f"calibrated_lock_cycle {registers['lock_cycle']}",
                   f"tc_codes calibrated {presets['tc'] / TC_SCALE:.3f} true {tc:.3f}",
                   f"kdco_khz_per_code calibrated {presets['kdco'] / KDCO_SCALE / 1e3:.2f} "
                   f"secant {secant(measured.params, presets['band'], presets['dac_start']) / 1e3:.2f} "
                   f"local {kdco_local / 1e3:.2f}",
                   f"dac_local_gain_ratio {ratio:.4f}",
                   f"gain_factor {factor:.4f} nominal {SAMPLED_LOOP_FACTOR}"])
    return Calibration(presets=presets, registers=registers, gain_factor=factor, local_ratio=ratio,
                 kdco_local=kdco_local, cpu=registers["cpu_s"] + cpu_of_children() - before)


def blocks_from(measured, presets):
    """Stand-in values at the start state: the measured row of the start band, the TDC
    converter's step, latency and dither step, the divider delay and the DAC step."""
    params = measured.params
    dco, tdc = params["dco"], params["tdc"]
    band = presets["band"]
    if band not in dco["bands"] or any(point[0] == band for point in dco["fitted"]):
        raise BenchError(f"the calibrated band {band} is not a measured row of the table")
    step = float(tdc["step_s"])

    # the converter gives the latency of a rounding down, the loop uses the mean
    return Blocks(band=band, table_codes=list(dco["codes"]), table_hz=list(dco["f_hz"][dco["bands"].index(band)]),
                  code=presets["dac_start"], kdco=secant(params, band, presets["dac_start"]), step=step,
                  latency=float(tdc["latency_s"]) / step - 0.5, dither_step=float(tdc["dither_step_s"]),
                  divider_delay=float(params["divider"]["delay_s"]), step_tau=float(dco["step_tau_s"]))


def pinned(params, band, code, frequency):
    """The model's parameters with every row scaled so that the band runs at the
    frequency that the transistor prerun measured at its code. At tt the table runs
    of the model bench read 0.2 % below the loop's own DCO there, about 2 MHz or six
    codes, and both the stand-in and the model must start the settling run at the
    frequency that the loop has at its code. Returns the parameters and the scale."""
    try:
        frequency = float(frequency)
    except (TypeError, ValueError):
        raise BenchError(f"prerun frequency {frequency!r} is not a number")
    curves = modelrun.band_table(params)
    if band not in curves:
        raise BenchError(f"band {band} is not in the measured table")
    if not 0 <= code <= 1023 or not np.isfinite(frequency):
        raise BenchError(f"prerun point {frequency!r} Hz at code {code} is not usable")
    scale = frequency / modelrun.frequency_at(curves[band], code)
    if abs(scale - 1) > PIN_LIMIT:
        raise BenchError(f"the prerun reads {100 * (scale - 1):+.2f} % against the table at code {code}")
    dco = params["dco"]
    rows = [[hz * scale for hz in row] for row in dco["f_hz"]]
    return dict(params, dco=dict(dco, f_hz=rows)), scale


# a prerun further than this from the table is a fault, not an offset
PIN_LIMIT = 0.02

# the DCO stand-in's table, as its pwl takes it
STANDIN_CODES = 7
STANDIN_NEAR = (-64, -32, 0, 32, 64)


def standin_table_of(blocks, params, code):
    """Blocks whose stand-in table follows the model's curve of the band: codes 128 and
    895 and points 32 codes apart around code, where the loop runs. Straight lines
    between them then miss the curve by well under a code."""
    curve = modelrun.band_table(params)[blocks.band]
    codes = sorted({128, 895} | {code + offset for offset in STANDIN_NEAR if 128 < code + offset < 895})
    table = [modelrun.frequency_at(curve, point) for point in codes]
    if any(later <= earlier for earlier, later in zip(table, table[1:])):
        raise BenchError("tuning table " + " ".join(f"{f / 1e6:.2f}" for f in table) + " MHz does not rise")
    return replace(blocks, table_codes=codes, table_hz=table, kdco=secant(params, blocks.band, code))


def write_presets(setup, presets):
    return write_words(setup.folder, presets)


# netlists

def subcircuits(path, seen=None):
    """Text of a netlist with its includes expanded."""
    seen = seen if seen is not None else set()
    path = Path(path).resolve()
    if path in seen:
        return ""
    seen.add(path)
    text = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", line, re.IGNORECASE)
        if match:
            include = Path(os.path.expandvars(match.group(1)))
            if not include.is_absolute():
                include = path.parent / include
            text.append(subcircuits(include, seen))
        else:
            text.append(line)
    return "\n".join(text)


def without_subcircuits(text, names):
    """Netlist text with the named subcircuits left out."""
    kept, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            skipping = words[1].lower() in names
        if not skipping:
            kept.append(line)
        if words and words[0].lower() == ".ends":
            skipping = False
    return "\n".join(kept) + "\n"


def cell_netlist(setup):
    if setup.netlist is None:
        raise BenchError("SIGNOFF_NETLIST is not set")
    replaced = {name for name in setup.behavioural if name not in UPPER_LEVELS}
    text = without_subcircuits(subcircuits(setup.netlist), replaced)
    path = setup.folder / "cells.spice"
    path.write_text(text)
    return path


def includes(setup):
    lines = [f".include {setup.header}", f".include {STANDARD_CELLS}", f".include {cell_netlist(setup)}"]
    for block in BLOCKS:
        if block in setup.behavioural:
            lines.append(f".include {ROOT / 'spice' / 'behav' / (block + '.spice')}")
        elif block in UPPER_LEVELS:
            lines.append(f".include {ROOT / 'spice' / (block + '.spice')}")
    lines.append(f".include {ROOT / 'spice' / 'pll_analog.spice'}")
    return lines


def standin_table(blocks):
    """The table in STANDIN_CODES points. A shorter table gets points on the straight line in the
    middle of its widest gaps, which the stand-in's own straight lines hold anyway."""
    codes, table = list(blocks.table_codes), list(blocks.table_hz)
    if len(codes) != len(table) or not 2 <= len(codes) <= STANDIN_CODES:
        raise BenchError(f"the DCO stand-in takes up to {STANDIN_CODES} codes, the table has "
                         f"{len(codes)} codes and {len(table)} frequencies")
    while len(codes) < STANDIN_CODES:
        widest = int(np.argmax(np.diff(codes)))
        if codes[widest + 1] - codes[widest] < 2:
            raise BenchError("the table has no gap left for a point")
        middle = (codes[widest] + codes[widest + 1]) // 2
        codes.insert(widest + 1, middle)
        table.insert(widest + 1, float(np.interp(middle, [codes[widest], codes[widest + 2]],
                                                 [table[widest], table[widest + 1]])))
    return codes, table


def standin_parameters(setup, blocks):
    lines = []
    if "dco" in setup.behavioural:
        codes, table = standin_table(blocks)
        lines.append(".param " + " ".join(f"dco_c{k}={c}" for k, c in enumerate(codes)))
        lines.append(".param " + " ".join(f"dco_f{k}={f:.6e}" for k, f in enumerate(table))
                     + f" dco_band_fit={blocks.band} dco_step_tau={blocks.step_tau:.4e}")
    if "divider" in setup.behavioural:
        lines.append(f".param div_delay={blocks.divider_delay:.4e} div_mod_init={int(RATIO)}")
    if "tdc" in setup.behavioural:
        lines.append(f".param tdc_step={blocks.step:.4e} tdc_latency={(blocks.latency + 0.5) * blocks.step:.4e} "
                     f"tdc_dither_step={blocks.dither_step:.4e}")
    return lines


# decks

def bits(word, width):
    return [(word >> (width - 1 - k)) & 1 for k in range(width)]


def preset_levels(presets):
    levels = dict(zip(BANDS, bits(presets["band"], 5)))
    levels.update(zip(DACS, bits(presets["dac_start"], 10)))
    levels.update(zip(MODS, bits(presets["n_integer"], 4)))
    levels.update({name: 0 for name in DITHERS})
    levels.update(lock=0)
    return levels


def analog_part(setup, blocks, reference):
    """Supplies, reference, the analog blocks and their loads."""
    pll_ports = (["vdd_ana", "0", "en", "ref_in"] + BANDS + DACS + MODS + DITHERS + ["ref", "div"]
                 + FINES + COARSE_A + COARSE_B + ["done", "clk_out"])
    lines = [
        "vana vdd_ana 0 {vdd}",
        "vlog vdd_log 0 {vdd}",
        "",
        "* enable, from the logic supply",
        "ven en_src 0 {vdd}",
        "xen en_src 0 0 vdd_log vdd_log en sky130_fd_sc_hd__buf_2",
        "",
        "* reference through its source resistance",
        f"vref ref_src 0 {reference}",
        "rref ref_src ref_in 50",
        "",
        "xpll " + " ".join(pll_ports) + " pll_analog",
        "",
        "* loads: output pin, logic inputs",
        f"cclk_out clk_out 0 {CLOCK_LOAD:.3e}",
    ]
    lines += [f"cin_{name} {name} 0 2f" for name in LOGIC_INPUTS]
    return lines


def logic_buffers(names):
    return [f"xb_{name} a_{name} 0 0 vdd_log vdd_log {name} sky130_fd_sc_hd__buf_2" for name in names]


def logic_part(levels):
    inputs = " ".join(f"d_{name}" for name in LOGIC_INPUTS)
    outputs = " ".join(f"d_{name}" for name in LOGIC_OUTPUTS)
    analog = " ".join(f"a_{name}" for name in LOGIC_OUTPUTS)
    release = LOGIC_DELAY + 50e-12
    lines = [
        ".model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        ".model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p",
        ".model logic_and d_and rise_delay=1p fall_delay=1p",
        ".model logic_or d_or rise_delay=1p fall_delay=1p",
        f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"{VVP}\"] delay={LOGIC_DELAY:.3e}",
        f"alogic_in [{' '.join(LOGIC_INPUTS)}] [{inputs}] logic_in",
        f"alogic [{inputs}] [{outputs}] logic",
        "",
        "* The logic's outputs read zero until its first events, one logic delay in, so",
        "* they are held at their preset levels until then to keep the blocks in their",
        "* prerun state.",
        f"vhold hold_src 0 pwl(0 {{vdd}} {release:.4e} {{vdd}} {release + 10e-12:.4e} 0)",
        "ahold [hold_src] [d_hold] logic_in",
    ]
    for name in LOGIC_OUTPUTS:
        if levels[name]:
            lines.append(f"ahold_{name} [d_{name} d_hold] h_{name} logic_or")
        else:
            lines.append(f"ahold_{name} [d_{name} ~d_hold] h_{name} logic_and")
    held = " ".join(f"h_{name}" for name in LOGIC_OUTPUTS)
    lines += [f"alogic_out [{held}] [{analog}] logic_out", "",
              "* each logic output reaches the blocks through a kit buffer"]
    lines += logic_buffers(LOGIC_OUTPUTS)
    lines.append("cload_lock lock 0 2f")
    return lines


def constant_part(levels):
    lines = [f"v_{name} a_{name} 0 {'{vdd}' if levels[name] else 0}" for name in LOGIC_OUTPUTS]
    return lines + logic_buffers(LOGIC_OUTPUTS) + ["cload_lock lock 0 2f"]


def pulse_train(first, count):
    """Reference with 100 ps edges, first rising edge starting at first."""
    period = 1 / REFERENCE_HZ
    return (f"pulse(0 {{vdd}} {first:.6e} 100p 100p {period / 2 - 100e-12:.6e} {period:.6e} {count})")


# KLU gave the same figures as the default solver at tt. Device bypass moved the transistor
# DCO by 19 %, so it is kept to the decks whose DCO is the stand-in (loop note on KLU and
# bypass). The decks hold no .noise, which KLU breaks.
SOLVER = ".option method=trap klu"
STANDIN_SOLVER = ".option method=trap klu bypass=1"


def write_deck(setup, name, title, body, control=None):
    solver = STANDIN_SOLVER if "dco" in setup.behavioural else SOLVER
    lines = [title, ""] + body + ["", solver]
    if control is not None:
        lines += [".control", "set num_threads=1"] + control + [".endc"]
    text = "\n".join(lines + [".end", ""])
    path = setup.folder / f"{name}.cir"
    path.write_text(text)
    return path


def run_ngspice(setup, deck, raw, stop):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=setup.folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {log}")
    for pattern in ("simulation(s) aborted", "Timestep too small", "singular matrix", "Error on line"):
        if pattern.lower() in text.lower():
            raise BenchError(f"ngspice: {pattern}, see {log}")
    waves = meas.read_raw(setup.folder / raw)
    if stop is not None and waves["time"][-1] < stop - 1e-12:
        raise BenchError(f"{deck.name} stopped at {waves['time'][-1]:.4g} s of {stop:.4g} s")
    return waves, cpu


# runs

# The step limit follows the blocks on transistors: T/50 while the DCO is, and the TDC
# bench's own limit in the settling run, where the TDC is the fastest block on transistors.
SETTLING_STEP = 20e-12


def time_step(setup, blocks):
    if "dco" in setup.behavioural and "tdc" not in setup.behavioural:
        return SETTLING_STEP
    return blocks.period / 50


def node_conditions(waves, index, skip=("a_", "en_src", "ref_src", "vdd")):
    """Every node voltage at one point of a run, by node."""
    conditions = {}
    for name, values in waves.items():
        match = re.fullmatch(r"v\((.+)\)", name) or re.fullmatch(r"([^()]+)", name)
        if not match or name == "time" or "#" in name or name.startswith(("i(", "m.")):
            continue
        node = match.group(1)
        if not node.startswith(skip):
            conditions[node] = float(values[index])
    return conditions


def ic_lines(conditions):
    return [f".ic v({node})={value:.6g}" for node, value in conditions.items()]


# time before the prerun window, for the bias and the ring to start, and before the
# window of a prerun that starts from an earlier prerun's state
PRERUN_STARTUP = 13e-9
RESTART = 5e-9


@dataclass
class Start:
    conditions: dict
    state: dict
    frequency: float
    drift: float
    divider_delay: float
    next_divided: float
    code: int
    reference_delay: float | None = None
    cpu_a_second: float = 0.0


def prerun(setup, blocks, presets, name="prerun", startup=PRERUN_STARTUP, conditions=None, probe=False):
    """Blocks running at the preset words, the logic held by constant drivers.
    The last window keeps every node, for the loop's initial conditions.
    conditions start it from an earlier prerun. A probe sends one reference
    pulse through ref_buf early in the window to time it."""
    # four divided periods, so that at least three divided edges fall in it at any phase
    window = 4 * (presets["n_integer"] + 2) * blocks.period
    begin = startup
    length = startup + window
    reference = f"pulse(0 {{vdd}} {begin + 1e-9:.4e} 100p 100p 3n 20n 1)" if probe else "0"
    body = includes(setup) + standin_parameters(setup, blocks) + [""]
    body += analog_part(setup, blocks, reference) + [""] + constant_part(preset_levels(presets))
    if conditions:
        body += ["", "* state of an earlier prerun"] + ic_lines(conditions)
    elif "dco" not in setup.behavioural:
        body += ["", "* ring start"]
        body += [f".ic v(xpll.{node})={value:.4g}" for node, value in osc.start_voltages(setup.vdd).items()]
    step = time_step(setup, blocks)
    control = [f"tran {step:.4e} {length:.4e} {begin:.4e} {step:.4e}",
               f"write {name}.raw"]
    deck = write_deck(setup, name, f"* loop prerun at {setup.corner}", body, control)
    waves, cpu = run_ngspice(setup, deck, f"{name}.raw", length)

    time = waves["time"]
    threshold = setup.vdd / 2
    divided = meas.crossings(time, meas.signal(waves, "div"), threshold)
    clock = meas.crossings(time, meas.signal(waves, "xpll.ck"), threshold)
    if len(divided) < 3 or len(clock) < 20:
        raise BenchError(f"{len(divided)} divided and {len(clock)} clock edges in the {name} window")

    # quiet instant halfway between divided edges, with ref and div low
    references = meas.crossings(time, meas.signal(waves, "ref"), threshold)
    clear = begin + 5e-9 if probe else begin
    for later in range(len(divided) - 1, 0, -1):
        instant = divided[later - 1] + 0.5 * (divided[later] - divided[later - 1])
        index = int(np.argmin(np.abs(time - instant)))
        low = all(meas.signal(waves, net)[index] < threshold for net in ("div", "ref"))
        if low and time[index] > clear:
            break
    else:
        raise BenchError(f"no quiet instant in the {name} window")
    instant = time[index]

    # frequency over the window and its change from the first half to the second
    frequency = (len(clock) - 1) / (clock[-1] - clock[0])
    half = len(clock) // 2
    drift = (half / (clock[-1] - clock[-1 - half])) - (half / (clock[half] - clock[0]))

    # the stand-ins keep their state in XSPICE, which .ic can't set, so their phase
    # and count at the instant go in as parameters
    state = {}
    if "dco" in setup.behavioural:
        state["dco_phase_init"] = 360 * ((frequency * instant) % 1)
    if "divider" in setup.behavioural:
        state["div_count_init"] = int(np.sum((clock > divided[later - 1]) & (clock <= instant)))

    # divider delay, from the clock edge that launches each divided edge
    launched = divided[divided > clock[0]]
    delay = float(np.median(launched - clock[np.searchsorted(clock, launched) - 1]))

    start = Start(conditions=node_conditions(waves, index), state=state, frequency=frequency, drift=drift,
                  divider_delay=delay, next_divided=divided[later] - instant, code=presets["dac_start"],
                  cpu_a_second=cpu / length)
    if probe:
        if len(references) != 1:
            raise BenchError(f"{len(references)} reference edges from one probe pulse")
        start.reference_delay = references[0] - (begin + 1e-9)
    return start, cpu


def corrected_start(setup, blocks, presets, **options):
    """Prerun, then the preset code corrected from the prerun's own frequency,
    because the model's spline through codes about 190 apart misses the band
    by a few codes. A stand-in prerun is cheap and is made again from its start.
    Returns the start, the presets and the CPU seconds."""
    start, cpu = prerun(setup, blocks, presets, **options)
    for attempt in range(2):
        correction = int(round((RATIO * REFERENCE_HZ - start.frequency) / blocks.kdco))
        if correction == 0:
            break
        blocks.code = min(max(blocks.code + correction, 0), 1023)
        presets = write_presets(setup, dict(presets, dac_start=blocks.code))
        if "dco" not in setup.behavioural:
            # A transistor prerun costs about 50 CPU-s, and the DAC settles a step of a
            # few codes within a reference cycle, so the run starts from this state.
            if abs(correction) <= SMALL_CORRECTION:
                break

            # a prerun from an earlier one's state needs no time to start up
            options.update(conditions=start.conditions, startup=RESTART)
        start, more = prerun(setup, blocks, presets, name=f"prerun{attempt + 1}", **options)
        cpu += more
    return start, presets, cpu


def loop_deck(setup, blocks, presets, conditions, state, name, first, count, stop, saves, stepped=False):
    body = includes(setup) + standin_parameters(setup, blocks)
    body += [f".param {key}={value:.6g}" for key, value in state.items()] + [""]
    body += analog_part(setup, blocks, pulse_train(first, count)) + [""] + logic_part(preset_levels(presets))
    body += ["", "* state from the prerun"] + ic_lines(conditions)
    body += ["", ".save " + " ".join(saves)]
    if stepped:
        return write_deck(setup, name, f"* loop {name} at {setup.corner}", body)
    step = time_step(setup, blocks)
    control = [f"tran {step:.4e} {stop:.9e} 0 {step:.4e}", f"write {name}.raw"]
    return write_deck(setup, name, f"* loop {name} at {setup.corner}", body, control)


def lock_point(blocks):
    """Interval from the reference edge to the divided edge at q = 0 in lock,
    2 T less the TDC latency, where the code meets 2 Tc."""
    return 2 * blocks.period - blocks.latency * blocks.step


LOOP_SAVES = (["v(ref)", "v(div)", "v(xpll.ck)", "i(vana)"]
              + [f"v({name})" for name in MODS + DITHERS])

FAILURES = ("error", "aborted", "too small", "singular matrix", "fatal")


class Session:
    """ngspice on a pipe, so that a transient can pause between reference
    cycles while the bench reads cosim.log."""

    def __init__(self, setup, deck):
        self.log = open(deck.with_suffix(".log"), "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=setup.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.marks = 0
        self.run("set num_threads=1")

    def run(self, *commands):
        self.marks += 1
        mark = f"bench_mark_{self.marks}"
        self.process.stdin.write("\n".join(commands + (f"echo {mark}",)) + "\n")
        self.process.stdin.flush()
        text = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                break
            text.append(line.lower())
        else:
            raise BenchError(f"ngspice ended early, see {self.log.name}")
        for pattern in FAILURES:
            if any(pattern in line for line in text):
                raise BenchError(f"ngspice: {pattern}, see {self.log.name}")
        return text

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
        self.process.wait()
        self.log.close()

    def kill(self):
        self.process.kill()
        self.process.wait()
        self.log.close()


def stepped_run(setup, deck, blocks, stop, pauses, visit, raw="loop.raw"):
    """Transient of deck to stop, paused at each instant of pauses to call
    visit(index), which returns True to end the run there. The waveforms up to
    the last pause are written to raw."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    step = time_step(setup, blocks)
    session = Session(setup, deck)
    try:
        reached = None
        for index, instant in enumerate(pauses):
            if instant >= stop:
                raise BenchError(f"pause at {instant:.4g} s after the end of the run at {stop:.4g} s")
            start = f"tran {step:.4e} {stop:.9e} 0 {step:.4e}" if index == 0 else "resume"
            session.run("delete all", f"stop when time > {instant:.6e}", start)
            reached = instant
            if visit(index):
                break
        session.run(f"write {raw}")
    except BaseException:
        session.kill()
        raise
    session.close()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    waves = meas.read_raw(setup.folder / raw)
    if reached is None or waves["time"][-1] < reached - 1e-12:
        raise BenchError(f"{deck.name} stopped before its last pause")
    return waves, cpu


def logged(setup):
    """Conversions in cosim.log so far, in cycle order."""
    path = setup.folder / "cosim.log"
    if not path.exists() or not any(line.strip() and not line.startswith("#")
                                    for line in path.read_text().splitlines()):
        return []
    entries = meas.read_cosim_log(path)
    return [entries[cycle] for cycle in sorted(entries)]


def show_conversions(entries, shown, tc):
    for entry in entries:
        if entry["cycle"] in shown:
            continue
        shown.add(entry["cycle"])
        flag = "" if entry["done"] else "  missing stop"
        say(f"  cycle {entry['cycle']:3d}  e {entry['e']:+8.2f} codes  {100 * entry['e'] / tc:+7.2f} % of T"
            f"  dac {entry['dac']:4d}{flag}")


def without_tdc(conditions):
    return {node: value for node, value in conditions.items()
            if not node.startswith("xpll.xtdc.") and node not in TDC_OUTPUTS}


def settling_run(setup, blocks, presets, rest):
    """DCO and divider stand-ins fitted to their benches, the TDC on transistors from its
    rest state, from the preset words with a phase error of T/4, until WINDOW
    conversions in a row are within Tc/16 or CYCLE_LIMIT conversions are logged. The
    prerun and the dry run hold the TDC stand-in, because the logic is held and
    the TDC converts nothing there."""
    standin = replace(setup, behavioural=PRERUN_STAND_INS)
    start, presets, cpu = corrected_start(standin, blocks, presets)
    say(f"  prerun at {start.frequency / 1e6:.3f} MHz at code {start.code}, preset code {presets['dac_start']}")

    # dry run: first divided edge and the reference buffer's delay
    probe = 0.5e-9
    stop = (presets["n_integer"] + 2) * blocks.period + 2e-9
    deck = loop_deck(standin, blocks, presets, start.conditions, start.state, "dry", probe, 1, stop,
                     ["v(ref)", "v(div)", "v(ref_in)"])
    waves, more = run_ngspice(standin, deck, "dry.raw", stop)
    cpu += more
    time = waves["time"]
    divided = meas.crossings(time, meas.signal(waves, "div"), setup.vdd / 2)
    reference = meas.crossings(time, meas.signal(waves, "ref"), setup.vdd / 2)
    if len(divided) == 0 or len(reference) == 0:
        raise BenchError("no divided or reference edge in the dry run")
    delay = reference[0] - probe

    first = divided[0] - lock_point(blocks) - PHASE_STEP * blocks.period - delay
    if first < 0.2e-9:
        raise BenchError(f"first divided edge at {divided[0]:.3g} s leaves no room for the reference")
    period = 1 / REFERENCE_HZ
    stop = first + delay + (CYCLE_LIMIT + LOG_DELAY) * period + 1e-9
    conditions = without_tdc(start.conditions)
    conditions.update(rest)
    deck = loop_deck(setup, blocks, presets, conditions, start.state, "loop", first, CYCLE_LIMIT + LOG_DELAY + 1,
                     stop, LOOP_SAVES, stepped=True)
    pauses = [first + delay + (cycle + LOG_DELAY) * period + 0.5e-9 for cycle in range(CYCLE_LIMIT)]
    threshold = LOCK_FRACTION * blocks.tc
    shown, found = set(), {}

    def visit(index):
        entries = logged(setup)
        show_conversions(entries, shown, blocks.tc)
        found["held"] = meas.held_window(entries, threshold, WINDOW) if entries else None
        found["entries"] = entries
        found["pauses"] = index + 1
        return found["held"] is not None

    record(setup, [f"standin_prerun_cpu_s {cpu:.1f}",
                   f"standin_prerun_cpu_a_cycle_s {start.cpu_a_second / REFERENCE_HZ:.2f}"])
    waves, more = stepped_run(setup, deck, blocks, stop, pauses, visit)
    cycles = found.get("pauses", 0) + LOG_DELAY
    record(setup, [f"loop_cpu_s {more:.1f}", f"reference_cycles {cycles}",
                   f"cpu_a_cycle_s {more / max(cycles, 1):.2f}"])
    return waves, presets, cpu + more, found.get("entries", []), found.get("held"), more / max(cycles, 1)


def tdc_rest(setup):
    """Node voltages of the transistor TDC at rest after one stop edge, which
    clears the state that power-up leaves in it and sets done. The logic drops
    its first capture after the presets, so the code held there never acts."""
    body = [f".include {setup.header}", f".include {STANDARD_CELLS}", f".include {cell_netlist(setup)}",
            f".include {ROOT / 'spice' / 'tdc.spice'}", "", "vana vdd_ana 0 {vdd}", "vlog vdd_log 0 {vdd}"]
    for name in ["ref"] + DITHERS:
        body.append(f"v_{name} a_{name} 0 0")
    body.append(f"v_div a_div 0 pwl(0 0 {CLEAR_EDGE:.3e} 0 {CLEAR_EDGE + 100e-12:.3e} {{vdd}} "
                f"{CLEAR_EDGE + 1e-9:.3e} {{vdd}} {CLEAR_EDGE + 1.1e-9:.3e} 0)")
    for name in ["ref", "div"] + DITHERS:
        body.append(f"xb_{name} a_{name} 0 0 vdd_log vdd_log {name} sky130_fd_sc_hd__buf_2")
    body.append("xtdc vdd_ana 0 ref div " + " ".join(DITHERS + TDC_OUTPUTS) + " tdc")
    body += [f"cin_{name} {name} 0 2f" for name in TDC_OUTPUTS]
    deck = write_deck(setup, "tdc_rest", f"* tdc cleared by a stop at {setup.corner}", body,
                      [f"tran 5p {CLEAR_TIME:.3e} 0 10p", "write tdc_rest.raw"])
    waves, cpu = run_ngspice(setup, deck, "tdc_rest.raw", CLEAR_TIME)
    ends = {name: meas.signal(waves, f"xtdc.{name}")[-1] > setup.vdd / 2 for name in ("en", "enb", "clear")}
    if ends != {"en": False, "enb": True, "clear": False}:
        raise BenchError(f"the TDC is not at rest at the end of its rest run ({ends})")
    conditions = {}
    for node, value in node_conditions(waves, -1).items():
        if node.startswith("xtdc."):
            conditions["xpll." + node] = value
        elif node in TDC_OUTPUTS:
            conditions[node] = value
    if len(conditions) < 100:
        raise BenchError(f"only {len(conditions)} TDC nodes in the rest state")
    return conditions, cpu


CLEAR_EDGE = 0.3e-9
CLEAR_TIME = 3.2e-9


def transistor_start(setup, blocks, presets):
    """State of the transistor loop in lock, from a prerun with the stand-in TDC,
    whose state is then replaced by the transistor TDC's own rest state. The
    operating point of the whole loop on transistors does not converge, that of
    the TDC alone and that of the rest do. Returns the start, the presets with
    the corrected code and the CPU seconds."""
    standin = replace(setup, behavioural={"tdc"})
    start, presets, cpu = corrected_start(standin, blocks, presets, probe=True)
    rest, more = tdc_rest(setup)
    start.conditions = without_tdc(start.conditions)
    start.conditions.update(rest)
    record(setup, [f"prerun_mhz {start.frequency / 1e6:.3f}", f"prerun_drift_mhz {start.drift / 1e6:.3f}",
                   f"dac_start {presets['dac_start']}", f"divider_delay_ps {start.divider_delay * 1e12:.1f}",
                   f"reference_delay_ps {start.reference_delay * 1e12:.1f}",
                   f"prerun_cpu_s {cpu:.1f}", f"tdc_rest_cpu_s {more:.1f}"])
    return start, presets, cpu + more, rest


def transistor_run(setup, blocks, presets, start):
    """Every analog block on transistors, started in lock with a phase step of
    T/4, for TRANSISTOR_CYCLES reference cycles."""
    first = start.next_divided - lock_point(blocks) - TRANSISTOR_STEP * blocks.period - start.reference_delay
    if first < LOGIC_DELAY + 0.2e-9:
        raise BenchError(f"first divided edge at {start.next_divided:.3g} s leaves no room for the reference")

    period = 1 / REFERENCE_HZ
    count = TRANSISTOR_CYCLES + 1
    stop = first + start.reference_delay + TRANSISTOR_CYCLES * period + 0.5e-9
    deck = loop_deck(setup, blocks, presets, start.conditions, {}, "loop", first, count, stop,
                     LOOP_SAVES + [f"v({name})" for name in TDC_OUTPUTS], stepped=True)
    record(setup, [f"first_reference_ns {first * 1e9:.4f}"])
    pauses = [first + start.reference_delay + cycle * period + 0.4e-9 for cycle in range(LOG_DELAY, count)]
    shown = set()

    def visit(index):
        show_conversions(logged(setup), shown, blocks.tc)
        return False

    return stepped_run(setup, deck, blocks, stop + 1e-12, pauses, visit)


def record(setup, lines):
    with open(setup.folder / "blocks.txt", "a") as handle:
        handle.write("\n".join(lines) + "\n")


def record_blocks(setup, blocks):
    record(setup, [f"band {blocks.band}", f"dac_start {blocks.code}",
                   "table_codes " + " ".join(str(code) for code in blocks.table_codes),
                   "table_mhz " + " ".join(f"{f / 1e6:.3f}" for f in blocks.table_hz),
                   f"kdco_khz_per_code {blocks.kdco / 1e3:.2f}", f"step_ps {blocks.step * 1e12:.3f}",
                   f"latency_codes {blocks.latency:.3f}", f"dither_step_ps {blocks.dither_step * 1e12:.3f}",
                   f"tc_codes {blocks.tc:.3f}", f"divider_delay_ps {blocks.divider_delay * 1e12:.1f}",
                   f"step_tau_ps {blocks.step_tau * 1e12:.0f}"])


# analysis

def edges(setup, waves, name):
    return meas.crossings(waves["time"], meas.signal(waves, name), setup.vdd / 2)


def divider_counts(setup, waves, divided):
    """Count error over the intervals between the divided edges given, against
    the words on the mod nets."""
    clock = edges(setup, waves, "xpll.ck")
    mods = [meas.signal(waves, name) for name in MODS]
    words = meas.modulus_words(waves["time"], mods, divided, setup.vdd / 2)
    return meas.count_error(meas.cycle_counts(clock, divided), words), words


def check_starts(log, reference):
    for number, entry in log.items():
        if number >= len(reference):
            raise BenchError(f"cosim.log cycle {number} has no reference edge on the waveforms")
        if abs(entry["start"] - reference[number]) > 1e-9:
            raise BenchError(f"cosim.log cycle {number} starts at {entry['start']:.4g} s, "
                             f"the waveform at {reference[number]:.4g} s")


def captured(setup, waves, instants):
    """Code and done flag on the TDC's outputs at each instant given."""
    time, threshold = waves["time"], setup.vdd / 2

    def levels(name):
        return meas.level_at(time, meas.signal(waves, name), instants, threshold).astype(int)

    fine = [levels(f"fine{k}") for k in range(12)]
    coarse_a = sum(levels(f"coarse_a{k}") << k for k in range(5))
    coarse_b = sum(levels(f"coarse_b{k}") << k for k in range(5))
    codes = [tdc_meas.decode([int(bits[n]) for bits in fine], int(coarse_a[n]), int(coarse_b[n]))
             for n in range(len(instants))]
    return codes, levels("done")


def code_check(setup, blocks, waves, pairs, reference, log):
    """Codes on the TDC's outputs at each capture edge against the interval on
    the waveforms, and against the logic's own capture where it is logged. The
    TDC bench drives start and stop with its own edges, and the latency moves by
    a fraction of a code with the edges of ref_buf and the divider. The check is
    aimed at wrong captures, which miss by many codes, so it is centred on the
    run's own median offset."""
    cycles = range(TRANSISTOR_CYCLES)
    codes, done = captured(setup, waves, reference[1:TRANSISTOR_CYCLES + 1] - CAPTURE_LEAD)
    dithers = [meas.signal(waves, name) for name in DITHERS]
    kept, intervals, dither, failed = [], [], [], 0
    for number in cycles:
        cycle = pairs[number]
        if number in log and log[number]["code"] != codes[number]:
            failed += 1
        elif cycle is None or not done[number]:
            failed += 1
        else:
            kept.append(codes[number])
            intervals.append(cycle.divided - cycle.reference)
            dither.append(meas.word_at(waves["time"], dithers, [cycle.reference - 50e-12], setup.vdd / 2)[0])
    if len(kept) < len(cycles) // 2:
        raise BenchError(f"only {len(kept)} of {len(cycles)} conversions captured cleanly")
    offsets = meas.code_offsets(kept, intervals, dither, blocks.step, blocks.dither_step)
    latency = float(np.median(offsets))
    record(setup, [f"latency_in_loop_codes {latency:.3f}", "codes " + " ".join(str(code) for code in codes),
                   "code_offsets " + " ".join(f"{offset:.2f}" for offset in offsets)])
    return failed + meas.code_check_errors(offsets, latency)


# the TDC's outputs are read this long before the edge that captures them
CAPTURE_LEAD = 100e-12


@dataclass
class Settling:
    figures: dict
    errors: np.ndarray | None
    referred: np.ndarray | None = None


def analyse_settling(setup, blocks, waves, entries, held):
    reference = edges(setup, waves, "ref")
    divided = edges(setup, waves, "div")
    period = 1 / REFERENCE_HZ
    log = {entry["cycle"]: entry for entry in entries}
    if len(log) < WINDOW:
        raise BenchError(f"{len(log)} conversions in cosim.log, at least {WINDOW} needed")
    check_starts(log, reference)
    pairs = meas.pair_edges(reference, divided, period)

    # the held cycles, or the last ones logged when none were held
    last = max(log)
    begin = held if held is not None else last - WINDOW + 1
    window = [pairs[cycle] for cycle in range(begin, begin + WINDOW)]
    missing = sum(cycle is None for cycle in window)
    figures = {"settle_cycles": begin + WINDOW, "held_from": begin if held is not None else -1}

    inside = np.array([cycle.divided for cycle in window if cycle is not None])
    if len(inside) < 2:
        raise BenchError("fewer than two divided edges in the held cycles")
    index = np.searchsorted(divided, inside[0])
    figures["count_error"], _ = divider_counts(setup, waves, divided[max(index - 1, 0): index + len(inside)])
    figures["count_error"] += missing

    # phase error against the lock point, from cycle 0 to the end of the window
    series = range(0, begin + WINDOW)
    errors = None
    if all(pairs[cycle] is not None for cycle in series) and all(cycle in log for cycle in series):
        errors = meas.absolute_errors([pairs[cycle] for cycle in series], [log[cycle]["q"] for cycle in series],
                                      lock_point(blocks), blocks.period)
    if missing or errors is None:
        figures["phase_error_pct"] = 100.0
        slips = 1
    else:
        held_errors = errors[begin:]
        figures["phase_error_pct"] = 100 * meas.largest_magnitude(held_errors) / blocks.period
        slips = meas.cycle_slips(held_errors / blocks.period)
        disagreement = max(abs(errors[cycle] / blocks.step - log[cycle]["e"]) for cycle in series)

        # The lock interval rests on the converter's latency, which the loop's own
        # conversions miss by up to a code. The model's zero is the logic's, so the
        # errors that it is held against are moved to where the logic reads zero.
        offset = float(np.median([errors[cycle] / blocks.step - log[cycle]["e"] for cycle in series]))
        referred = errors - offset * blocks.step
        record(setup, [f"window_from {begin}", f"waveform_against_logic_codes {disagreement:.2f}",
                       f"waveform_offset_codes {offset:.3f}",
                       "errors_ps " + " ".join(f"{value * 1e12:.1f}" for value in errors),
                       "referred_errors_ps " + " ".join(f"{value * 1e12:.1f}" for value in referred)])
        figures["lock_held"] = int(held is not None and missing == 0 and slips == 0)
        return Settling(figures, errors, referred)
    figures["lock_held"] = int(held is not None and missing == 0 and slips == 0)
    return Settling(figures, errors)


def analyse_transistor(setup, blocks, waves, log, dac_start):
    time = waves["time"]
    reference = edges(setup, waves, "ref")
    divided = edges(setup, waves, "div")
    period = 1 / REFERENCE_HZ
    if len(reference) != TRANSISTOR_CYCLES + 1:
        raise BenchError(f"{len(reference)} reference edges, {TRANSISTOR_CYCLES + 1} expected")
    pairs = meas.pair_edges(reference, divided, period)
    check_starts(log, reference)

    # every divided interval from the first reference edge to the last
    counted = divided[(divided > reference[0]) & (divided < reference[-1])]
    if len(counted) < TRANSISTOR_CYCLES - 1:
        raise BenchError(f"{len(counted)} divided edges in {TRANSISTOR_CYCLES} reference cycles")
    figures = {}
    error, words = divider_counts(setup, waves, counted)
    missing = sum(cycle is None for cycle in pairs[:-1])
    figures["transistor_count_error"] = error + missing

    # conversions logged with their DAC words, the first TRANSISTOR_CYCLES - LOG_DELAY + 1
    needed = TRANSISTOR_CYCLES - LOG_DELAY + 1
    if any(number not in log for number in range(needed)):
        raise BenchError(f"{sum(number in log for number in range(needed))} of {needed} conversions in cosim.log")
    conversions = [log[number] for number in range(needed)]
    figures["code_check_errors"] = code_check(setup, blocks, waves, pairs, reference, log)

    # error of every conversion on the waveforms, referred to the logged ones
    if missing:
        figures["correction_ok"] = 0
    else:
        stops = [pairs[number].divided for number in range(TRANSISTOR_CYCLES)]
        mods = [meas.signal(waves, name) for name in MODS]
        phases = meas.running_phase(log[0]["q"], meas.modulus_words(time, mods, stops, setup.vdd / 2), RATIO)
        drift = max(abs(phases[number] - log[number]["q"]) for number in range(needed))
        record(setup, [f"phase_word_drift {drift:.4g}"])
        intervals = [stop - pairs[number].reference for number, stop in enumerate(stops)]
        errors = meas.referred_errors(intervals, phases, blocks.period, blocks.step,
                                      [entry["e"] for entry in conversions])
        figures["correction_ok"] = meas.correction_ok(conversions, errors, dac_start, sign=1)
        record(setup, ["errors_codes " + " ".join(f"{value:.2f}" for value in errors)])

    figures["analog_power_mw"] = 1e3 * meas.supply_power(time, meas.signal(waves, "i(vana)"),
                                                         reference[0], reference[-1], setup.vdd)
    record(setup, ["cycle e dac"] + [f"{entry['cycle']} {entry['e']:.3f} {entry['dac']}" for entry in conversions]
           + ["words " + " ".join(str(word) for word in words)])
    return figures, None if missing else errors * blocks.step


# model

def model_comparison(setup, params, blocks, presets, errors, transistor_errors):
    """Settling time of the model against that of the settling run, in percent,
    with both times in seconds. The model runs on the parameters that this bench
    measured at the corner, from the settling run's preset words, so at the same
    DAC code, and its first error is the settling run's first. The errors of the
    transistor run, in seconds, are recorded beside the two."""
    (setup.folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")

    # Icarus keeps the model's femtosecond time precision, which the drift at the
    # preset code needs.
    folder = setup.folder / "model"
    try:
        modelrun.build(folder, "icarus")
        model = modelrun.settle_from_preset(params, presets, float(errors[0]), len(errors), folder)
    except modelrun.ModelError as error:
        raise BenchError(f"model run: {error}")
    if len(model) != len(errors):
        raise BenchError(f"the model gave {len(model)} cycles, {len(errors)} asked")

    rows = ["cycle settling_ps model_ps transistor_ps"]
    for cycle in range(len(errors)):
        beside = (f"{transistor_errors[cycle] * 1e12:.1f}" if transistor_errors is not None
                  and cycle < len(transistor_errors) else "-")
        rows.append(f"{cycle} {errors[cycle] * 1e12:.1f} {model[cycle] * 1e12:.1f} {beside}")
    record(setup, ["model_errors_ps " + " ".join(f"{value * 1e12:.1f}" for value in model)] + rows)
    for row in rows[:TRANSISTOR_CYCLES + 1]:
        say("  " + "".join(f"{word:>16s}" for word in row.split()))

    threshold = LOCK_FRACTION * blocks.period
    measured = meas.settling_time(errors, threshold, 1 / REFERENCE_HZ)
    modelled = meas.settling_time(model, threshold, 1 / REFERENCE_HZ)
    return measured, modelled, meas.difference_pct(modelled, measured)


# bench

def say(text):
    print(text, file=sys.stderr, flush=True)


STEPS = 6


def begin_step(number, text):
    say(f"step {number} of {STEPS} begins: {text}")


def end_step(number, text):
    say(f"step {number} of {STEPS} ends: {text}")


def parse_arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("--only", choices=("settling", "transistor"),
                        help="make one of the two runs alone")
    parser.add_argument("--summary", metavar="OUTPUT",
                        help="read the output of signoff sim for this bench, list the rows met and "
                             "missed, and exit 0 only if every row is met")
    return parser.parse_args()


# rows of the loop bench at tt
ROWS = ("lock_tt", "lock", "lock_error", "lock_count", "model_agreement", "analog_power",
        "loop_correction", "loop_transistor_count", "loop_code_check")


def row_summary(path):
    try:
        rows = meas.signoff_rows(Path(path).read_text(), ROWS)
    except (OSError, meas.MeasurementError) as error:
        print(f"no summary: {error}")
        return 1
    met = [name for name, (state, _) in rows.items() if state == "met"]
    print(f"{len(met)} of {len(rows)} loop rows met")
    for name, (state, detail) in rows.items():
        print(f"  {name:24s} {state:13s} {detail}")
    return 0 if len(met) == len(rows) else 1


def setup_from_environment():
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        raise BenchError("SIGNOFF_HEADER is not set")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise BenchError("SIGNOFF_NETLIST is not set")
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return Setup(corner=os.environ.get("SIGNOFF_CORNER", "tt"), vdd=float(os.environ.get("SIGNOFF_VDD", 1.8)),
                 temp=float(os.environ.get("SIGNOFF_TEMP", 27)), process=os.environ.get("SIGNOFF_PROCESS", "tt"),
                 header=Path(header).resolve(), netlist=Path(netlist).resolve(), folder=folder)


def cpu_of_children():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


def cpu_seconds(began):
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime + process_time() - began


def summary(figures, notes):
    say("")
    say("loop bench summary")
    for line in notes:
        say(f"  {line}")


def main():
    began = process_time()
    arguments = parse_arguments()
    if arguments.summary:
        return row_summary(arguments.summary)
    figures, notes = {}, []
    try:
        setup = setup_from_environment()
        if not VVP.exists():
            raise BenchError(f"{VVP} is missing, run make rtl")

        begin_step(1, f"blocks at {setup.corner} as the model bench measures them: DCO bands around "
                      f"N = {RATIO}, TDC converter, DAC step, divider and bias")
        measured = measure_blocks(setup)
        (setup.folder / "params.json").write_text(json.dumps(measured.params, indent=1) + "\n")
        figures["blocks_cpu_s"] = cpu_seconds(began)
        tdc = measured.params["tdc"]
        end_step(1, f"{measured.dco_runs} DCO runs, bands {measured.params['dco']['bands']}, "
            f"TDC step {tdc['step_s'] * 1e12:.2f} ps, latency {tdc['latency_s'] * 1e12:.0f} ps, "
            f"DAC step {measured.params['dco']['step_tau_s'] * 1e12:.0f} ps, "
            f"divider {measured.params['divider']['delay_s'] * 1e12:.1f} ps ({figures['blocks_cpu_s']:.0f} CPU-s)")

        begin_step(2, f"model cold start at N = {RATIO} on those parameters, the calibrated registers "
                      f"as the start state")
        before = cpu_seconds(began)
        calibration = calibrated_start(setup, measured)
        presets = calibration.presets
        blocks = blocks_from(measured, presets)
        record_blocks(setup, blocks)
        figures["gain_factor"] = calibration.gain_factor
        figures["calibration_cpu_s"] = cpu_seconds(began) - before
        end_step(2, f"band {presets['band']}, code {presets['dac_start']}, Tc {presets['tc'] / TC_SCALE:.2f} "
            f"codes (true {blocks.tc:.2f}), Kdco {presets['kdco'] / KDCO_SCALE / 1e3:.1f} kHz a code "
            f"(secant {blocks.kdco / 1e3:.1f}, local {calibration.kdco_local / 1e3:.1f}), Gp {presets['gp'] / 4096:.4f}; "
            f"gain factor {calibration.gain_factor:.3f} against {SAMPLED_LOOP_FACTOR} "
            f"({calibration.gain_factor / SAMPLED_LOOP_FACTOR:.3f} of nominal) "
            f"({figures['calibration_cpu_s']:.0f} CPU-s)")

        # the transistor start also gives the divider's delay for its stand-in
        begin_step(3, "prerun, DCO and divider on transistors at the calibrated code, and the TDC at rest")
        transistors = setup.run("transistor")
        operating = replace(blocks)
        start, transistor_presets, start_cpu, rest = transistor_start(transistors, operating,
                                                                      write_presets(transistors, presets))
        end_step(3, f"{start.frequency / 1e6:.3f} MHz at code {start.code}, preset code "
            f"{transistor_presets['dac_start']}, divider delay {start.divider_delay * 1e12:.0f} ps "
            f"({start_cpu:.0f} CPU-s)")
    except (BenchError, meas.MeasurementError, modelrun.ModelError, OSError, ValueError,
            block_meas.MeasurementError, model_bench.BenchError, RuntimeError) as error:
        say(f"loop bench stopped: {error}")
        return 1

    # a failed run is reported and the other still made, so one rerun shows both
    failed = False
    settled = None
    try:
        if arguments.only != "transistor":
            begin_step(4, f"settling run, DCO and divider as stand-ins, TDC on transistors, phase step of T/4, "
                f"until {WINDOW} cycles within Tc/16 (at most {CYCLE_LIMIT})")
            settling = setup.run("settling", STAND_INS)
            model_params, scale = pinned(measured.params, presets["band"], start.code, start.frequency)
            record(settling, [f"table_scale {scale:.5f}"])
            fitted = replace(standin_table_of(blocks, model_params, start.code), divider_delay=start.divider_delay)
            waves, settling_presets, cpu, entries, held, cycle_cpu = settling_run(
                settling, fitted, write_presets(settling, presets), rest)
            record_blocks(settling, fitted)
            settled = analyse_settling(settling, fitted, waves, entries, held)
            figures.update(settled.figures)
            figures["settle_cpu_s"] = cpu
            figures["settle_cycle_cpu_s"] = cycle_cpu
            if figures["lock_held"]:
                notes.append(f"settling run: held within Tc/16 for {WINDOW} cycles from cycle {held}, "
                             f"largest error {figures['phase_error_pct']:.2f} % of T, "
                             f"count error {figures['count_error']}")
            else:
                notes.append(f"settling run: not held within Tc/16 for {WINDOW} cycles in {CYCLE_LIMIT}")
            notes.append(f"settling run: {cycle_cpu:.1f} CPU-s a reference cycle with the TDC on transistors")
            end_step(4, f"{notes[-2]}, {notes[-1]} ({cpu:.0f} CPU-s)")
    except (BenchError, meas.MeasurementError, OSError, ValueError) as error:
        end_step(4, f"failed, {error}")
        notes.append(f"settling run failed: {error}")
        failed = True

    transistor_errors = None
    try:
        if arguments.only != "settling":
            begin_step(5, f"transistor run, every analog block on transistors, {TRANSISTOR_CYCLES} reference cycles "
                f"after a phase step of T/4")
            waves, cpu = transistor_run(transistors, operating, transistor_presets, start)
            log = meas.read_cosim_log(transistors.folder / "cosim.log")
            found, transistor_errors = analyse_transistor(transistors, operating, waves, log,
                                                          transistor_presets["dac_start"])
            figures.update(found)
            figures["transistor_cpu_s"] = start_cpu + cpu
            record(transistors, [f"loop_cpu_s {cpu:.1f}"])
            notes.append(f"transistor run: count error {figures['transistor_count_error']}, "
                         f"correction {'of the right sign' if figures['correction_ok'] else 'wrong or too small'}, "
                         f"{figures['code_check_errors']} codes off the waveforms, "
                         f"analog power {figures['analog_power_mw']:.2f} mW")
            end_step(5, f"{notes[-1]} ({cpu:.0f} CPU-s)")
    except (BenchError, meas.MeasurementError, OSError, ValueError) as error:
        end_step(5, f"failed, {error}")
        notes.append(f"transistor run failed: {error}")
        failed = True

    if settled is not None:
        begin_step(6, "model run on the measured parameters, from the settling run's preset words and first error")
        before = cpu_seconds(began)
        try:
            if settled.referred is None:
                raise BenchError("the settling run has no phase error on every cycle")
            measured_time, model_time, difference = model_comparison(settling, model_params, fitted, settling_presets,
                                                                     settled.referred, transistor_errors)
            figures["settle_time_ns"] = measured_time * 1e9
            figures["model_settle_time_ns"] = model_time * 1e9
            figures["model_error_pct"] = abs(difference)
            notes.append(f"model run: settles in {model_time * 1e9:.1f} ns against {measured_time * 1e9:.1f} ns "
                         f"in the settling run ({difference:+.1f} %)")
        except (BenchError, meas.MeasurementError, OSError, ValueError, RuntimeError) as error:
            notes.append(f"model run: no comparison, {error}")
        figures["model_cpu_s"] = cpu_seconds(began) - before + figures["calibration_cpu_s"]
        end_step(6, f"{notes[-1]} ({cpu_seconds(began) - before:.0f} CPU-s)")
    else:
        say(f"step 6 of {STEPS} skipped: no settling run to compare the model with")

    figures["cpu_s"] = cpu_seconds(began)
    figures["mode"] = 3
    notes.append(f"gain factor of the start state {figures['gain_factor']:.3f} against {SAMPLED_LOOP_FACTOR}")
    notes.append(f"CPU time of the whole bench {figures['cpu_s']:.0f} s")
    summary(figures, notes)

    for name in ("lock_held", "phase_error_pct", "count_error", "held_from", "settle_cycles", "settle_time_ns",
                 "model_settle_time_ns", "model_error_pct", "gain_factor", "settle_cpu_s", "settle_cycle_cpu_s",
                 "transistor_count_error", "correction_ok", "code_check_errors", "analog_power_mw",
                 "transistor_cpu_s", "blocks_cpu_s", "model_cpu_s", "cpu_s", "mode"):
        if name in figures:
            print(f"{name} = {figures[name]:.6g}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
