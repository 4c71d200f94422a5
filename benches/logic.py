#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

from meas import logic as meas
from meas.logic import LogicError, ParamError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"
CORNERS = ("tt", "ss", "ff")
SOURCES = [ROOT / "benches" / "logic" / "logic_tb.sv",
           *(ROOT / "model" / f"barley_{block}_model.sv" for block in ("dco", "divider", "tdc"))]

REGISTERS = {
    "control": 0x00, "n_integer": 0x01, "fraction": 0x02, "override": 0x03, "status": 0x04,
    "state": 0x05, "band": 0x06, "dac": 0x07, "tc": 0x08, "kdco": 0x09, "c0": 0x0a, "gp": 0x0b,
    "gd": 0x0c, "lock_thresholds": 0x0e, "lms": 0x0f, "calibration": 0x10,
    "window_low": 0x11, "window_high": 0x12, "count_target": 0x13, "count_last": 0x14,
    "bracket": 0x15, "bracket_count": 0x16, "predicted_low": 0x1a, "predicted_high": 0x1b,
    "chosen_code": 0x1c, "table_low": 0x1d, "table_high": 0x1e, "tc_samples": 0x1f,
    "inl_index": 0x20,
}
WRITABLE = ("control", "n_integer", "fraction", "override", "lock_thresholds", "lms",
            "calibration", "window_low", "window_high", "inl_index")
READ_ONLY = ("state", "count_target", "count_last", "bracket", "predicted_low", "predicted_high",
             "chosen_code", "table_low", "table_high", "tc_samples")
OVERRIDDEN = {"band": 0x01, "dac": 0x02, "tc": 0x04, "kdco": 0x08, "c0": 0x08, "gp": 0x10,
              "gd": 0x20}
LIVE = ("dac", "tc", "gd")
WIDTH = {"band": 5, "dac": 10}
PROBE_WORD = 0x5a5a
OVERRIDE_WORD = 0x0155

CONTROL_RUN = 0x7f
CONTROL_FAST_INTEGRAL = 0x80
STATUS_LOCK = 0x01
STATUS_N_REFUSED = 0x04
STATUS_CAL_FAIL = 0x20
STATE_ALIGN = 7
STATE_FAIL = 15

TC_SCALE = 256
GP_SCALE = 4096
KDCO_SCALE = 256
COUNT_LENGTH = 12
COUNT_MODULUS = 12

RESET_CYCLES = 4
SEQUENCE_CYCLES = 80000
TRIM_READS = 16
TRIM_INTERVAL = 500
TRIM_SETTLE = 36000
HOLD_CYCLES = 300
DAC_DISTURBANCE = 8
FAIL_WATCH_CYCLES = 100000
OFF_FACTORS = (0.93, 1.0, 1.07)
TC_TARGETS_HZ = (1199e6, 602e6, 900e6)
RETUNE = 0.98
WEAK_DCO = 0.55

ILLEGAL_N = {"n_5.99998": (5, 0xFFFF), "n_4": (4, 0), "n_12.00002": (12, 1), "n_13": (13, 0),
             "n_15.5": (15, 0x8000)}


class Script:
    def __init__(self):
        # the bus is ignored until the reset synchroniser lets go
        self.lines = [f"wait {RESET_CYCLES}"]
        self.expected = {}
        self.starts = 0

    def expect(self, label, register, word):
        """A read whose word the case needs before its result means anything."""
        self.read(label, register)
        self.expected[label] = word

    def write(self, register, word):
        self.lines.append(f"write {REGISTERS[register]} {int(word) & 0xFFFF}")

    def read(self, label, register):
        self.lines.append(f"read {label} {REGISTERS[register]}")

    def wait(self, cycles):
        self.lines.append(f"wait {int(cycles)}")

    def until(self, label, register, mask, relation, word, cycles):
        self.lines.append(f"until {label} {REGISTERS[register]} {mask} {relation} {word} {int(cycles)}")

    def watch(self, label):
        self.lines.append(f"watch {label}")

    def end_watch(self, label):
        self.lines.append(f"endwatch {label}")

    def reset(self):
        self.lines.append("reset")
        self.lines.append(f"wait {RESET_CYCLES}")

    def text(self):
        return "\n".join(self.lines) + "\n"


class Bench:
    def __init__(self, folder, image):
        self.folder = folder
        self.image = image
        self.failed = []
        self.crashed = []

    def check(self, name, ok, detail=""):
        print(f"{'pass' if ok else 'FAIL'} {name}{': ' + detail if detail else ''}")
        if not ok:
            self.failed.append(name)

    def run(self, name, script, params):
        """Run one case script against the model built from params; None when it can't run."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        try:
            write_model(folder, params)
        except ParamError as error:
            self.check(name, False, f"can't run: {error}")
            return None
        (folder / "case.txt").write_text(script.text())
        run = subprocess.run([str(self.image), "+verilator+rand+reset+1", "+verilator+seed+1",
                              "+case=case.txt"], cwd=folder, capture_output=True, text=True,
                             timeout=900)
        output = run.stdout + run.stderr
        (folder / "run.log").write_text(output)
        try:
            if run.returncode != 0:
                raise LogicError(f"simulation stopped ({run.returncode})")
            result = meas.parse_run(output)
        except LogicError as error:
            self.crashed.append(name)
            self.check(name, False, f"{error}, see {folder / 'run.log'}")
            return None
        for label, word in script.expected.items():
            found = result["read"].get(label, (0, None))[1]
            if found != word:
                self.check(f"{name}.{label}", False, f"read {found}, expected {word}")
        return result

    def judge(self, name, checks):
        """Run the checks of one case; a missing result fails the case by name."""
        try:
            checks()
        except (LogicError, ParamError) as error:
            self.check(name, False, str(error))


def write_model(folder, params):
    """The model's parameters as name, count and values, for the bench's top."""
    table = meas.band_table(params)
    missing = [band for band in range(32) if band not in table]
    if missing:
        raise ParamError(f"dco.f_hz has no row for bands {missing}")
    transitions = meas.need(params, "tdc", "transitions_s")
    if not isinstance(transitions, list) or len(transitions) != 24:
        raise ParamError("tdc.transitions_s must hold 24 intervals")
    entries = {
        "bias_settle_s": [meas.positive(params, "bias", "settle_s")],
        "dco_bands": list(range(32)),
        "dco_codes": table[0][0],
        "dco_f_hz": [f_hz for band in range(32) for f_hz in table[band][1]],
        "dco_step_tau_s": [meas.positive(params, "dco", "step_tau_s")],
        "divider_delay_s": [meas.positive(params, "divider", "delay_s")],
        "tdc_step_s": [meas.positive(params, "tdc", "step_s")],
        "tdc_latency_s": [float(meas.need(params, "tdc", "latency_s"))],
        "tdc_dither_step_s": [meas.positive(params, "tdc", "dither_step_s")],
        "tdc_range_s": [meas.positive(params, "tdc", "range_s")],
        "tdc_transitions_s": [float(value) for value in transitions],
    }
    (folder / "model.txt").write_text("".join(
        f"{key} {len(values)} " + " ".join(f"{value:.9g}" for value in values) + "\n"
        for key, values in entries.items()))


def scaled(params, factor):
    """The same corner with every band's frequency scaled by factor."""
    copy = dict(params, dco=dict(params["dco"]))
    copy["dco"]["f_hz"] = [[f_hz * factor for f_hz in row] for row in meas.need(params, "dco", "f_hz")]
    return copy


def kdco_word(kdco_hz):
    """DAC gain in frequency-count steps a code, as the sequencer keeps it."""
    return round(kdco_hz * KDCO_SCALE * 2 ** COUNT_LENGTH / (COUNT_MODULUS * meas.F_REF_HZ))


def kdco_hz(word):
    return word * COUNT_MODULUS * meas.F_REF_HZ / (KDCO_SCALE * 2 ** COUNT_LENGTH)


def start(script, f_hz, control=CONTROL_RUN):
    n_integer, fraction = meas.split_n(f_hz)
    script.write("n_integer", n_integer)
    script.write("fraction", fraction)
    script.starts += 1
    script.expect(f"start{script.starts}_n_integer", "n_integer", n_integer)
    script.expect(f"start{script.starts}_fraction", "fraction", fraction)
    script.write("control", control)


def settle(script, label, cycles=SEQUENCE_CYCLES):
    script.until(label, "status", STATUS_LOCK | STATUS_CAL_FAIL, "ne", 0, cycles)


def mhz(f_hz):
    return f"{f_hz / 1e6:.3f}mhz"


# band edges and overlaps

def band_targets(table):
    """The targets of the lowest, middle and highest pair of adjacent bands in range."""
    targets = meas.band_targets(table)
    by_pair = {}
    for name, f_hz in targets.items():
        by_pair.setdefault(pair_of(name), {})[name] = f_hz
    chosen = sorted(by_pair)
    if len(chosen) > 3:
        chosen = [chosen[0], chosen[len(chosen) // 2], chosen[-1]]
    return {name: f_hz for pair in chosen for name, f_hz in by_pair[pair].items()}


def pair_of(name):
    """Faster band of the adjacent pair a target name belongs to."""
    first = name.split("_")[0]
    band = int(first[4:])
    return band - 1 if "code700" in name else band


def band_case(bench, corner, params):
    try:
        table = meas.band_table(params)
    except ParamError as error:
        bench.check(f"band.{corner}", False, f"can't run: {error}")
        return
    targets = band_targets(table)
    if not targets:
        bench.check(f"band.{corner}", False, "no band edge lies within N = 6.0 to 12.0")
        return
    script = Script()
    for name, f_hz in targets.items():
        script.reset()
        start(script, f_hz)
        settle(script, f"{name}_settled")
        for register in ("status", "state", "band", "chosen_code"):
            script.read(f"{name}_{register}", register)
    result = bench.run(f"band_{corner}", script, params)
    if result is None:
        return

    for name, f_hz in targets.items():
        check = f"band.{corner}.{name}"

        def checks():
            holding = meas.holding_bands(table, f_hz)
            status = meas.value(result, f"{name}_status")
            band = meas.value(result, f"{name}_band")
            settled = meas.met(result, f"{name}_settled")
            if status & STATUS_CAL_FAIL and not status & STATUS_LOCK:
                bench.check(check, settled and meas.band_choice_ok(table, f_hz, None),
                            f"{mhz(f_hz)} flagged as out of reach (bands {holding} hold it)")
                return
            code = meas.predicted_code(table, band, f_hz) if band in table else None
            detail = (f"{mhz(f_hz)} band {band}, code {'none' if code is None else f'{code:.1f}'}"
                      f" (bands {holding} hold it), status {status:#x}")
            bench.check(check, settled and status & STATUS_LOCK and not status & STATUS_CAL_FAIL
                        and meas.band_choice_ok(table, f_hz, band), detail)

        bench.judge(check, checks)


# gains

def gains_case(bench, corner, params):
    try:
        table = meas.band_table(params)
        f_hz = held_target(table, TC_TARGETS_HZ[0])
        band = nearest_band(table, f_hz)
        code = meas.predicted_code(table, band, f_hz)
        tc = meas.true_tc(params, f_hz)
        kdco = meas.true_kdco(table, band, round(code))
    except ParamError as error:
        bench.check(f"gains.{corner}", False, f"can't run: {error}")
        return
    combinations = {f"{mode}tc{round(100 * tc_factor)}_kdco{round(100 * kdco_factor)}":
                    (tc_factor, kdco_factor, bool(mode))
                    for mode in ("", "fast_") for tc_factor in OFF_FACTORS for kdco_factor in OFF_FACTORS}
    words = {}
    script = Script()
    for name, (tc_factor, kdco_factor, fast) in combinations.items():
        words[name] = (round(tc * tc_factor * TC_SCALE), kdco_word(kdco * kdco_factor))
        script.reset()
        script.write("override", OVERRIDDEN["band"] | OVERRIDDEN["tc"] | OVERRIDDEN["kdco"])
        script.write("band", band)
        script.write("tc", words[name][0])
        script.write("kdco", words[name][1])
        start(script, f_hz, CONTROL_RUN | (CONTROL_FAST_INTEGRAL if fast else 0))
        script.until(f"{name}_gains", "state", 0xf, "ge", STATE_ALIGN, SEQUENCE_CYCLES)
        for register in ("state", "tc", "kdco", "gp"):
            script.read(f"{name}_{register}", register)
    result = bench.run(f"gains_{corner}", script, params)
    if result is None:
        return

    for name, (_, _, fast) in combinations.items():
        check = f"gains.{corner}.{name}"

        def checks():
            tc_word, kdco_written = words[name]
            state = meas.value(result, f"{name}_state")
            if state == STATE_FAIL or not meas.met(result, f"{name}_gains"):
                bench.check(check, False, f"sequence ended in state {state}")
                return
            if meas.value(result, f"{name}_tc") != tc_word or meas.value(result, f"{name}_kdco") != kdco_written:
                bench.check(check, False, "Tc or Kdco as written was not kept under override")
                return
            gp_expected, _ = meas.expected_gains(tc_word / TC_SCALE, kdco_hz(kdco_written), fast)
            gp = meas.value(result, f"{name}_gp") / GP_SCALE
            bench.check(check, meas.within(gp, gp_expected, meas.GAIN_TOLERANCE),
                        f"Gp {gp:.4f} against {gp_expected:.4f}")

        bench.judge(check, checks)


def held_target(table, f_hz, margin=20):
    """f_hz, or the nearest frequency toward mid-range that a band holds with margin codes to spare."""
    step = 1e6 if f_hz < 900e6 else -1e6
    low, high = meas.ACCEPTED_CODES
    for index in range(300):
        candidate = f_hz + index * step
        for band in meas.holding_bands(table, candidate):
            if low + margin <= meas.predicted_code(table, band, candidate) <= high - margin:
                return candidate
    raise ParamError(f"no band holds any frequency near {mhz(f_hz)}")


def nearest_band(table, f_hz):
    bands = meas.holding_bands(table, f_hz)
    if not bands:
        raise ParamError(f"no band holds {mhz(f_hz)}")
    return min(bands, key=lambda band: abs(meas.predicted_code(table, band, f_hz) - 510))


# oscillator period

def tc_case(bench, corner, params):
    try:
        table = meas.band_table(params)
        held = [held_target(table, f_hz) for f_hz in TC_TARGETS_HZ]
    except ParamError as error:
        bench.check(f"tc.{corner}", False, f"can't run: {error}")
        return
    script = Script()
    targets = {}
    for index, f_hz in enumerate(held):
        name = f"f{round(f_hz / 1e6)}"
        retuned = f_hz * (RETUNE if f_hz > 900e6 else 2 - RETUNE)
        targets[name] = (f_hz, retuned)

        # the first target starts from power-up, the others after a reset in operation
        if index:
            script.reset()
        start(script, f_hz)
        script.until(f"{name}_calibrated", "state", 0xf, "ge", STATE_ALIGN, SEQUENCE_CYCLES)
        for register in ("tc", "kdco", "gp"):
            script.read(f"{name}_{register}_calibrated", register)
        settle(script, f"{name}_settled")

        # three time constants of the trim at its default step
        script.wait(TRIM_SETTLE)
        trim(script, f"{name}_trimmed")
        n_integer, fraction = meas.split_n(retuned)
        script.write("n_integer", n_integer)
        script.write("fraction", fraction)
        trim(script, f"{name}_retuned")
    result = bench.run(f"tc_{corner}", script, params)
    if result is None:
        return

    for name, (f_hz, retuned) in targets.items():
        def compare(check, label, reference_hz, reads=1):
            def checks():
                truth = meas.true_tc(params, reference_hz)
                labels = [label] if reads == 1 else [f"{label}_{index}" for index in range(reads)]
                errors = [meas.value(result, one) / TC_SCALE / truth - 1 for one in labels]
                worst = max(errors, key=abs)
                unlocked = reads > 1 and not all(meas.value(result, f"{label}_status_{index}")
                                                 & STATUS_LOCK for index in range(reads))
                bench.check(check, abs(worst) <= meas.TC_TOLERANCE and not unlocked,
                            f"largest Tc error {100 * worst:+.2f}% of {truth:.3f} codes"
                            + (", lock not held" if unlocked else ""))
            bench.judge(check, checks)

        compare(f"tc.{corner}.{name}.calibrated", f"{name}_tc_calibrated", f_hz)
        compare(f"tc.{corner}.{name}.trimmed", f"{name}_trimmed", f_hz, TRIM_READS)
        compare(f"tc.{corner}.{name}.retuned", f"{name}_retuned", retuned, TRIM_READS)

        check = f"tc.{corner}.{name}.captures"

        def checks():
            windows = [meas.watch(result, f"{name}_{window}") for window in ("trimmed", "retuned")]
            missing = sum(window["missing"] for window in windows)
            hold = sum(window["hold"] for window in windows)
            bench.check(check, missing == 0 and hold == 0,
                        f"{missing} missing stops, {hold} captures before the TDC outputs settled")

        bench.judge(check, checks)

        check = f"gains.{corner}.{name}.calibrated"

        def checks():
            tc = meas.value(result, f"{name}_tc_calibrated") / TC_SCALE
            kdco = kdco_hz(meas.value(result, f"{name}_kdco_calibrated"))
            gp_expected, _ = meas.expected_gains(tc, kdco)
            gp = meas.value(result, f"{name}_gp_calibrated") / GP_SCALE
            bench.check(check, meas.within(gp, gp_expected, meas.GAIN_TOLERANCE),
                        f"Gp {gp:.4f} against {gp_expected:.4f} from the logic's own Tc and Kdco")

        bench.judge(check, checks)


def trim(script, label):
    """Tc and status read at even steps while the background trim runs."""
    script.watch(label)
    for index in range(TRIM_READS):
        script.wait(TRIM_INTERVAL)
        script.read(f"{label}_{index}", "tc")
        script.read(f"{label}_status_{index}", "status")
    script.end_watch(label)


# register writes

def register_case(bench, params):
    f_hz = TC_TARGETS_HZ[0]
    script = Script()
    start(script, f_hz)
    settle(script, "settled")
    script.wait(HOLD_CYCLES)
    for register in WRITABLE:
        script.read(f"before_{register}", register)

    script.watch("illegal")
    for name, (n_integer, fraction) in ILLEGAL_N.items():
        label = name.replace(".", "_")
        script.write("n_integer", n_integer)
        script.write("fraction", fraction)
        script.read(f"status_{label}", "status")
        script.write("status", STATUS_N_REFUSED)
        script.read(f"cleared_{label}", "status")
        script.wait(HOLD_CYCLES // len(ILLEGAL_N))
    script.end_watch("illegal")
    for register in WRITABLE:
        script.read(f"after_{register}", register)

    # read-only words, first without and then with their override bit
    for register in READ_ONLY + tuple(OVERRIDDEN):
        script.read(f"ro_{register}_before", register)
        script.write(register, PROBE_WORD)
        script.wait(RESET_CYCLES)
        script.read(f"ro_{register}_after", register)
    for register, bit in OVERRIDDEN.items():
        script.write("override", bit)
        script.write(register, OVERRIDE_WORD)
        script.wait(RESET_CYCLES)
        script.read(f"override_{register}", register)
    script.write("override", 0)

    result = bench.run("registers", script, params)
    if result is None:
        return

    def checks():
        bench.check("registers.locked", meas.met(result, "settled"))
        for name in ILLEGAL_N:
            label = name.replace(".", "_")
            bench.check(f"registers.{name}_refused_and_flagged",
                        meas.value(result, f"status_{label}") & STATUS_N_REFUSED != 0)
            bench.check(f"registers.{name}_flag_cleared",
                        meas.value(result, f"cleared_{label}") & STATUS_N_REFUSED == 0)
        lost = [register for register in WRITABLE
                if meas.value(result, f"before_{register}") != meas.value(result, f"after_{register}")]
        bench.check("registers.nothing_lost", not lost, ", ".join(lost))
        window = meas.watch(result, "illegal")
        bench.check("registers.lock_held", window["lock_rises"] == 0 and window["lock_falls"] == 0,
                    f"{window['lock_falls']} losses of lock")
        swing = window["dac_max"] - window["dac_min"]
        bench.check("registers.dac_undisturbed", swing <= DAC_DISTURBANCE, f"dac swing {swing} codes")
        bench.check("registers.captures", window["missing"] == 0 and window["hold"] == 0,
                    f"{window['missing']} missing stops, {window['hold']} captures before the TDC outputs "
                    "settled")
        bench.check("registers.divided_edges", abs(window["div_edges"] - window["cycles"]) <= 1,
                    f"{window['div_edges']} divided edges in {window['cycles']} cycles")
        # words the logic itself moves in lock need only refuse the written value
        changed = [register for register in READ_ONLY + tuple(OVERRIDDEN)
                   if meas.value(result, f"ro_{register}_after") == masked(register, PROBE_WORD)
                   or register not in LIVE and meas.value(result, f"ro_{register}_after")
                   != meas.value(result, f"ro_{register}_before")]
        bench.check("registers.read_only_kept", not changed, ", ".join(changed))
        refused = [register for register in OVERRIDDEN
                   if meas.value(result, f"override_{register}") != masked(register, OVERRIDE_WORD)]
        bench.check("registers.override_writes", not refused, ", ".join(refused))

    bench.judge("registers", checks)


def masked(register, word):
    return word & ((1 << WIDTH.get(register, 16)) - 1)


# calibration that can't succeed

def cal_fail_case(bench, params):
    """A DCO at 55% of its speed, as with a bias far below its design current, so no band
    reaches 1199 MHz within the accepted codes. Returns 1 when the failure is flagged and
    lock never comes."""
    f_hz = TC_TARGETS_HZ[0]
    weak = scaled(params, WEAK_DCO)
    try:
        holding = meas.holding_bands(meas.band_table(weak), f_hz)
    except ParamError as error:
        bench.check("cal_fail", False, f"can't run: {error}")
        return 0
    if holding:
        bench.check("cal_fail", False, f"bands {holding} still hold {mhz(f_hz)}")
        return 0
    script = Script()
    script.watch("whole")
    start(script, f_hz)
    script.until("flagged", "status", STATUS_CAL_FAIL, "ne", 0, SEQUENCE_CYCLES)
    script.wait(FAIL_WATCH_CYCLES)
    script.read("status", "status")
    script.end_watch("whole")
    result = bench.run("cal_fail", script, weak)
    if result is None:
        return 0
    flagged = 0

    def checks():
        nonlocal flagged
        window = meas.watch(result, "whole")
        status = meas.value(result, "status")
        flagged = int(meas.met(result, "flagged") and window["lock_rises"] == 0
                      and not status & STATUS_LOCK)
        bench.check("cal_fail.flagged", meas.met(result, "flagged"))
        bench.check("cal_fail.never_locked", window["lock_rises"] == 0 and not status & STATUS_LOCK,
                    f"{window['lock_rises']} lock events in {window['cycles']} cycles")

    bench.judge("cal_fail", checks)
    return flagged


def build(folder):
    rtl = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not rtl:
        sys.exit("no rtl sources")
    objects = folder / "obj"
    # Every variable starts at ones, because a reset synchroniser whose output starts at zero
    # never gives the flip-flops behind it a reset edge in a two-state simulator.
    result = subprocess.run(["verilator", "--binary", "--timing", "--timescale", "1ps/1fs", "-j", "1",
                             "-Wno-fatal", "--x-initial", "unique", "-MAKEFLAGS", "OPT_FAST=-O2 OPT_GLOBAL=-O2",
                             "--top-module", "logic_tb", "--Mdir",
                             str(objects), "-o", "logic_tb", *rtl, *map(str, SOURCES)],
                            capture_output=True, text=True)
    (folder / "build.log").write_text(result.stdout + result.stderr)
    image = objects / "logic_tb"
    if result.returncode != 0 or not image.exists():
        sys.exit(f"verilator build failed, see {folder / 'build.log'}")
    return image


def reset_test(folder):
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    image = folder / "reset_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image), *sources,
                            str(ROOT / "tests" / "rtl" / "reset_tb.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        sys.exit(build.stdout + build.stderr)
    run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True,
                         timeout=600)
    output = run.stdout + run.stderr
    (folder / "reset.log").write_text(output)
    try:
        unknown = meas.reset_unknown(output)
    except LogicError as error:
        sys.exit(f"{error}\n{output}")
    if run.returncode != 0 and unknown == 0:
        sys.exit(output)
    return unknown


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    unknown = reset_test(folder)
    image = build(folder)
    bench = Bench(folder, image)

    params = {}
    for corner in CORNERS:
        try:
            params[corner] = meas.load_params(CASES / f"params_{corner}.json")
        except ParamError as error:
            bench.check(f"params.{corner}", False, str(error))

    for corner, corner_params in params.items():
        band_case(bench, corner, corner_params)
        gains_case(bench, corner, corner_params)
        tc_case(bench, corner, corner_params)
    flagged = 0
    if "tt" in params:
        register_case(bench, params["tt"])
        flagged = cal_fail_case(bench, params["tt"])

    for name in bench.failed:
        print(f"failed: {name}")
    print(f"failures = {len(bench.failed)}")
    print(f"cal_fail_flagged = {flagged}")
    print(f"reset_unknown = {unknown}")
    if bench.crashed:
        sys.exit(f"cases that did not run to their end: {', '.join(bench.crashed)}")


if __name__ == "__main__":
    main()
