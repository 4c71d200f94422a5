#!/usr/bin/env python3
import argparse
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

import osc
import tdc
from meas import loop as meas
from meas.presets import split_n, write_presets

ROOT = Path(__file__).resolve().parents[1]
VVP = ROOT / "build" / "rtl" / "pll_cosim.vvp"
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

BLOCKS = ("bias_core", "ref_buf", "dco", "divider", "tdc", "out_buf")
UPPER_LEVELS = ("dco", "divider", "tdc")
DCO_CODES = (0, 128, 512, 895, 1023)

REFERENCE_HZ = 100e6
RATIO = 11.99
CYCLES = 150
WINDOW = 20
PHASE_STEP = 0.25
LOGIC_DELAY = 300e-12
CLOCK_LOAD = 100e-15

BANDS = [f"band{k}" for k in range(4, -1, -1)]
DACS = [f"dac{k}" for k in range(9, -1, -1)]
MODS = [f"mod{k}" for k in range(3, -1, -1)]
DITHERS = [f"dith{k}" for k in range(2, -1, -1)]
FINES = [f"fine{k}" for k in range(11, -1, -1)]
COARSE_A = [f"coarse_a{k}" for k in range(4, -1, -1)]
COARSE_B = [f"coarse_b{k}" for k in range(4, -1, -1)]

# order of the wrapper's vectors, most significant bit first
LOGIC_INPUTS = ["ref", "div"] + FINES + COARSE_A + COARSE_B + ["done"]
LOGIC_OUTPUTS = BANDS + DACS + MODS + DITHERS + ["bank", "lock"]


class BenchError(Exception):
    pass


@dataclass
class Setup:
    corner: str
    vdd: float
    header: Path
    netlist: Path | None
    folder: Path
    behavioural: set = field(default_factory=set)
    fitted: bool = False

    @property
    def mode(self):
        return 1 if self.behavioural else 0


@dataclass
class Blocks:
    band: int
    table_hz: list
    code: int
    kdco: float
    step: float
    latency: float
    dither_step: float
    divider_delay: float = 130e-12

    @property
    def period(self):
        return 1 / (RATIO * REFERENCE_HZ)

    @property
    def tc(self):
        return self.period / self.step


# blocks

def predicted_code(codes, frequencies, target):
    if not frequencies[0] <= target <= frequencies[-1]:
        raise BenchError(f"{target / 1e6:.1f} MHz is outside the band, "
                         f"{frequencies[0] / 1e6:.1f} to {frequencies[-1] / 1e6:.1f} MHz")
    return int(round(np.interp(target, frequencies, codes)))


def gain_codes(code, span=128):
    return max(code - span, 0), min(code + span, 1023)


def standin_blocks():
    """Parameters of the stand-ins as they stand in spice/behav. The latency is
    the mean code less the interval over the step, so it sits half a code below
    the stand-in's own latency, which is that of a rounding down."""
    frequencies = [1.05e9, 1.0875e9, 1.2e9, 1.3125e9, 1.35e9]
    target = RATIO * REFERENCE_HZ
    code = predicted_code(DCO_CODES, frequencies, target)
    low, high = gain_codes(code)
    kdco = (np.interp(high, DCO_CODES, frequencies) - np.interp(low, DCO_CODES, frequencies)) / (high - low)
    return Blocks(band=16, table_hz=frequencies, code=code, kdco=kdco,
                  step=20e-12, latency=1.5, dither_step=5e-12)


def measure_dco(setup):
    """Band whose table holds the target nearest mid-code, found as the logic
    does it: a binary search at mid-code, then both bracketing bands."""
    folder = setup.folder / "osc"
    folder.mkdir(exist_ok=True)
    target = RATIO * REFERENCE_HZ / 1e6

    def tuning(band, codes):
        return osc.tuning(str(folder), str(setup.header), str(setup.netlist), band, list(codes), setup.vdd)

    # frequency falls as the band word rises
    fast, slow = 0, 31
    while slow - fast > 1:
        middle = (fast + slow) // 2
        if tuning(middle, [512])[0] >= target:
            fast = middle
        else:
            slow = middle
    table = {band: dict(zip(DCO_CODES, tuning(band, DCO_CODES))) for band in (fast, slow)}
    band = osc.meas.choose_band(table, target)
    code = int(round(osc.meas.predicted_code(table[band], target)))
    low, high = gain_codes(code)
    ends = tuning(band, [low, high])
    kdco = (ends[1] - ends[0]) * 1e6 / (high - low)
    if kdco <= 0:
        raise BenchError(f"DAC gain {kdco:.3g} Hz a code is not positive")
    return band, [table[band][c] * 1e6 for c in DCO_CODES], code, kdco


def measure_blocks(setup):
    """Tuning table, DAC gain and TDC step at the corner."""
    blocks = standin_blocks()
    if setup.fitted or "dco" not in setup.behavioural:
        blocks.band, blocks.table_hz, blocks.code, blocks.kdco = measure_dco(setup)
    if setup.fitted or "tdc" not in setup.behavioural:
        found = tdc.tdc_step(str(setup.folder / "tdc"), str(setup.header), str(setup.netlist))
        blocks.step = found["step_ps"] * 1e-12
        blocks.dither_step = found["dither_step_ps"] * 1e-12

        # the TDC bench gives the latency of a rounding down, the bench uses the mean
        blocks.latency = found["latency_codes"] - 0.5
    return blocks


def make_presets(setup, blocks):
    n_integer, fraction = split_n(RATIO)
    return write_presets(setup.folder, band=blocks.band, dac_start=blocks.code,
                         n_int=n_integer, frac=fraction, tc_codes=blocks.tc,
                         kdco_hz_per_code=blocks.kdco,
                         gd_codes_per_step=-blocks.dither_step / blocks.step)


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


def standin_parameters(setup, blocks):
    lines = []
    if "dco" in setup.behavioural:
        table = " ".join(f"dco_f{k}={f:.6e}" for k, f in enumerate(blocks.table_hz))
        lines.append(f".param {table} dco_band_fit={blocks.band}")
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
    levels.update(bank=0, lock=0)
    return levels


def analog_part(setup, blocks, reference):
    """Supplies, reference, the analog blocks and their loads."""
    pll_ports = (["vdd_ana", "0", "en", "ref_in"] + BANDS + DACS + MODS + DITHERS + ["bank", "ref", "div"]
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


def write_deck(setup, name, title, body, control):
    text = "\n".join([title, ""] + body + ["", ".option method=trap", ".control",
                                          "set num_threads=1"] + control + [".endc", ".end", ""])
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
    if waves["time"][-1] < stop - 1e-12:
        raise BenchError(f"{deck.name} stopped at {waves['time'][-1]:.4g} s of {stop:.4g} s")
    return waves, cpu


# runs

def time_step(blocks):
    return blocks.period / 50


def prerun(setup, blocks, presets, length=60e-9, guess=()):
    """Blocks running at the preset words, the logic held by constant drivers.
    The last window keeps every node, for the loop's initial conditions. The
    stand-ins keep their state in XSPICE, which .ic can't set, so their phase
    and count at that instant are returned as parameters. guess holds the
    conditions of an earlier prerun, given as node sets to help the operating
    point."""
    window = 2.5 * (presets["n_integer"] + 2) * blocks.period
    length = max(length, window + 30e-9)
    body = includes(setup) + standin_parameters(setup, blocks) + [""]
    body += analog_part(setup, blocks, "0") + [""] + constant_part(preset_levels(presets))
    if "dco" not in setup.behavioural:
        body += ["", "* ring start"]
        body += [f".ic v(xpll.{node})={value:.4g}" for node, value in osc.start_voltages(setup.vdd).items()]
    if guess:
        body += ["", "* operating point from the last prerun"]
        body += [line.replace(".ic", ".nodeset", 1) for line in guess if "xpll.xdco.xring" not in line]
    step = time_step(blocks)
    control = [f"tran {step:.4e} {length:.4e} {length - window:.4e} {step:.4e}", "write prerun.raw"]
    deck = write_deck(setup, "prerun", f"* loop prerun at {setup.corner}", body, control)
    waves, _ = run_ngspice(setup, deck, "prerun.raw", length)

    time = waves["time"]
    divided = meas.crossings(time, meas.signal(waves, "div"), setup.vdd / 2)
    clock = meas.crossings(time, meas.signal(waves, "xpll.ck"), setup.vdd / 2)
    if len(divided) < 2 or len(clock) < 10:
        raise BenchError(f"{len(divided)} divided and {len(clock)} clock edges in the prerun window")

    # state halfway between divided edges, so that the next edge is well clear of t = 0
    target = divided[-2] + 0.5 * (divided[-1] - divided[-2])
    index = int(np.argmin(np.abs(time - target)))
    instant = time[index]
    conditions = []
    for name, values in waves.items():
        match = re.fullmatch(r"v\((.+)\)", name) or re.fullmatch(r"([^()]+)", name)
        if not match or name == "time" or "#" in name or name.startswith(("i(", "m.")):
            continue
        node = match.group(1)
        if node.startswith(("a_", "en_src", "ref_src", "vdd")):
            continue
        conditions.append(f".ic v({node})={values[index]:.6g}")

    # the stand-in oscillator has run at one frequency from phase 0
    frequency = (len(clock) - 1) / (clock[-1] - clock[0])
    state = {}
    if "dco" in setup.behavioural:
        state["dco_phase_init"] = 360 * ((frequency * instant) % 1)
    if "divider" in setup.behavioural:
        state["div_count_init"] = int(np.sum((clock > divided[-2]) & (clock <= instant)))

    # divider delay, from the clock edge that launches each divided edge
    launch = clock[np.searchsorted(clock, divided[divided > clock[0]]) - 1]
    delay = float(np.median(divided[divided > clock[0]] - launch))
    return (conditions, state), frequency, delay


def loop_deck(setup, blocks, presets, start, name, first, count, stop, saves):
    conditions, state = start
    body = includes(setup) + standin_parameters(setup, blocks)
    body += [f".param {key}={value:.6g}" for key, value in state.items()] + [""]
    body += analog_part(setup, blocks, pulse_train(first, count)) + [""] + logic_part(preset_levels(presets))
    body += ["", "* state from the prerun"] + conditions
    body += ["", ".save " + " ".join(saves)]
    step = time_step(blocks)
    control = [f"tran {step:.4e} {stop:.9e} 0 {step:.4e}", f"write {name}.raw"]
    return write_deck(setup, name, f"* loop {name} at {setup.corner}", body, control)


def run_loop(setup, blocks, presets, cycles=CYCLES, phase_step=PHASE_STEP):
    if setup.fitted and "divider" in setup.behavioural:
        transistors = replace(setup, behavioural=setup.behavioural - {"divider"})
        _, _, blocks.divider_delay = prerun(transistors, blocks, presets)

    # The tuning table is linear between codes up to 384 apart and misses a curved
    # band by several MHz, so the preset code is corrected from the prerun's own
    # frequency to leave the phase step alone at the start.
    start, frequency, _ = prerun(setup, blocks, presets)
    for _ in range(2):
        correction = int(round((RATIO * REFERENCE_HZ - frequency) / blocks.kdco))
        if correction == 0:
            break
        blocks.code = min(max(blocks.code + correction, 0), 1023)
        presets = make_presets(setup, blocks)
        start, frequency, _ = prerun(setup, blocks, presets, guess=start[0])

    probe = 0.5e-9
    saves = ["v(ref)", "v(div)", "v(ref_in)"]

    # dry run: first divided edge and the reference buffer's delay
    stop = (presets["n_integer"] + 2) * blocks.period + 2e-9
    deck = loop_deck(setup, blocks, presets, start, "dry", probe, 1, stop, saves)
    waves, _ = run_ngspice(setup, deck, "dry.raw", stop)
    time = waves["time"]
    divided = meas.crossings(time, meas.signal(waves, "div"), setup.vdd / 2)
    reference = meas.crossings(time, meas.signal(waves, "ref"), setup.vdd / 2)
    if len(divided) == 0 or len(reference) == 0:
        raise BenchError("no divided or reference edge in the dry run")
    first_divided = divided[0]
    delay = reference[0] - probe

    # first interval is the lock point plus the phase step; at q = 0 the lock point
    # is 2 T less the TDC latency, where the code meets 2 Tc
    lock_point = 2 * blocks.period - blocks.latency * blocks.step
    first = first_divided - lock_point - phase_step * blocks.period - delay
    if first < 0.2e-9:
        raise BenchError(f"first divided edge at {first_divided:.3g} s leaves no room for the reference")
    stop = first + delay + cycles / REFERENCE_HZ + 1e-9
    saves = (["v(ref)", "v(div)", "v(xpll.ck)", "v(lock)", "i(vana)"]
             + [f"v({name})" for name in MODS + DITHERS])
    deck = loop_deck(setup, blocks, presets, start, "loop", first, cycles + 1, stop, saves)
    waves, cpu = run_ngspice(setup, deck, "loop.raw", stop)
    return waves, cpu


def record_blocks(setup, blocks):
    lines = [f"band {blocks.band}", f"dac_start {blocks.code}",
             "table_mhz " + " ".join(f"{f / 1e6:.2f}" for f in blocks.table_hz),
             f"kdco_khz_per_code {blocks.kdco / 1e3:.2f}", f"step_ps {blocks.step * 1e12:.3f}",
             f"latency_codes {blocks.latency:.3f}", f"dither_step_ps {blocks.dither_step * 1e12:.3f}",
             f"tc_codes {blocks.tc:.3f}", f"divider_delay_ps {blocks.divider_delay * 1e12:.1f}"]
    (setup.folder / "blocks.txt").write_text("\n".join(lines) + "\n")


# analysis

def read_log(path):
    """Captured conversions from cosim.log, by cycle."""
    if not path.exists():
        raise BenchError(f"{path} is missing")
    lines = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 8:
            raise BenchError(f"{path}:{number}: unreadable line {line!r}")
        try:
            cycle, code = int(fields[0]), int(fields[1])
            done = int(fields[6])
            start = float(fields[7]) * 1e-9
        except ValueError as error:
            raise BenchError(f"{path}:{number}: {error}")
        lines[cycle] = dict(code=code, done=done, start=start)
    if not lines:
        raise BenchError(f"{path} holds no conversion")
    return lines


def analyse(setup, blocks, waves, log, cycles=CYCLES):
    vdd, threshold = setup.vdd, setup.vdd / 2
    time = waves["time"]
    reference = meas.crossings(time, meas.signal(waves, "ref"), threshold)
    divided = meas.crossings(time, meas.signal(waves, "div"), threshold)
    clock = meas.crossings(time, meas.signal(waves, "xpll.ck"), threshold)
    period = 1 / REFERENCE_HZ

    # last reference cycles, each with its divided edge
    reference = reference[:cycles]
    if len(reference) < cycles:
        raise BenchError(f"{len(reference)} reference edges, {cycles} expected")
    pairs = meas.pair_edges(reference, divided, period)
    window = meas.last_cycles(pairs, min(WINDOW, cycles // 2))
    missing = sum(cycle is None for cycle in window)

    # divider count over the window, one interval ending at each divided edge
    figures = {}
    edges = np.array([cycle.divided for cycle in window if cycle is not None])
    if len(edges) < 2:
        raise BenchError("fewer than two divided edges in the last cycles")
    index = np.searchsorted(divided, edges[0])
    span = divided[max(index - 1, 0): index + len(edges)]
    mods = [meas.signal(waves, name) for name in MODS]
    words = meas.modulus_words(time, mods, span, threshold)
    counts = meas.cycle_counts(clock, span)
    figures["count_error"] = meas.count_error(counts, words) + missing

    # phase error and slips
    slips = 0
    if missing == 0:
        inner = words[-(len(window) - 1):]
        if np.any(inner < 0):
            figures["phase_error_pct"] = 100.0
            slips = 1
        else:
            errors = meas.phase_errors(window, inner, RATIO)
            figures["phase_error_pct"] = 100 * meas.largest_magnitude(errors)
            slips = meas.cycle_slips(errors)
    else:
        figures["phase_error_pct"] = 100.0

    start, stop = window[0 if window[0] else 1].reference, reference[-1] + period
    figures["lock_held"] = meas.lock_held(time, meas.signal(waves, "lock"), start, stop, threshold,
                                          slips, missing)
    figures["analog_power_mw"] = 1e3 * meas.supply_power(time, meas.signal(waves, "i(vana)"),
                                                         start, stop, vdd)

    # captured codes against the waveforms
    dithers = [meas.signal(waves, name) for name in DITHERS]
    codes, intervals, dither, failed = [], [], [], 0
    for number, cycle in enumerate(pairs):
        entry = log.get(number)
        if entry is None:
            continue
        if abs(entry["start"] - reference[number]) > 1e-9:
            raise BenchError(f"cosim.log cycle {number} starts at {entry['start']:.4g} s, "
                             f"the waveform at {reference[number]:.4g} s")
        if cycle is None or not entry["done"]:
            failed += 1
            continue
        codes.append(entry["code"])
        intervals.append(cycle.divided - cycle.reference)
        dither.append(meas.word_at(time, dithers, [cycle.reference - 50e-12], threshold)[0])
    if len(codes) < cycles - 5:
        raise BenchError(f"only {len(codes)} conversions in cosim.log")

    # The TDC bench drives start and stop with its own edges, and the latency moves
    # by a fraction of a code with the edges of ref_buf and the divider. The check
    # is aimed at wrong captures, which miss by many codes, so it is centred on the
    # run's own median offset and the bench's latency is only recorded beside it.
    offsets = meas.code_offsets(codes, intervals, dither, blocks.step, blocks.dither_step)
    latency = float(np.median(offsets))
    with open(setup.folder / "blocks.txt", "a") as handle:
        handle.write(f"latency_in_loop_codes {latency:.3f}\n")
    figures["code_check_errors"] = failed + meas.code_check_errors(offsets, latency)
    return figures


# bench

def parse_arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", default="",
                        help="blocks to run as stand-ins, comma separated, or all")
    parser.add_argument("--fitted", action="store_true",
                        help="fit the stand-ins to the transistor blocks' benches")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--phase-step", type=float, default=PHASE_STEP,
                        help="phase error at the first edge, in oscillator periods")
    return parser.parse_args()


def setup_from_environment(arguments):
    names = {name.strip() for name in arguments.behavioural.split(",") if name.strip()}
    if names == {"all"}:
        names = set(BLOCKS)
    unknown = names - set(BLOCKS)
    if unknown:
        raise BenchError(f"unknown blocks {', '.join(sorted(unknown))}")
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        raise BenchError("SIGNOFF_HEADER is not set")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return Setup(corner=os.environ.get("SIGNOFF_CORNER", "tt"), vdd=float(os.environ.get("SIGNOFF_VDD", 1.8)),
                 header=Path(header).resolve(), netlist=Path(netlist).resolve() if netlist else None,
                 folder=folder, behavioural=names, fitted=arguments.fitted)


def main():
    arguments = parse_arguments()
    try:
        setup = setup_from_environment(arguments)
        if not VVP.exists():
            raise BenchError(f"{VVP} is missing, run make rtl")
        blocks = measure_blocks(setup)
        record_blocks(setup, blocks)
        presets = make_presets(setup, blocks)
        waves, cpu = run_loop(setup, blocks, presets, arguments.cycles, arguments.phase_step)
        record_blocks(setup, blocks)
        figures = analyse(setup, blocks, waves, read_log(setup.folder / "cosim.log"), arguments.cycles)
    except (BenchError, meas.MeasurementError, OSError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1

    figures["cpu_s"] = cpu
    figures["mode"] = setup.mode
    for name in ("lock_held", "phase_error_pct", "count_error", "analog_power_mw",
                 "code_check_errors", "cpu_s", "mode"):
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
