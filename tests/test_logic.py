import json
import math

import pytest

from meas import logic
from meas.logic import LogicError, ParamError, reset_unknown

CODES = [0, 128, 320, 512, 700, 895, 1023]


def linear_params(bands=range(32), step_s=20e-12):
    """Band b runs from 1000 / (1 + 0.125 b) MHz at code 0, rising 0.5 MHz a code at band 0."""
    rows = [[1e9 / (1 + 0.125 * band) * (1 + 0.5e-3 * code) for code in CODES] for band in bands]
    return {"corner": "tt", "dco": {"bands": list(bands), "codes": CODES, "f_hz": rows},
            "tdc": {"step_s": step_s}}


# reset test

def test_counts_unknown_bits():
    output = "unknown output bits after reset: 3\nreset: 2 passed, 6 failed\n"
    assert reset_unknown(output) == 3


def test_clean_reset():
    output = "unknown output bits after reset: 0\nreset: 8 passed, 0 failed\n"
    assert reset_unknown(output) == 0


@pytest.mark.parametrize("output", [
    "",
    "reset: 8 passed, 0 failed\n",
    "unknown output bits after reset: 0\n",
    "unknown output bits after reset: x\nreset: 8 passed, 0 failed\n",
    "unknown output bits after reset: 0\nreset: 0 passed, 0 failed\n",
    "unknown output bits after reset: 0\nunknown output bits after reset: 0\nreset: 8 passed, 0 failed\n",
])
def test_garbled_output_fails(output):
    with pytest.raises(LogicError):
        reset_unknown(output)


# parameters

def test_load_params_reads_json(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(linear_params()))
    assert logic.load_params(path)["corner"] == "tt"


@pytest.mark.parametrize("text", ["", "{", "[1, 2]"])
def test_load_params_refuses_garbled(tmp_path, text):
    path = tmp_path / "params.json"
    path.write_text(text)
    with pytest.raises(ParamError):
        logic.load_params(path)


def test_load_params_refuses_missing_file(tmp_path):
    with pytest.raises(ParamError):
        logic.load_params(tmp_path / "params.json")


def test_null_parameter_is_missing():
    params = linear_params()
    params["tdc"]["step_s"] = None
    with pytest.raises(ParamError):
        logic.positive(params, "tdc", "step_s")
    with pytest.raises(ParamError):
        logic.need(params, "divider", "delay_s")


@pytest.mark.parametrize("change", [
    lambda params: params["dco"].update(codes=[0, 512, 512, 1023, 1023, 1023, 1023]),
    lambda params: params["dco"].update(codes=[0]),
    lambda params: params["dco"].update(codes=[0, 128, 320, 512, 700, 895, 1024]),
    lambda params: params["dco"].update(bands=[0, 1]),
    lambda params: params["dco"]["f_hz"][3].pop(),
    lambda params: params["dco"]["f_hz"][3].__setitem__(2, None),
    lambda params: params["dco"]["f_hz"][3].__setitem__(2, math.nan),
    lambda params: params["dco"]["f_hz"][3].__setitem__(2, 1.0),
    lambda params: params["dco"].pop("f_hz"),
])
def test_band_table_refuses_bad_tables(change):
    params = linear_params()
    change(params)
    with pytest.raises(ParamError):
        logic.band_table(params)


# tuning tables

def test_predicted_code_known_answer():
    table = logic.band_table(linear_params())
    assert logic.predicted_code(table, 0, 1.2e9) == pytest.approx(400)
    assert logic.predicted_code(table, 8, 0.5e9 * 1.35) == pytest.approx(700)
    assert logic.frequency_at(table, 0, 400) == pytest.approx(1.2e9)
    assert logic.predicted_code(table, 0, 0.99e9) is None
    assert logic.predicted_code(table, 0, 1.52e9) is None


def test_holding_bands_follow_the_accepted_codes():
    table = logic.band_table(linear_params())
    # band 1 runs 888.9 MHz at code 0; 1.2 GHz is its code 700, band 0 its code 400
    assert logic.holding_bands(table, 1.2e9) == [0, 1]
    assert logic.holding_bands(table, 1.2e9 * 1.001) == [0]
    assert logic.holds(table, 0, 1.16e9) and not logic.holds(table, 0, 1.155e9)
    assert not logic.holds(table, 40, 1.2e9)


def test_band_targets_sit_on_the_window_edges():
    table = logic.band_table(linear_params())
    targets = logic.band_targets(table)
    assert targets["band0_code320"] == pytest.approx(1.16e9)
    assert targets["band1_code700"] == pytest.approx(1.2e9)
    assert targets["band0_below_code320"] == pytest.approx(1.16e9 * 0.998)
    assert targets["band0_band1_overlap"] == pytest.approx(1.18e9)
    assert logic.predicted_code(table, 0, targets["band0_above_code320"]) > 320
    assert logic.predicted_code(table, 1, targets["band1_below_code700"]) < 700
    assert all(600e6 <= f_hz <= 1200e6 for f_hz in targets.values())
    assert "band1_above_code700" not in targets


def test_band_targets_skip_missing_neighbours():
    table = logic.band_table(linear_params(bands=[0, 2]))
    assert logic.band_targets(table) == {}


def test_split_n():
    assert logic.split_n(1199e6) == (11, 0xFD71)
    assert logic.split_n(600e6) == (6, 0)
    with pytest.raises(ValueError):
        logic.split_n(599.99e6)
    with pytest.raises(ValueError):
        logic.split_n(1200.01e6)


# gains and period

def test_expected_gains_known_answer():
    gp, gi = logic.expected_gains(41.70, 230e3)
    assert gp == pytest.approx(0.52 * 2 * math.pi * 2e6 / (41.70 * 230e3))
    assert gp == pytest.approx(0.6813, abs=2e-4)
    assert gi == pytest.approx(gp / 128)


def test_expected_gains_fast_integral():
    gp, gi = logic.expected_gains(41.70, 230e3, fast=True)
    assert gp == pytest.approx(0.50 * 2 * math.pi * 2e6 / (41.70 * 230e3))
    assert gi == pytest.approx(gp / 64)


def test_expected_gains_scale_inversely():
    gp, _ = logic.expected_gains(41.70, 230e3)
    assert logic.expected_gains(83.40, 230e3)[0] == pytest.approx(gp / 2)
    assert logic.expected_gains(41.70, 460e3)[0] == pytest.approx(gp / 2)


def test_true_tc_and_kdco():
    params = linear_params(step_s=20e-12)
    assert logic.true_tc(params, 1.25e9) == pytest.approx(40.0)
    table = logic.band_table(params)
    assert logic.true_kdco(table, 0, 512) == pytest.approx(0.5e6)
    assert logic.true_kdco(table, 8, 512) == pytest.approx(0.25e6)
    assert logic.true_kdco(table, 0, 1000) == pytest.approx(0.5e6)


def test_within_is_relative_and_two_sided():
    assert logic.within(100.4, 100.0, 0.005)
    assert logic.within(99.6, 100.0, 0.005)
    assert not logic.within(100.6, 100.0, 0.005)
    assert not logic.within(99.4, 100.0, 0.005)
    assert not logic.within(-100.0, 100.0, 0.005)
    assert not logic.within(1.0, 0.0, 0.005)


def test_signed_words():
    assert logic.signed(0xFFC0) == -64
    assert logic.signed(0x0040) == 64


# simulator output

RUN = """VCD info: nothing
until lock met 267
read tc 273 12145
watch illegal cycles 345 lock_rises 0 lock_falls 1 dac_min 436 dac_max 437 div_edges 345 missing 2 hold 0
until cal timeout 900
end 961
"""


def test_parse_run_known_answer():
    result = logic.parse_run(RUN)
    assert logic.met(result, "lock")
    assert not logic.met(result, "cal")
    assert logic.value(result, "tc") == 12145
    window = logic.watch(result, "illegal")
    assert window["lock_falls"] == 1 and window["missing"] == 2
    assert window["dac_min"] == 436 and window["dac_max"] == 437
    assert result["end"] == 961 and window["hold"] == 0


def test_parse_run_refuses_absent_labels():
    result = logic.parse_run(RUN)
    for lookup in (logic.value, logic.met, logic.watch):
        with pytest.raises(LogicError):
            lookup(result, "gp")


@pytest.mark.parametrize("output", [
    RUN.replace("end 961\n", ""),
    RUN.replace("read tc 273 12145", "read tc 273 x"),
    RUN.replace("until lock met 267", "until lock maybe 267"),
    RUN.replace("missing 2", "missing"),
    RUN + "read gp 990 3\n",
    RUN.replace("until cal", "until lock"),
    RUN.replace("end 961", "end 961\nend 962"),
    "",
])
def test_parse_run_refuses_garbled(output):
    with pytest.raises(LogicError):
        logic.parse_run(output)


@pytest.mark.parametrize("tc, kdco", [(0.0, 230e3), (41.7, 0.0), (-41.7, 230e3)])
def test_expected_gains_refuse_non_positive(tc, kdco):
    with pytest.raises(LogicError):
        logic.expected_gains(tc, kdco)


# bench cases, judged on canned simulator output

import logic as bench_logic  # noqa: E402


class CannedBench(bench_logic.Bench):
    """Answers each case script from a function of its labels instead of simulating."""

    def __init__(self, tmp_path, answer):
        super().__init__(tmp_path, None)
        self.answer = answer
        self.scripts = {}

    def run(self, name, script, params):
        self.scripts[name] = script.text()
        lines = []
        for line in script.lines:
            fields = line.split()
            if fields[0] == "read" and fields[1] in script.expected:
                lines.append(f"read {fields[1]} 1 {script.expected[fields[1]]}")
            elif fields[0] in ("read", "until"):
                lines.append(self.answer(fields[0], fields[1]))
            elif fields[0] == "endwatch":
                lines.append(self.answer("watch", fields[1]))
        return logic.parse_run("\n".join(lines) + "\nend 1\n")


def full_params(slope=0.5e-3):
    params = linear_params()
    params["dco"]["f_hz"] = [[1e9 / (1 + 0.125 * band) * (1 + slope * code) for code in CODES]
                             for band in range(32)]
    params["dco"]["step_tau_s"] = 5e-10
    params["divider"] = {"delay_s": 1.3e-10}
    params["tdc"].update(latency_s=-9e-10, transitions_s=[k * 20e-12 for k in range(24)],
                         dither_step_s=4e-12, range_s=7.5e-9)
    params["bias"] = {"settle_s": 2e-6}
    return params


def tt_params():
    return full_params()


def test_kdco_word_known_answer():
    assert bench_logic.kdco_word(230e3) == 201
    assert bench_logic.kdco_hz(201) == pytest.approx(230e3, rel=3e-3)


def test_pair_of_target_names():
    assert bench_logic.pair_of("band5_code320") == 5
    assert bench_logic.pair_of("band6_above_code700") == 5
    assert bench_logic.pair_of("band5_band6_overlap") == 5


def test_band_targets_take_three_pairs():
    table = logic.band_table(linear_params())
    targets = bench_logic.band_targets(table)
    pairs = sorted({bench_logic.pair_of(name) for name in targets})
    every = sorted({bench_logic.pair_of(name) for name in logic.band_targets(table)})
    assert len(pairs) == 3 and pairs[0] == every[0] and pairs[-1] == every[-1]


def test_write_model_lists_every_key(tmp_path):
    bench_logic.write_model(tmp_path, tt_params())
    lines = (tmp_path / "model.txt").read_text().splitlines()
    counts = {line.split()[0]: int(line.split()[1]) for line in lines}
    assert counts["dco_f_hz"] == 32 * 7 and counts["tdc_transitions_s"] == 24
    assert all(len(line.split()) == 2 + int(line.split()[1]) for line in lines)


def test_write_model_refuses_a_null(tmp_path):
    params = tt_params()
    params["divider"]["delay_s"] = None
    with pytest.raises(ParamError):
        bench_logic.write_model(tmp_path, params)


def test_cal_fail_flagged(tmp_path):
    def answer(kind, label):
        if kind == "until":
            return f"until {label} met 900"
        if kind == "read":
            return f"read {label} 950 {bench_logic.STATUS_CAL_FAIL}"
        return (f"watch {label} cycles 2000 lock_rises 0 lock_falls 0 dac_min 0 dac_max 1023 "
                "div_edges 2000 missing 0 hold 0")
    bench = CannedBench(tmp_path, answer)
    assert bench_logic.cal_fail_case(bench, tt_params()) == 1
    assert bench.failed == []


@pytest.mark.parametrize("flag, rises, status", [("timeout", 0, 0), ("met", 1, 0x20), ("met", 0, 0x21)])
def test_cal_fail_missed(tmp_path, flag, rises, status):
    def answer(kind, label):
        if kind == "until":
            return f"until {label} {flag} 900"
        if kind == "read":
            return f"read {label} 950 {status}"
        return (f"watch {label} cycles 2000 lock_rises {rises} lock_falls 0 dac_min 0 "
                "dac_max 1023 div_edges 2000 missing 0 hold 0")
    bench = CannedBench(tmp_path, answer)
    assert bench_logic.cal_fail_case(bench, tt_params()) == 0
    assert bench.failed


def band_answer(table, band_of):
    def answer(kind, label):
        if kind == "until":
            return f"until {label} met 100"
        name, register = label.rsplit("_", 1)
        if register == "code":
            name, register = name.rsplit("_", 1)[0], "chosen_code"
        targets = bench_logic.band_targets(table)
        band = band_of(targets[name])
        word = {"status": 0x41 if band is not None else 0x20, "state": 10,
                "band": band if band is not None else 0, "chosen_code": 500}[register]
        return f"read {label} 100 {word}"
    return answer


def test_band_case_passes_a_holding_band(tmp_path):
    params = tt_params()
    table = logic.band_table(params)
    bench = CannedBench(tmp_path, band_answer(table, lambda f_hz: logic.holding_bands(table, f_hz)[0]))
    bench_logic.band_case(bench, "tt", params)
    assert bench.failed == []


def test_band_case_fails_a_neighbour_that_misses(tmp_path):
    params = tt_params()
    table = logic.band_table(params)

    def wrong(f_hz):
        holding = logic.holding_bands(table, f_hz)
        return next(band for band in (holding[0] - 1, holding[-1] + 1, holding[0] + 3)
                    if 0 <= band <= 31 and not logic.band_choice_ok(table, f_hz, band))

    bench = CannedBench(tmp_path, band_answer(table, wrong))
    bench_logic.band_case(bench, "tt", params)
    assert len(bench.failed) == len(bench_logic.band_targets(table))


@pytest.mark.parametrize("flagged, fails", [(True, 0), (False, 1)])
def test_band_case_needs_the_flag_where_no_band_holds(tmp_path, flagged, fails):
    # a DAC span of 1.1 leaves gaps between the accepted windows of adjacent bands
    params = full_params(slope=0.1e-3)
    table = logic.band_table(params)
    unheld = [f_hz for f_hz in bench_logic.band_targets(table).values()
              if not logic.holding_bands(table, f_hz)]
    assert unheld

    def band_of(f_hz):
        holding = logic.holding_bands(table, f_hz)
        return holding[0] if holding else (None if flagged else 1)

    bench = CannedBench(tmp_path, band_answer(table, band_of))
    bench_logic.band_case(bench, "ss", params)
    assert len(bench.failed) == fails * len(unheld)


def gains_answer(factor, ignore_fast=False):
    def answer(kind, label):
        if kind == "until":
            return f"until {label} met 100"
        name, register = label.rsplit("_", 1)
        written = answer.words[name]
        if register == "gp":
            fast = name.startswith("fast_") and not ignore_fast
            gp, _ = logic.expected_gains(written[0] / 256, bench_logic.kdco_hz(written[1]), fast)
            return f"read {label} 100 {round(gp * factor * 4096)}"
        word = {"state": 7, "tc": written[0], "kdco": written[1]}[register]
        return f"read {label} 100 {word}"
    return answer


@pytest.mark.parametrize("factor, ignore_fast, fails", [
    (1.0, False, 0), (2.0, False, 18), (0.55 / 0.52, False, 18), (0.5, False, 18), (1.0, True, 9)])
def test_gains_case(tmp_path, monkeypatch, factor, ignore_fast, fails):
    answer = gains_answer(factor, ignore_fast)
    bench = CannedBench(tmp_path, answer)
    original = bench.run

    def run(name, script, params):
        answer.words = {}
        for line in script.lines:
            fields = line.split()
            if fields[0] == "write" and int(fields[1]) == bench_logic.REGISTERS["tc"]:
                tc_word = int(fields[2])
            if fields[0] == "write" and int(fields[1]) == bench_logic.REGISTERS["kdco"]:
                kdco_word = int(fields[2])
            if fields[0] == "until":
                answer.words[fields[1].rsplit("_", 1)[0]] = (tc_word, kdco_word)
        return original(name, script, params)

    monkeypatch.setattr(bench, "run", run)
    bench_logic.gains_case(bench, "tt", tt_params())
    assert len(bench.failed) == fails


def fake_image(tmp_path, output, code=0):
    image = tmp_path / "fake_tb"
    image.write_text(f"#!/bin/sh\ncat <<'DONE'\n{output}DONE\nexit {code}\n")
    image.chmod(0o755)
    return image


def started_script():
    script = bench_logic.Script()
    bench_logic.start(script, 1199e6)
    return script


def test_run_passes_a_clean_case(tmp_path):
    output = "read start1_n_integer 9 11\nread start1_fraction 11 64881\nend 20\n"
    bench = bench_logic.Bench(tmp_path, fake_image(tmp_path, output))
    assert bench.run("case", started_script(), full_params()) is not None
    assert bench.failed == [] and bench.crashed == []
    assert (tmp_path / "case" / "model.txt").exists()


@pytest.mark.parametrize("output, code, failed", [
    ("read start1_n_integer 9 12\nread start1_fraction 11 64881\nend 20\n", 0,
     ["case.start1_n_integer"]),
    ("read start1_n_integer 9 11\nread start1_fraction 11 64881\nend 20\n", 1,
     ["case"]),
    ("read start1_n_integer 9 11\n", 0, ["case"]),
])
def test_run_fails_a_bad_case(tmp_path, output, code, failed):
    bench = bench_logic.Bench(tmp_path, fake_image(tmp_path, output, code))
    bench.run("case", started_script(), full_params())
    assert bench.failed == failed


def test_run_refuses_a_missing_parameter(tmp_path):
    params = full_params()
    params["bias"]["settle_s"] = None
    bench = bench_logic.Bench(tmp_path, fake_image(tmp_path, "end 1\n"))
    assert bench.run("case", started_script(), params) is None
    assert bench.failed == ["case"]
