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
SOURCES = [ROOT / "benches" / "logic" / "logic_tb.sv", *(ROOT / "model" / f"barley_{block}_model.sv"
                                                       for block in ("dco", "divider", "tdc"))]

REGISTERS = {
    "control": 0x00, "n_integer": 0x01, "fraction": 0x02, "band": 0x03, "dac_start": 0x04,
    "tc": 0x05, "gp": 0x06, "gi": 0x07, "gd": 0x08, "status": 0x09, "band_read": 0x0a,
    "dac_read": 0x0b,
}
CONTROL_LOOP = 0x1
CONTROL_DITHER = 0x2 | 0x4
STATUS_LOCK = 0x1
STATUS_N_REFUSED = 0x4
TC_SCALE = 256
GP_SCALE = 4096
GI_SCALE = 65536
GD_SCALE = 256

LOCK_CYCLES = 3000
HOLD_CYCLES = 300
DAC_DISTURBANCE = 8

ILLEGAL_N = {"n_5.99998": (5, 0xFFFF), "n_4": (4, 0), "n_12.00002": (12, 1), "n_13": (13, 0),
             "n_15.5": (15, 0x8000)}


class NotBuilt(LogicError):
    pass


class Script:
    def __init__(self):
        self.lines = []

    def write(self, register, word):
        self.lines.append(f"write {REGISTERS[register]} {int(word) & 0xFFFF}")

    def read(self, label, register):
        self.lines.append(f"read {label} {REGISTERS[register]}")

    def wait(self, cycles):
        self.lines.append(f"wait {int(cycles)}")

    def until(self, label, register, mask, word, cycles):
        self.lines.append(f"until {label} {REGISTERS[register]} {mask} {word} {int(cycles)}")

    def watch(self, label):
        self.lines.append(f"watch {label}")

    def end_watch(self, label):
        self.lines.append(f"endwatch {label}")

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
            return meas.parse_run(output)
        except LogicError as error:
            self.crashed.append(name)
            self.check(name, False, f"{error}, see {folder / 'run.log'}")
            return None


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


def fixed(value, scale, signed=False):
    word = round(value * scale)
    low, high = (-0x8000, 0x7FFF) if signed else (0, 0xFFFF)
    if not low <= word <= high:
        raise ParamError(f"{value} does not fit its register")
    return word & 0xFFFF


def nearest_band(table, f_hz):
    bands = meas.holding_bands(table, f_hz)
    if not bands:
        raise ParamError(f"no band holds {f_hz / 1e6:.3f} MHz")
    return min(bands, key=lambda band: abs(meas.predicted_code(table, band, f_hz) - 510))


def preset_lock(script, params, f_hz):
    """Loop closed from preset band, code and gains on a target some band holds."""
    table = meas.band_table(params)
    band = nearest_band(table, f_hz)
    code = round(meas.predicted_code(table, band, f_hz))
    tc = meas.true_tc(params, f_hz)
    gp, gi = meas.expected_gains(tc, meas.true_kdco(table, band, code))
    gd = -meas.positive(params, "tdc", "dither_step_s") / meas.positive(params, "tdc", "step_s")
    n_integer, fraction = meas.split_n(f_hz)
    script.write("control", 0)
    script.write("n_integer", n_integer)
    script.write("fraction", fraction)
    script.write("band", band)
    script.write("dac_start", code)
    script.write("tc", fixed(tc, TC_SCALE))
    script.write("gp", fixed(gp, GP_SCALE))
    script.write("gi", fixed(gi, GI_SCALE))
    script.write("gd", fixed(gd, GD_SCALE, signed=True))
    script.wait(20)
    script.write("control", CONTROL_LOOP | CONTROL_DITHER)
    script.until("lock", "status", STATUS_LOCK, STATUS_LOCK, LOCK_CYCLES)


def register_case(bench, params):
    """Illegal N written to a locked loop, then writes to read-only words."""
    f_hz = 1199e6
    script = Script()
    try:
        preset_lock(script, params, f_hz)
    except ParamError as error:
        bench.check("registers", False, f"can't run: {error}")
        return
    writable = ("band", "dac_start", "tc", "gp", "gi", "gd", "n_integer", "fraction")
    for register in writable:
        script.read(f"before_{register}", register)
    script.wait(HOLD_CYCLES)
    script.watch("illegal")
    for name, (n_integer, fraction) in ILLEGAL_N.items():
        script.write("n_integer", n_integer)
        script.write("fraction", fraction)
        script.read(f"status_{name.replace('.', '_')}", "status")
        script.write("status", STATUS_N_REFUSED)
        script.read(f"cleared_{name.replace('.', '_')}", "status")
        script.wait(HOLD_CYCLES // len(ILLEGAL_N))
    script.end_watch("illegal")
    for register in writable:
        script.read(f"after_{register}", register)

    for register in ("band_read", "dac_read", "status"):
        script.read(f"ro_{register}_before", register)
        script.write(register, 0x5a5a if register != "status" else 0)
        script.read(f"ro_{register}_after", register)

    result = bench.run("registers", script, params)
    if result is None:
        return
    try:
        bench.check("registers.locked_before", meas.met(result, "lock"))
        for name in ILLEGAL_N:
            label = name.replace(".", "_")
            bench.check(f"registers.{name}_refused_and_flagged",
                        meas.value(result, f"status_{label}") & STATUS_N_REFUSED != 0)
            bench.check(f"registers.{name}_flag_cleared",
                        meas.value(result, f"cleared_{label}") & STATUS_N_REFUSED == 0)
        lost = [register for register in writable
                if meas.value(result, f"before_{register}") != meas.value(result, f"after_{register}")]
        bench.check("registers.nothing_lost", not lost, ", ".join(lost))
        window = meas.watch(result, "illegal")
        bench.check("registers.lock_held", window["lock_falls"] == 0,
                    f"{window['lock_falls']} losses of lock")
        swing = window["dac_max"] - window["dac_min"]
        bench.check("registers.dac_undisturbed", swing <= DAC_DISTURBANCE, f"dac swing {swing} codes")
        bench.check("registers.no_missing_stop", window["missing"] == 0,
                    f"{window['missing']} missing stops")
        bench.check("registers.divided_edges", abs(window["div_edges"] - window["cycles"]) <= 1,
                    f"{window['div_edges']} divided edges in {window['cycles']} cycles")
    except LogicError as error:
        bench.check("registers", False, str(error))


def build(folder):
    rtl = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not rtl:
        sys.exit("no rtl sources")
    objects = folder / "obj"
    # Every variable starts at ones, because a reset synchroniser whose output starts at zero
    # never gives the flip-flops behind it a reset edge in a two-state simulator.
    result = subprocess.run(["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal",
                             "--x-initial", "unique", "--top-module", "logic_tb", "--Mdir",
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
    image = build(folder)
    bench = Bench(folder, image)

    params = {}
    for corner in CORNERS:
        try:
            params[corner] = meas.load_params(CASES / f"params_{corner}.json")
        except ParamError as error:
            bench.check(f"params.{corner}", False, str(error))

    if "tt" in params:
        register_case(bench, params["tt"])

    unknown = reset_test(folder)
    for name in bench.failed:
        print(f"failed: {name}")
    print(f"failures = {len(bench.failed)}")
    print(f"reset_unknown = {unknown}")
    if bench.crashed:
        sys.exit(f"cases that did not run to their end: {', '.join(bench.crashed)}")


if __name__ == "__main__":
    main()
