import json
import math
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from meas import model as meas
from meas.presets import read_presets, register_words, split_n

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
MODEL = [ROOT / "model" / name for name in
         ("barley_dco_model.sv", "barley_divider_model.sv", "barley_tdc_model.sv", "barley_model_tb.sv")]
TOP = "barley_model_tb"

REFERENCE_HZ = 100e6
SEED = 1

# register map of barley_core
ADDRESS = {"control": 0x00, "n_integer": 0x01, "fraction": 0x02, "status": 0x04, "state": 0x05, "band": 0x06,
           "dac": 0x07, "tc": 0x08, "kdco": 0x09, "c0": 0x0A, "gp": 0x0B, "gd": 0x0C, "chosen_code": 0x1C}
CONTROL_START_DITHER = 0x02
CONTROL_INL_TABLE = 0x08
CONTROL_TRIMS = 0x60
CONTROL_ALL = 0x7F

# ideal calibration, for presets and the jitter shares
CODE_LOW, CODE_HIGH = 320, 700
GAIN_SPAN = 128
TC_LIMIT = 0.005

# bits of the fraction that each DAC word hands to the next in barley_loop
REMAINDER_BITS = 6

SIMULATORS = ("verilator", "icarus")
BUS_START = 6


class ModelError(Exception):
    pass


# parameters

SCALARS = {
    ("dco", "step_tau_s"): "dco_step_tau_s",
    ("dco", "period_jitter_s"): "dco_period_jitter_s",
    ("dco", "flicker_corner_hz"): "dco_flicker_corner_hz",
    ("dco", "dac_freq_noise_hz2_per_hz"): "dco_dac_freq_noise_hz2_per_hz",
    ("divider", "delay_s"): "divider_delay_s",
    ("tdc", "step_s"): "tdc_step_s",
    ("tdc", "latency_s"): "tdc_latency_s",
    ("tdc", "dither_step_s"): "tdc_dither_step_s",
    ("tdc", "noise_s"): "tdc_noise_s",
    ("tdc", "range_s"): "tdc_range_s",
    ("bias", "settle_s"): "bias_settle_s",
}
POSITIVE = {"dco_step_tau_s", "tdc_step_s", "tdc_range_s", "dco_flicker_corner_hz", "bias_settle_s"}


def load_params(params):
    """Parameter dict from a dict or a JSON file, checked for every value the model needs."""
    if isinstance(params, (str, Path)):
        try:
            params = json.loads(Path(params).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ModelError(f"model parameters unreadable: {error}") from error
    if not isinstance(params, dict):
        raise ModelError("model parameters must be a JSON object")
    for group in ("dco", "divider", "tdc", "bias"):
        if not isinstance(params.get(group), dict):
            raise ModelError(f"model parameters: group {group} missing")
    for (group, key), name in SCALARS.items():
        _number(params[group].get(key), f"{group}.{key}", positive=name in POSITIVE)

    dco = params["dco"]
    bands, codes, table = dco.get("bands"), dco.get("codes"), dco.get("f_hz")
    if not isinstance(bands, list) or not bands or len(bands) > 32:
        raise ModelError("model parameters: dco.bands must list 1 to 32 bands")
    if any(not isinstance(b, int) or isinstance(b, bool) or not 0 <= b <= 31 for b in bands):
        raise ModelError("model parameters: dco.bands holds a word outside 0 to 31")
    if len(set(bands)) != len(bands):
        raise ModelError("model parameters: dco.bands repeats a band")
    if not isinstance(codes, list) or not 2 <= len(codes) <= 16:
        raise ModelError("model parameters: dco.codes must list 2 to 16 codes")
    codes = [_number(c, "dco.codes") for c in codes]
    if any(b <= a for a, b in zip(codes, codes[1:])) or codes[0] < 0 or codes[-1] > 1023:
        raise ModelError("model parameters: dco.codes must rise within 0 to 1023")
    if not isinstance(table, list) or len(table) != len(bands):
        raise ModelError("model parameters: dco.f_hz needs a row for each band")
    for row in table:
        if not isinstance(row, list) or len(row) != len(codes):
            raise ModelError("model parameters: a dco.f_hz row does not match dco.codes")
        for value in row:
            _number(value, "dco.f_hz", positive=True)

    if dco.get("curve", "spline") not in ("spline", "straight"):
        raise ModelError(f"model parameters: dco.curve {dco.get('curve')!r} is neither spline nor straight")

    transitions = params["tdc"].get("transitions_s")
    if not isinstance(transitions, list) or len(transitions) != 24:
        raise ModelError("model parameters: tdc.transitions_s needs 24 values")
    for value in transitions:
        _number(value, "tdc.transitions_s")
    return params


def _number(value, name, positive=False):
    if value is None or isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"model parameters: {name} missing or not a number ({value!r})")
    value = float(value)
    if not math.isfinite(value) or (positive and value <= 0):
        raise ModelError(f"model parameters: {name} = {value} is not allowed")
    return value


def parameter_text(params):
    """Flat text for the testbench: a key, a count and the values on each line."""
    params = load_params(params)
    lines = [f"reference_hz 1 {REFERENCE_HZ:.17g}"]
    for (group, key), name in SCALARS.items():
        lines.append(f"{name} 1 {float(params[group][key]):.17g}")
    dco = params["dco"]
    lines.append(f"dco_bands {len(dco['bands'])} " + " ".join(str(b) for b in dco["bands"]))
    lines.append(f"dco_codes {len(dco['codes'])} " + " ".join(f"{float(c):.17g}" for c in dco["codes"]))
    flat = [float(v) for row in dco["f_hz"] for v in row]
    lines.append(f"dco_f_hz {len(flat)} " + " ".join(f"{v:.17g}" for v in flat))
    lines.append("tdc_transitions_s 24 " + " ".join(f"{float(v):.17g}" for v in params["tdc"]["transitions_s"]))
    lines.append(f"dco_curve 1 {1 if dco.get('curve', 'spline') == 'straight' else 0}")
    return "\n".join(lines) + "\n"


# build

def build(folder, simulator="verilator"):
    """Compile the logic and the block models into folder; returns the path of the executable."""
    if simulator not in SIMULATORS:
        raise ModelError(f"unknown simulator {simulator}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(path) for path in RTL + MODEL]
    if simulator == "verilator":
        objects = folder / "obj_verilator"
        command = ["verilator", "--binary", "--timing", "--no-sched-zero-delay", "--x-initial", "unique", "--timescale", "1ps/1fs", "-j", "1", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                   "--top-module", TOP, "--Mdir", str(objects), "-o", "barley_model"] + sources
        target = objects / "barley_model"
    else:
        target = folder / "barley_model.vvp"
        command = ["iverilog", "-g2012", "-s", TOP, "-o", str(target)] + sources
    if shutil.which(command[0]) is None:
        raise ModelError(f"{command[0]} is not installed")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"build_{simulator}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.exists():
        raise ModelError(f"{simulator} build failed, see {folder / f'build_{simulator}.log'}")
    (folder / "simulator").write_text(simulator + "\n")
    return target


def built(folder):
    folder = Path(folder).resolve()
    marker = folder / "simulator"
    if not marker.exists():
        return None
    simulator = marker.read_text().strip()
    target = folder / "obj_verilator" / "barley_model" if simulator == "verilator" else folder / "barley_model.vvp"
    return (simulator, target) if target.exists() else None


# cases

@dataclass
class Case:
    """Commands by reference cycle. After wait_lock, cycles count from the cycle of the lock."""
    name: str
    commands: list = field(default_factory=list)
    segment: int = 0
    presets: dict = None

    def add(self, cycle, *words):
        self.commands.append((self.segment, int(cycle), len(self.commands), words))

    def wait_lock(self, cycle, limit):
        self.add(cycle, "wait_lock", int(limit))
        self.segment += 1

    def text(self):
        lines = []
        for _, cycle, _, words in sorted(self.commands):
            lines.append(" ".join([str(cycle)] + [_word(w) for w in words]))
        return "\n".join(lines) + "\n"


def _word(value):
    if isinstance(value, float):
        return f"{value:.17g}"
    return str(value)


@dataclass
class Run:
    cycles: np.ndarray
    theta: np.ndarray
    lock: np.ndarray
    band: np.ndarray
    dac: np.ndarray
    missing: np.ndarray
    interval_s: np.ndarray
    samples: np.ndarray
    reads: list
    assertions: list
    tc_errors: list
    locks: list
    end_cycle: int
    holds: int
    out_of_range: int
    cpu_s: float


def read_log(path):
    """Parse model.log; a log without its end line is a failed run."""
    cycles, samples, reads, assertions, tc_errors, locks = [], [], [], [], [], []
    end = None
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"model log unreadable: {error}") from error
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] == "#":
            continue
        try:
            if fields[0] == "c" and len(fields) == 8:
                cycles.append([float(f) for f in fields[1:]])
            elif fields[0] == "p" and len(fields) == 3:
                samples.append(float(fields[2]))
            elif fields[0] == "r" and len(fields) == 3:
                reads.append((int(fields[1]), int(fields[2])))
            elif fields[0] == "t" and len(fields) == 3:
                tc_errors.append((int(fields[1]), float(fields[2])))
            elif fields[0] == "l" and len(fields) == 2:
                locks.append(int(fields[1]))
            elif fields[0] == "a" and len(fields) >= 3:
                assertions.append((int(fields[1]), fields[2], " ".join(fields[3:])))
            elif fields[0] == "end" and len(fields) == 5:
                end = (int(fields[1]), int(fields[2]), int(fields[3]), int(fields[4]))
            else:
                raise ValueError("unknown line")
        except ValueError as error:
            raise ModelError(f"{path}:{number}: unreadable line {line!r}") from error
    if end is None:
        raise ModelError(f"{path}: the run did not reach its end")
    if end[1] != len(assertions):
        raise ModelError(f"{path}: {end[1]} assertions counted, {len(assertions)} logged")
    table = np.array(cycles, dtype=float).reshape(-1, 7)
    return Run(cycles=table[:, 0].astype(int), theta=table[:, 1], lock=table[:, 2].astype(int),
               band=table[:, 3].astype(int), dac=table[:, 4].astype(int), missing=table[:, 5].astype(int),
               interval_s=table[:, 6] * 1e-12,
               samples=np.array(samples), reads=reads, assertions=assertions, tc_errors=tc_errors,
               locks=locks, end_cycle=end[0], holds=end[2], out_of_range=end[3], cpu_s=0.0)


def run_case(folder, params, case):
    """Run one case in its own folder below folder and return its parsed log."""
    found = built(folder)
    if found is None:
        raise ModelError(f"no model build in {folder}")
    simulator, target = found
    work = Path(folder).resolve() / case.name
    work.mkdir(parents=True, exist_ok=True)
    (work / "model_params.txt").write_text(parameter_text(params))
    (work / "model_case.txt").write_text(case.text())
    if case.presets is not None:
        (work / "presets.txt").write_text("".join(f"{name} {int(word)}\n" for name, word in case.presets.items()))
    log = work / "model.log"
    if log.exists():
        log.unlink()
    # Verilator starts every flop at one, so that the first fall of rst_n reaches both reset
    # synchronisers as an edge, as it does from the unknown state in Icarus
    command = [str(target), "+verilator+rand+reset+1"] if simulator == "verilator" else ["vvp", "-n", str(target)]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (work / "simulator.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"case {case.name} failed in {simulator}: {_last_line(result)}")
    run = read_log(log)
    run.cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return run


def _last_line(result):
    lines = [line for line in (result.stdout + result.stderr).splitlines() if line.strip()]
    return lines[-1] if lines else f"exit {result.returncode}"


# ideal calibration

def band_table(params):
    """Each band's codes, frequencies and spline slopes, the curve of the model's DCO. A table
    of straight lines carries no slopes."""
    dco = params["dco"]
    codes = np.array(dco["codes"], dtype=float)
    table = {}
    for band, row in zip(dco["bands"], dco["f_hz"]):
        hz = np.array(row, dtype=float)
        if np.any(np.diff(hz) <= 0):
            raise ModelError(f"band {band}: the tuning curve does not rise with the code")
        slopes = None if dco.get("curve", "spline") == "straight" else meas.tuning_slopes(codes, hz)
        table[band] = (codes, hz, slopes)
    return table


def frequency_at(curve, code):
    codes, hz, slopes = curve
    if slopes is None:
        return float(np.interp(code, codes, hz))
    return meas.tuning_at(codes, hz, slopes, code)


def predicted_code(curve, target_hz):
    codes, hz, slopes = curve
    if target_hz < hz[0]:
        return -1.0
    if target_hz > hz[-1]:
        return 2048.0
    if slopes is None:
        return float(np.interp(target_hz, hz, codes))
    return meas.tuning_code(codes, hz, slopes, target_hz)


def calibrate(params, ratio):
    """Band, start code, Tc and DAC gain as the band search and calibrations find them."""
    target = ratio * REFERENCE_HZ
    choices = []
    for band, curve in band_table(params).items():
        code = predicted_code(curve, target)
        if CODE_LOW <= code <= CODE_HIGH:
            choices.append((abs(code - 512), band, code))
    if not choices:
        raise ModelError(f"no band holds {target / 1e6:.2f} MHz within codes {CODE_LOW} to {CODE_HIGH}")
    _, band, code = min(choices)
    curve = band_table(params)[band]
    low, high = max(round(code) - GAIN_SPAN, 0), min(round(code) + GAIN_SPAN, 1023)
    kdco = (frequency_at(curve, high) - frequency_at(curve, low)) / (high - low)
    tc = 1.0 / (target * params["tdc"]["step_s"])
    return dict(band=band, code=int(round(code)), kdco=kdco, tc=tc,
                gd=-params["tdc"]["dither_step_s"] / params["tdc"]["step_s"])


def calibrated_words(params, ratio, dither=True):
    """Preset words for ratio from the parameter file, as a perfect calibration would set them."""
    found = calibrate(params, ratio)
    n_integer, fraction = split_n(ratio)
    return register_words(found["band"], found["code"], n_integer, fraction, found["tc"], found["kdco"],
                          found["gd"], dither=dither)


def noise(case, cycle, on=True, seed=SEED):
    case.add(cycle, "seed", seed)
    for source in ("white", "flicker", "dac", "tdc"):
        case.add(cycle, "noise", source, 1 if on else 0)


def ratio_of(words):
    return words["n_integer"] + words["fraction"] / 65536


# settling after a phase step, for the loop bench

SETTLE_LOCK_CYCLES = 400
SETTLE_REFERENCE = 20


def settle(params, presets, phase_step_s, cycles, folder):
    """Phase error in seconds at each reference cycle after a DCO phase step of phase_step_s,
    from the preset state in closed-loop tracking, noise off; the first value is the cycle of the step."""
    params = load_params(params)
    words = read_presets(presets) if isinstance(presets, (str, Path)) else dict(presets)
    if int(cycles) < 2:
        raise ModelError("settle needs two or more cycles")
    if built(folder) is None:
        build(folder)
    case = Case("settle", presets=words)
    case.add(0, "preset")
    noise(case, 0, on=False)
    ratio = ratio_of(words)
    case.add(0, "target", ratio)
    case.add(SETTLE_LOCK_CYCLES, "dco_step", float(phase_step_s))
    case.add(SETTLE_LOCK_CYCLES + int(cycles) + 1, "finish")
    run = run_case(folder, params, case)
    _no_assertions(run, case)

    period = 1.0 / (ratio * REFERENCE_HZ)
    before = (run.cycles > SETTLE_LOCK_CYCLES - SETTLE_REFERENCE) & (run.cycles <= SETTLE_LOCK_CYCLES)
    if not np.all(run.lock[before]):
        raise ModelError("settle: the loop is not in lock before the step")
    reference = np.mean(run.theta[before])
    after = run.cycles > SETTLE_LOCK_CYCLES
    errors = -(run.theta[after] - reference) * period
    return [float(e) for e in errors[:int(cycles)]]


# settling from the preset words, for the loop bench's comparison with its settling run

PRESET_STEP_CYCLE = 1
FIRST_ERROR_TOLERANCE_S = 0.1e-12


def settle_from_preset(params, presets, first_error_s, cycles, folder):
    """Phase error in seconds at each divided edge after a DCO phase step, noise off, from the
    preset words with no lock before it, so that the DAC code and the frequency left at it are
    those of the presets. The model starts in phase, and the step follows its first conversion.
    The step is sized by a first run so that the next conversion, the first value, has the error
    first_error_s."""
    params = load_params(params)
    words = read_presets(presets) if isinstance(presets, (str, Path)) else dict(presets)
    if int(cycles) < 2:
        raise ModelError("settle_from_preset needs two or more cycles")
    if built(folder) is None:
        build(folder)
    first_error_s = float(first_error_s)
    errors = _preset_errors(params, words, first_error_s, int(cycles), folder, "settle_preset_trial")
    step = 2 * first_error_s - errors[0]
    errors = _preset_errors(params, words, step, int(cycles), folder, "settle_preset")
    if abs(errors[0] - first_error_s) > FIRST_ERROR_TOLERANCE_S:
        raise ModelError(f"settle_from_preset: first error {errors[0] * 1e12:.3f} ps, "
                         f"{first_error_s * 1e12:.3f} ps asked")
    return errors


def _preset_errors(params, words, step, cycles, folder, name):
    case = Case(name, presets=words)
    case.add(0, "preset")
    noise(case, 0, on=False)
    ratio = ratio_of(words)
    case.add(0, "target", ratio)
    case.add(0, "record", 1)
    case.add(PRESET_STEP_CYCLE, "dco_step", float(step))
    case.add(PRESET_STEP_CYCLE + cycles + 2, "finish")
    run = run_case(folder, params, case)
    _no_assertions(run, case)
    samples = _phase_samples(Path(folder).resolve() / name / "model.log")

    # theta is sampled a quarter reference period apart from an eighth in, and each
    # conversion's stop lies its interval after the reference edge of its cycle
    reference_period = 1.0 / REFERENCE_HZ
    times = (0.125 + 0.25 * samples[:, 0]) * reference_period
    stops = {}
    for cycle, interval in zip(run.cycles, run.interval_s):
        if not 0 < interval < 0.6 * reference_period:
            raise ModelError(f"{name}: interval {interval * 1e12:.1f} ps at cycle {cycle}")
        stops[int(cycle)] = (cycle - 0.5) * reference_period + interval
    wanted = range(PRESET_STEP_CYCLE, PRESET_STEP_CYCLE + cycles + 2)
    if any(cycle not in stops for cycle in wanted):
        raise ModelError(f"{name}: a conversion is missing from the log")
    after = np.array([stops[cycle] for cycle in wanted[1:]])
    if after[0] < times[0] or after[-1] > times[-1]:
        raise ModelError(f"{name}: the phase samples do not span the conversions")
    theta = np.interp(after, times, samples[:, 1])

    # the first conversion is in phase; the DCO drifts at a constant rate until the DAC
    # moves, so the two conversions after the step give the drift up to the first of them
    period = 1.0 / (ratio * REFERENCE_HZ)
    errors = -(theta - theta[0]) * period
    rate = (errors[1] - errors[0]) / (after[1] - after[0])
    errors += step + rate * (after[0] - stops[PRESET_STEP_CYCLE])
    return [float(e) for e in errors[:cycles]]


def _phase_samples(path):
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == "p":
            rows.append((int(fields[1]), float(fields[2])))
    if len(rows) < 8:
        raise ModelError(f"{path}: {len(rows)} phase samples")
    return np.array(rows, dtype=float)


# registers after the model's own calibration, for the loop bench's start state

CALIBRATED = ("band", "dac", "tc", "kdco", "c0", "gp", "gd", "chosen_code")
CALIBRATED_READ_AFTER = 2


def calibrated_registers(params, ratio, folder, simulator="verilator"):
    """Register words that the logic's own band search and calibrations reach in the model, noise
    off, from reset at ratio. They are read from CALIBRATED_READ_AFTER cycles after the lock flag,
    before the background trims can move them far."""
    params = load_params(params)
    found = built(folder)
    if found is None or found[0] != simulator:
        build(folder, simulator)
    case = cold_case(params, f"calibrated_{_name(ratio)}", ratio, random_noise=False)
    # the testbench logs a read with the address of the last read command, so reads go a cycle apart
    for index, name in enumerate(CALIBRATED):
        case.add(CALIBRATED_READ_AFTER + 2 * index, "read", ADDRESS[name])
    case.add(CALIBRATED_READ_AFTER + 2 * len(CALIBRATED) + 2, "finish")
    run = run_case(folder, params, case)
    _no_assertions(run, case)
    if not locked(run):
        raise ModelError(f"calibrated_registers: no lock at N = {ratio}")
    return registers_read(run.reads, run.locks[0], run.cpu_s)


def registers_read(reads, lock_cycle, cpu_s=0.0):
    """Words of CALIBRATED from the model's read log, the last read of each address. The Tc
    check's own read at lock comes first and is overwritten."""
    words = {}
    for address, data in reads:
        for name in CALIBRATED:
            if ADDRESS[name] == address:
                words[name] = int(data)
    missing = [name for name in CALIBRATED if name not in words]
    if missing:
        raise ModelError(f"registers {', '.join(missing)} were not read")
    if any(not 0 <= word <= 0xFFFF for word in words.values()):
        raise ModelError(f"a register read lies outside 16 bits: {words}")
    words.update(lock_cycle=int(lock_cycle), cpu_s=float(cpu_s))
    return words


def locked(run):
    """Whether the wait for lock ended in lock; the testbench logs the wait's end on a time-out too."""
    return bool(run.locks) and not any(name == "no_lock" for _, name, _ in run.assertions)


def _no_assertions(run, case):
    if run.assertions:
        cycle, name, detail = run.assertions[0]
        raise ModelError(f"case {case.name}: assertion {name} at cycle {cycle} ({detail})")


# figures

COLD_RATIOS = (6.02, 6.99, 11.02, 11.99)
JITTER_RATIO = 11.99
BANDWIDTH_RATIOS = (11.99, 6.02)
BANDWIDTH_TARGET_HZ = 2e6
LOCK_LIMIT_CYCLES = 150000
TRACK_CYCLES = 400
STEP_CYCLES = 500
STEP_COUNT = 4
RECORD_CYCLES = 40000
SAMPLES_A_CYCLE = 4
SPUR_INTEGER = 11
SPUR_FRACTIONS = (2 ** -12, 0.5 - 2 ** -12, 0.5 + 2 ** -12, 1 - 2 ** -12, 0.2, 0.37)
SPUR_NEAR = (2 ** -12, 0.5 + 2 ** -12, 1 - 2 ** -12)
RELOCK_STEPS_HZ = (1e6, -1e6, 50e6, -50e6, 100e6, -100e6)
RELOCK_SEGMENT = 1200
RELOCK_HOLD = 64
RELOCK_GAINS = (1.0, 0.9, 1.1)
GAIN_SETTLE = 1000
GAIN_SETTLE_BANDWIDTH = 100
RESET_RELEASE = 2
LOCK_HOLD_CYCLES = 200


def _name(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")


def cold_case(params, name, ratio, random_noise, dither=True, inl=True, seed=SEED, control=CONTROL_ALL):
    """Case from reset: N over the bus, then the sequencer enabled, waiting for its lock.
    Cycles added afterwards count from the lock."""
    case = Case(name)
    noise(case, 0, on=random_noise, seed=seed)
    case.add(0, "target", ratio)
    n_integer, fraction = split_n(ratio)
    control = control & ~(0 if dither else CONTROL_START_DITHER) & ~(0 if inl else CONTROL_INL_TABLE)
    case.add(BUS_START, "write", ADDRESS["n_integer"], n_integer)
    case.add(BUS_START + 1, "write", ADDRESS["fraction"], fraction)
    case.add(BUS_START + 2, "write", ADDRESS["control"], control)
    case.add(BUS_START + 2, "tc_check", ADDRESS["tc"], TC_LIMIT)
    case.wait_lock(BUS_START + 3, LOCK_LIMIT_CYCLES)
    return case


def cold_start(params, folder, ratio):
    """Reference cycles from reset release to the lock flag, and whether lock held to the end."""
    case = cold_case(params, f"cold_{_name(ratio)}", ratio, random_noise=True)
    case.add(LOCK_HOLD_CYCLES, "finish")
    run = run_case(folder, params, case)
    if not locked(run):
        return run, None, False
    first = run.locks[0]
    held = bool(np.all(run.lock[run.cycles >= first]))
    return run, first - RESET_RELEASE, held


def bandwidth(params, folder, ratio=JITTER_RATIO, gain=1.0):
    """Closed-loop bandwidth and peaking from reference phase steps, noise off, with the DAC's
    gain scaled by gain after lock."""
    if not (math.isfinite(gain) and gain > 0):
        raise ModelError(f"bandwidth: DAC gain {gain!r} is not positive")
    period = 1.0 / (ratio * REFERENCE_HZ)
    step = 0.5 * period
    name = f"bandwidth_{_name(ratio)}" + ("" if gain == 1.0 else f"_gain_{_name(round(gain, 4))}")
    case = cold_case(params, name, ratio, random_noise=False)
    if gain != 1.0:
        case.add(GAIN_SETTLE_BANDWIDTH, "dac_gain", float(gain))
    # the background trims would answer the steps themselves and move the lock point, so they are
    # frozen at their calibrated values while the steps are applied
    case.add(TRACK_CYCLES - 100, "write", ADDRESS["control"], CONTROL_ALL & ~CONTROL_TRIMS)
    first = TRACK_CYCLES
    for k in range(STEP_COUNT):
        case.add(first + k * STEP_CYCLES, "ref_step", step if k % 2 == 0 else -step)
    case.add(first + STEP_COUNT * STEP_CYCLES + 1, "finish")
    run = run_case(folder, params, case)

    if not locked(run):
        raise ModelError(f"bandwidth: no lock at N = {ratio}")
    responses = []
    for k in range(STEP_COUNT):
        at = run.locks[0] + first + k * STEP_CYCLES
        before = (run.cycles > at - 20) & (run.cycles <= at)
        after = (run.cycles > at) & (run.cycles <= at + STEP_CYCLES)
        sign = 1.0 if k % 2 == 0 else -1.0
        responses.append(-(run.theta[after] - np.mean(run.theta[before])) * period / (sign * step))
    response = np.mean(responses, axis=0)
    freq = np.logspace(4, math.log10(REFERENCE_HZ / 2), 400)
    transfer = meas.step_transfer(response, REFERENCE_HZ, freq)
    found, peaking = meas.bandwidth_peaking(freq, transfer)
    return run, found, peaking, (freq, transfer)


def record_case(params, name, ratio, sources, dither=True, nonlinear=True, inl=True, seed=SEED,
                control=CONTROL_ALL):
    """Phase record of RECORD_CYCLES in lock with the named noise sources on."""
    case = cold_case(params, name, ratio, random_noise=False, dither=dither, inl=inl, seed=seed, control=control)
    for words in [("noise", source, 1) for source in sources] + [("nonlinear", 1 if nonlinear else 0)]:
        case.commands.append((0, 0, len(case.commands), words))
    start = TRACK_CYCLES
    case.add(start, "record", 1)
    case.add(start + RECORD_CYCLES, "finish")
    return case


def phase_seconds(run, ratio):
    if not locked(run):
        raise ModelError(f"no lock at N = {ratio:.6f}, so no phase record")
    if run.samples.size < RECORD_CYCLES * SAMPLES_A_CYCLE - 8:
        raise ModelError(f"phase record holds {run.samples.size} samples")
    return run.samples / (ratio * REFERENCE_HZ)


def source_jitter(params, ratio, freq, transfer, tc_error):
    """Each source's share of the integrated jitter, from its noise through the measured loop response.

    The DCO and DAC sources pass through 1 - H, the TDC's through H. The DAC code step is the
    remainder that each word hands to the next, so its error is shaped by 1 - z^-1, plus the white
    bits below the remainder. It and the cancellation residue are taken as white before their
    shaping, which their patterns need not be.
    """
    f0 = ratio * REFERENCE_HZ
    dco, tdc = params["dco"], params["tdc"]
    kdco = calibrate(params, ratio)["kdco"]
    omega = 2 * np.pi * freq
    high_pass = np.abs(1.0 - transfer) ** 2
    low_pass = np.abs(transfer) ** 2
    hold = np.sinc(freq / REFERENCE_HZ) ** 2

    shares = {
        "dco": 2 * dco["period_jitter_s"] ** 2 * f0 / omega ** 2 * (1 + dco["flicker_corner_hz"] / freq)
               * high_pass,
        "dac": dco["dac_freq_noise_hz2_per_hz"] / (f0 * omega) ** 2 * high_pass,
        "tdc": 2 * (tdc["step_s"] ** 2 / 12 + tdc["noise_s"] ** 2) / REFERENCE_HZ * low_pass,
        "dac_step": 2 * kdco ** 2 / 12 / REFERENCE_HZ * hold / (f0 * omega) ** 2 * high_pass * (
            np.abs(1 - np.exp(-1j * omega / REFERENCE_HZ)) ** 2 + 2.0 ** (-2 * REMAINDER_BITS)),
        "cancel": 2 * (tc_error / f0) ** 2 / 12 / REFERENCE_HZ * np.abs(1 - np.exp(-1j * omega / REFERENCE_HZ)) ** 2
                  * low_pass,
    }
    band = (freq >= 10e3) & (freq <= 50e6)
    width = np.diff(freq[band])

    def rms(psd):
        return math.sqrt(float(np.sum(0.5 * (psd[band][1:] + psd[band][:-1]) * width)))

    return {name: rms(psd) for name, psd in shares.items()}


def jitter(params, folder, freq, transfer, ratio=JITTER_RATIO):
    """Integrated jitter with every source on, the deterministic part with none, and each source's share."""
    found, runs = {}, []
    for name, sources in (("all", ("white", "flicker", "dac", "tdc")), ("none", ())):
        run = run_case(folder, params, record_case(params, f"jitter_{name}", ratio, sources))
        runs.append(run)
        found[name] = meas.jitter_rms(phase_seconds(run, ratio), SAMPLES_A_CYCLE * REFERENCE_HZ)
    tc_errors = [error for _, error in runs[0].tc_errors]
    if not tc_errors:
        raise ModelError("jitter: the Tc check never ran")
    shares = source_jitter(params, ratio, freq, transfer, tc_errors[-1])
    figures = dict(jitter_ps=found["all"] * 1e12, jitter_deterministic_ps=found["none"] * 1e12)
    figures.update({f"jitter_{name}_ps": value * 1e12 for name, value in shares.items()})
    return runs, figures


def spur_level(params, folder, name, ratio, **options):
    run = run_case(folder, params, record_case(params, name, ratio, (), **options))
    return run, meas.worst_spur(phase_seconds(run, ratio), SAMPLES_A_CYCLE * REFERENCE_HZ, ratio * REFERENCE_HZ)


def spur_sweep(params, folder):
    """Worst spur over the fraction sweep, and without the INL table or the dither on the fractions
    near 0, 1/2 and 1. A case that never locks leaves its worst without a value, and the sweep goes on."""
    levels, no_inl, no_dither, runs, found = {}, {}, {}, [], {}

    def level(table, fraction, name, **options):
        try:
            run, (_, table[fraction]) = spur_level(params, folder, name, SPUR_INTEGER + fraction, **options)
            runs.append(run)
        except ModelError as error:
            print(f"model case failed: {error}", file=sys.stderr)
            table[fraction] = None
        found[name + "_dbc"] = table[fraction]

    for fraction in SPUR_FRACTIONS:
        level(levels, fraction, f"spur_{_name(fraction)}")
        if fraction in SPUR_NEAR:
            level(no_inl, fraction, f"spur_noinl_{_name(fraction)}", inl=False)
            level(no_dither, fraction, f"spur_nodither_{_name(fraction)}", dither=False)

    def worst(table):
        return (None, None) if None in table.values() else meas.worst_case(table)

    found["spur_fraction"], found["spur_dbc"] = worst(levels)
    found["spur_no_inl_dbc"] = worst(no_inl)[1]
    found["spur_no_dither_dbc"] = worst(no_dither)[1]
    return runs, found


def relock_base(params, step_hz):
    """N before a relock step: the step runs from half of it below mid-code to half of it above,
    in the highest band that holds it between codes 128 and 895."""
    half = 0.5 * abs(step_hz)
    bases = []
    for band, curve in band_table(params).items():
        middle = frequency_at(curve, 512)
        if (frequency_at(curve, 128) <= middle - half and frequency_at(curve, 895) >= middle + half
                and 6.0 * REFERENCE_HZ <= middle - half and middle + half <= 12.0 * REFERENCE_HZ):
            bases.append(middle)
    if not bases:
        raise ModelError(f"no band holds a step of {step_hz / 1e6:g} MHz between codes 128 and 895")
    return round((max(bases) - 0.5 * step_hz) / REFERENCE_HZ * 65536) / 65536


def relock(params, folder, step_hz, gain=1.0):
    """Time in microseconds to settle within T/16 and hold it after a fraction step from lock,
    None when the loop has not relocked by the end of the segment."""
    base = relock_base(params, step_hz)
    case = cold_case(params, f"relock_{_name(step_hz / 1e6)}_{_name(gain)}", base, random_noise=True)
    at = TRACK_CYCLES
    if gain != 1.0:
        case.add(at, "dac_gain", float(gain))
        at += GAIN_SETTLE
    n_integer, fraction = split_n(base + step_hz / REFERENCE_HZ)
    case.add(at, "write", ADDRESS["n_integer"], n_integer)
    case.add(at + 1, "write", ADDRESS["fraction"], fraction)
    case.add(at + 1, "target", n_integer + fraction / 65536)
    case.add(at + RELOCK_SEGMENT, "finish")
    run = run_case(folder, params, case)
    if not locked(run):
        raise ModelError(f"relock: no lock at N = {base}")

    begin = run.locks[0] + at
    inside = run.cycles > begin
    theta = run.theta[inside]
    final = np.mean(theta[-RELOCK_HOLD:])
    settled = meas.settled_after(theta - final, 1.0 / 16.0, RELOCK_HOLD)
    if settled is None or not run.lock[inside][-1]:
        return run, None
    return run, settled / REFERENCE_HZ * 1e6


def figures(params, folder, cases=("cold", "bandwidth", "jitter", "spur", "relock"), gains=RELOCK_GAINS):
    """Model figures at the parameter file's corner; builds the model into folder if needed."""
    params = load_params(params)
    folder = Path(folder).resolve()
    if built(folder) is None:
        build(folder)
    found, runs = {}, []

    # a case that fails leaves its own figures without a value, and the others still run
    def attempt(names, work):
        try:
            work()
        except (ModelError, meas.MeasurementError) as error:
            print(f"model case failed: {error}", file=sys.stderr)
            for name in names:
                found.setdefault(name, None)

    def cold():
        count = 0
        for ratio in COLD_RATIOS:
            run, cycles, held = cold_start(params, folder, ratio)
            runs.append(run)
            found[f"lock_us_{_name(ratio)}"] = None if cycles is None else cycles / REFERENCE_HZ * 1e6
            count += cycles is not None and held
        found["cold_locks"] = count

    transfer = []

    def loop_response():
        # the row takes the point farthest from its target, at both ends of the output range
        spread, peaks = {}, {}
        for ratio in BANDWIDTH_RATIOS:
            run, bandwidth_hz, peaking, response = bandwidth(params, folder, ratio)
            runs.append(run)
            found[f"bandwidth_mhz_{_name(ratio)}"] = bandwidth_hz / 1e6
            found[f"peaking_db_{_name(ratio)}"] = peaking
            spread[ratio] = abs(math.log(bandwidth_hz / BANDWIDTH_TARGET_HZ))
            peaks[ratio] = peaking
            if ratio == JITTER_RATIO:
                transfer.extend(response)
                tc_errors = [error for _, error in run.tc_errors]
                if tc_errors:
                    found["tc_error_pct"] = 100 * tc_errors[-1]
        farthest, _ = meas.worst_case(spread)
        found["bandwidth_mhz"] = found[f"bandwidth_mhz_{_name(farthest)}"]
        found["peaking_db"] = meas.worst_case(peaks)[1]

    def integrated_jitter():
        if not transfer:
            raise ModelError("jitter needs the loop response of the bandwidth case")
        more, figures_found = jitter(params, folder, *transfer)
        runs.extend(more)
        found.update(figures_found)

    def spurs():
        more, figures_found = spur_sweep(params, folder)
        runs.extend(more)
        found.update(figures_found)

    def relocks():
        times = []
        for gain in gains:
            for step_hz in RELOCK_STEPS_HZ:
                try:
                    run, time = relock(params, folder, step_hz, gain)
                    runs.append(run)
                except ModelError as error:
                    print(f"model case failed: {error}", file=sys.stderr)
                    time = None
                found[f"relock_us_{_name(step_hz / 1e6)}mhz_gain_{_name(gain)}"] = time
                times.append(time)
        # a step that never relocks leaves the row without a figure, so the row fails
        found["relock_failures"] = sum(time is None for time in times)
        found["relock_us"] = None if found["relock_failures"] else max(times)

    if "cold" in cases:
        attempt(["cold_locks"], cold)
    if "bandwidth" in cases or "jitter" in cases:
        attempt(["bandwidth_mhz", "peaking_db"], loop_response)
    if "jitter" in cases:
        attempt(["jitter_ps"], integrated_jitter)
    if "spur" in cases:
        attempt(["spur_dbc", "spur_no_inl_dbc", "spur_no_dither_dbc"], spurs)
    if "relock" in cases:
        attempt(["relock_us"], relocks)

    found["assertions"] = sum(len(run.assertions) for run in runs)
    found["model_cpu_s"] = sum(run.cpu_s for run in runs)
    return found


def short_figures(params, folder):
    """Bandwidth, peaking and relock alone, the short case for a planted DAC fault."""
    return figures(params, folder, cases=("bandwidth", "relock"), gains=(1.0,))


def main():
    import argparse
    parser = argparse.ArgumentParser(description="real-number model figures from a parameter file")
    parser.add_argument("params")
    parser.add_argument("folder")
    parser.add_argument("--simulator", choices=SIMULATORS, default="verilator")
    parser.add_argument("--short", action="store_true", help="bandwidth and relock alone")
    arguments = parser.parse_args()
    build(arguments.folder, arguments.simulator)
    found = short_figures(arguments.params, arguments.folder) if arguments.short else \
        figures(arguments.params, arguments.folder)
    for name, value in found.items():
        print(f"{name} = {'none' if value is None else f'{value:.6g}'}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, meas.MeasurementError, ValueError, OSError) as error:
        raise SystemExit(f"model failed: {error}")
