import copy
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

import modelrun
from meas import model
from meas.model import MeasurementError
from modelrun import ModelError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
PARAMS = CASES / "params_tt.json"
RATE = 400e6
CARRIER = 1.2e9


@pytest.fixture(scope="module")
def params():
    return modelrun.load_params(PARAMS)


def test_example_parameters_load(params):
    text = modelrun.parameter_text(params)
    assert len(text.splitlines()) == 17
    assert "dco_f_hz 224 " in text


@pytest.mark.parametrize("group, key", [("dco", "step_tau_s"), ("tdc", "latency_s"), ("divider", "delay_s"),
                                        ("bias", "settle_s"), ("tdc", "transitions_s"), ("dco", "f_hz")])
def test_missing_or_null_parameter_fails(params, group, key):
    for broken in (None, "missing"):
        changed = copy.deepcopy(params)
        if broken is None:
            changed[group][key] = None
        else:
            del changed[group][key]
        with pytest.raises(ModelError):
            modelrun.load_params(changed)


def test_tuning_curve_is_spline_or_straight(params):
    assert "dco_curve 1 0" in modelrun.parameter_text(params)
    straight = copy.deepcopy(params)
    straight["dco"]["curve"] = "straight"
    assert "dco_curve 1 1" in modelrun.parameter_text(straight)
    straight["dco"]["curve"] = "cubic"
    with pytest.raises(ModelError):
        modelrun.load_params(straight)


def test_garbled_parameters_fail(params, tmp_path):
    changed = copy.deepcopy(params)
    changed["dco"]["f_hz"][3] = changed["dco"]["f_hz"][3][:-1]
    with pytest.raises(ModelError):
        modelrun.load_params(changed)
    changed = copy.deepcopy(params)
    changed["dco"]["codes"] = [0, 512, 320]
    with pytest.raises(ModelError):
        modelrun.load_params(changed)
    path = tmp_path / "params.json"
    path.write_text("{ not json")
    with pytest.raises(ModelError):
        modelrun.load_params(path)


def test_calibration_keeps_band_nearest_mid_code(params):
    found = modelrun.calibrate(params, 11.99)
    assert 320 <= found["code"] <= 700
    curve = modelrun.band_table(params)[found["band"]]
    assert modelrun.frequency_at(curve, found["code"]) == pytest.approx(1199e6, rel=1e-3)
    assert found["tc"] == pytest.approx(1 / (1199e6 * params["tdc"]["step_s"]))


def test_calibration_fails_without_a_band(params):
    changed = copy.deepcopy(params)
    keep = [0, 1]
    changed["dco"]["bands"] = keep
    changed["dco"]["f_hz"] = [params["dco"]["f_hz"][b] for b in keep]
    with pytest.raises(ModelError):
        modelrun.calibrate(modelrun.load_params(changed), 6.02)


def test_tuning_curve_known_answer():
    codes, hz = [0, 100, 200], [1.0e9, 1.1e9, 1.15e9]
    slopes = model.tuning_slopes(codes, hz)
    assert slopes == pytest.approx([1.125e6, 0.75e6, 0.375e6])
    assert model.tuning_at(codes, hz, slopes, 100) == pytest.approx(1.1e9)
    assert model.tuning_at(codes, hz, slopes, 50) == pytest.approx(1.0546875e9)
    assert model.tuning_at(codes, hz, slopes, 250) == pytest.approx(1.15e9 + 50 * 0.375e6)
    assert model.tuning_code(codes, hz, slopes, 1.0546875e9) == pytest.approx(50)
    assert model.tuning_code(codes, hz, slopes, 1.1e9) == 100
    assert model.tuning_code(codes, hz, slopes, 0.99e9) is None


def test_tuning_curve_keeps_a_line():
    codes = [0, 128, 320, 512, 700, 895, 1023]
    hz = [1e9 + 0.5e6 * code for code in codes]
    slopes = model.tuning_slopes(codes, hz)
    assert slopes == pytest.approx([0.5e6] * 7)
    assert model.tuning_at(codes, hz, slopes, 600) == pytest.approx(1.3e9)
    assert model.tuning_code(codes, hz, slopes, 1.3e9) == pytest.approx(600)


def test_tuning_curve_slope_follows_a_bending_band():
    # the secant over 128 codes either side meets the curve's slope in lock, where the chords of a
    # straight-line table miss it by more than 10 %
    codes = np.array([0, 128, 320, 512, 700, 895, 1023], dtype=float)
    bend = lambda code: 0.9e9 * (1 + 0.9e-3 * code - 0.35e-6 * code ** 2)
    slope = lambda code: 0.9e9 * (0.9e-3 - 0.7e-6 * code)
    slopes = model.tuning_slopes(codes, bend(codes))
    for code in (440, 500, 560, 640):
        secant = (model.tuning_at(codes, bend(codes), slopes, code + 128)
                  - model.tuning_at(codes, bend(codes), slopes, code - 128)) / 256
        local = (model.tuning_at(codes, bend(codes), slopes, code + 0.5)
                 - model.tuning_at(codes, bend(codes), slopes, code - 0.5))
        assert local == pytest.approx(slope(code), rel=0.01)
        assert secant == pytest.approx(local, rel=0.01)
    chord = (bend(700) - bend(512)) / 188
    assert abs(chord / slope(520) - 1) > 0.1


@pytest.mark.parametrize("codes, hz", [
    ([0, 100, 200], [1.0e9, 1.1e9]),
    ([0, 200, 100], [1.0e9, 1.1e9, 1.15e9]),
    ([0, 100, 200], [1.0e9, 1.1e9, 1.0e9]),
    ([0, 100, 200], [1.0e9, math.nan, 1.15e9]),
])
def test_tuning_curve_rejects_bad_rows(codes, hz):
    with pytest.raises(MeasurementError):
        model.tuning_slopes(codes, hz)


def test_dac_step_share_is_shaped_by_the_remainder(params):
    # with H = 0 the share is the shaped white code step through the hold, integrated by hand
    freq = np.logspace(4, math.log10(50e6), 4000)
    shares = modelrun.source_jitter(params, 11.99, freq, np.zeros(freq.size), 0.0)
    kdco = modelrun.calibrate(params, 11.99)["kdco"]
    f0, rate = 11.99e8, modelrun.REFERENCE_HZ
    shaping = 4 * np.sin(np.pi * freq / rate) ** 2 + 2.0 ** -12
    psd = 2 * kdco ** 2 / 12 / rate * np.sinc(freq / rate) ** 2 * shaping / (2 * np.pi * freq * f0) ** 2
    expected = math.sqrt(float(np.sum(0.5 * (psd[1:] + psd[:-1]) * np.diff(freq))))
    assert shares["dac_step"] == pytest.approx(expected, rel=1e-6)
    white = psd / shaping
    unshaped = math.sqrt(float(np.sum(0.5 * (white[1:] + white[:-1]) * np.diff(freq))))
    assert shares["dac_step"] < 0.2 * unshaped


def write_log(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_log_parsing(tmp_path):
    lines = ["# header", "c 10 -1.5 0 3 400 0 2400.5", "c 11 -1.25 1 3 401 0 2410.0", "p 1 0.5", "r 5 12145", "t 11 0.00035",
             "l 11", "a 11 dac_rail dac 0", "end 12 1 4 2"]
    run = modelrun.read_log(write_log(tmp_path / "model.log", lines))
    assert list(run.cycles) == [10, 11]
    assert list(run.lock) == [0, 1]
    assert run.assertions == [(11, "dac_rail", "dac 0")]
    assert run.tc_errors == [(11, 0.00035)]
    assert run.locks == [11]
    assert run.holds == 4
    assert run.out_of_range == 2


def test_time_out_is_no_lock(tmp_path):
    # the testbench logs the end of the wait on a time-out as well, with its assertion
    timed_out = ["l 150009", "a 150009 no_lock time-out", "end 150009 1 0 0"]
    run = modelrun.read_log(write_log(tmp_path / "model.log", timed_out))
    assert run.locks == [150009] and not modelrun.locked(run)
    with pytest.raises(ModelError, match="no lock"):
        modelrun.phase_seconds(run, 11.0)
    in_lock = ["l 48727", "c 48728 -1.5 1 5 540 0 2400.5", "end 48728 0 0 0"]
    assert modelrun.locked(modelrun.read_log(write_log(tmp_path / "lock.log", in_lock)))


@pytest.mark.parametrize("lines", [
    ["c 10 -1.5 0 3 400 0 2400.5"],
    ["c 10 -1.5 0 3 400 0 2400.5", "x 1", "end 11 0 0 0"],
    ["c 10 -1.5 0 3 400 0", "end 11 0 0 0"],
    ["c 10 -1.5 0 3 400 0 2400.5", "a 10 dac_rail dac 0", "end 11 0 0 0"],
    ["c 10 -1.5 0 3 400 0 2400.5", "end 11 0 0"],
])
def test_garbled_log_fails(tmp_path, lines):
    with pytest.raises(ModelError):
        modelrun.read_log(write_log(tmp_path / "model.log", lines))


def test_tdc_model_matches_the_decoder(tmp_path):
    target = tmp_path / "tdc.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "tdc_model_tb", "-o", str(target),
                    str(CASES / "tdc_model_tb.sv"), str(ROOT / "model" / "barley_tdc_model.sv"),
                    str(ROOT / "rtl" / "barley_tdc_decode.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(target)], capture_output=True, text=True, check=True)
    assert "errors 0" in result.stdout, result.stdout


@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    folder = tmp_path_factory.mktemp("icarus")
    modelrun.build(folder, "icarus")
    return folder


def test_icarus_tracks_from_presets(params, icarus):
    period = 1 / (11.99 * modelrun.REFERENCE_HZ)
    errors = modelrun.settle(params, modelrun.calibrated_words(params, 11.99), 0.25 * period, 40, icarus)
    assert errors[0] == pytest.approx(0.25 * period, rel=0.1)
    assert max(abs(e) for e in errors[-10:]) < 0.05 * period


def test_missing_build_fails(params, tmp_path):
    with pytest.raises(ModelError):
        modelrun.run_case(tmp_path, params, modelrun.Case("empty"))


def test_unknown_simulator_fails(tmp_path):
    with pytest.raises(ModelError):
        modelrun.build(tmp_path, "nosim")


@pytest.fixture(scope="module")
def verilator(tmp_path_factory):
    folder = tmp_path_factory.mktemp("verilator")
    modelrun.build(folder, "verilator")
    return folder


def test_settle_from_a_phase_step(params, verilator):
    period = 1 / (11.99 * modelrun.REFERENCE_HZ)
    words = modelrun.calibrated_words(params, 11.99)
    errors = modelrun.settle(params, words, 0.25 * period, 60, verilator)
    assert len(errors) == 60
    assert errors[0] == pytest.approx(0.25 * period, rel=0.1)
    assert max(abs(e) for e in errors[-20:]) < 0.05 * period
    falling = modelrun.settle(params, words, -0.25 * period, 60, verilator)
    assert falling[0] == pytest.approx(-0.25 * period, rel=0.1)


def test_model_dco_follows_the_tuning_curve(verilator):
    # in lock the mean code is where the spline of the table meets the target, some codes away
    # from where the straight lines of the stored tt table meet it
    params = modelrun.load_params(CASES / "bench_tt.json")
    ratio = 11.99
    case = modelrun.Case("curve", presets=modelrun.calibrated_words(params, ratio))
    case.add(0, "preset")
    case.add(0, "target", ratio)
    case.add(1200, "finish")
    run = modelrun.run_case(verilator, params, case)
    found = modelrun.calibrate(params, ratio)
    curve = modelrun.band_table(params)[found["band"]]
    expected = modelrun.predicted_code(curve, ratio * modelrun.REFERENCE_HZ)
    assert np.mean(run.dac[-400:]) == pytest.approx(expected, abs=1.0)
    line = np.interp(ratio * modelrun.REFERENCE_HZ, curve[1], curve[0])
    assert abs(line - expected) > 3

    straight = copy.deepcopy(params)
    straight["dco"]["curve"] = "straight"
    case.name = "curve_straight"
    run = modelrun.run_case(verilator, straight, case)
    assert np.mean(run.dac[-400:]) == pytest.approx(line, abs=1.0)
    assert modelrun.predicted_code(modelrun.band_table(straight)[found["band"]], ratio * 1e8) == pytest.approx(line)


def test_settle_rejects_bad_presets(params, verilator, tmp_path):
    path = tmp_path / "presets.txt"
    path.write_text("control 7\nband 2\n")
    with pytest.raises(ValueError):
        modelrun.settle(params, path, 1e-10, 20, verilator)


def test_dac_rail_in_lock_is_asserted(params, verilator):
    # band 4 near the top of its DAC, and a falling DCO, as with temperature, walks the code to its rail
    curve = modelrun.band_table(params)[4]
    ratio = round(modelrun.frequency_at(curve, 1000) / modelrun.REFERENCE_HZ * 65536) / 65536
    n_integer, fraction = modelrun.split_n(ratio)
    kdco = (modelrun.frequency_at(curve, 1023) - modelrun.frequency_at(curve, 895)) / 128
    words = modelrun.register_words(4, 1000, n_integer, fraction, 1 / (ratio * 1e8 * params["tdc"]["step_s"]),
                                    kdco, -0.24)
    case = modelrun.Case("rail", presets=words)
    case.add(0, "preset")
    case.add(0, "target", ratio)
    case.add(400, "drift", -5e3)
    case.add(3000, "finish")
    run = modelrun.run_case(verilator, params, case)
    assert "dac_rail" in {name for _, name, _ in run.assertions}
    assert run.dac.max() == 1023


def test_cold_case_waits_for_lock(params):
    case = modelrun.cold_case(params, "cold", 11.99, random_noise=False)
    case.add(100, "finish")
    lines = case.text().splitlines()
    assert lines[-2].split()[1] == "wait_lock"
    assert lines[-1] == "100 finish"


@pytest.mark.parametrize("step_s, name", [(9.9e-9, "missing_stop"), (7.3e-9, "hold_window")])
def test_late_stop_in_lock_is_asserted(params, verilator, step_s, name):
    # a DCO phase step that puts the stop after the next start, or into the capture of its bank
    case = modelrun.Case(f"late_{name}", presets=modelrun.calibrated_words(params, 11.99))
    case.add(0, "preset")
    case.add(0, "target", 11.99)
    case.add(400, "dco_step", step_s)
    case.add(420, "finish")
    run = modelrun.run_case(verilator, params, case)
    assert name in {found for _, found, _ in run.assertions}
    assert all(cycle > 400 for cycle, _, _ in run.assertions)


def test_calibration_failure_ends_the_cold_start(params, verilator):
    # every band at half its frequency leaves 1.2 GHz out of reach
    slow = copy.deepcopy(params)
    slow["dco"]["f_hz"] = [[value / 2 for value in row] for row in params["dco"]["f_hz"]]
    run, cycles, held = modelrun.cold_start(slow, verilator, 11.99)
    assert cycles is None and not held
    assert run.assertions[-1][1:] == ("no_lock", "calibration failed")
    assert run.end_cycle < modelrun.LOCK_LIMIT_CYCLES


def one_band(row_mhz):
    params = modelrun.load_params(PARAMS)
    params = copy.deepcopy(params)
    params["dco"]["bands"] = [7]
    params["dco"]["f_hz"] = [[value * 1e6 for value in row_mhz]]
    return params


def test_relock_base_centres_each_step_on_mid_code():
    # codes 0, 128, 320, 512, 700, 895, 1023
    params = one_band([900, 950, 1000, 1040, 1070, 1100, 1110])
    up = modelrun.relock_base(params, 100e6)
    down = modelrun.relock_base(params, -100e6)
    assert up * 100 == pytest.approx(990, abs=0.01)
    assert down * 100 == pytest.approx(1090, abs=0.01)
    assert modelrun.relock_base(params, 1e6) * 100 == pytest.approx(1039.5, abs=0.01)


def test_relock_base_needs_a_band_that_holds_the_step():
    narrow = one_band([960, 1000, 1020, 1040, 1060, 1080, 1090])
    with pytest.raises(ModelError, match="100 MHz"):
        modelrun.relock_base(narrow, 100e6)
    assert modelrun.relock_base(narrow, 50e6) * 100 == pytest.approx(1015, abs=0.01)


def test_spur_sweep_goes_on_past_a_case_without_lock(monkeypatch):
    levels = {11 + f: -40.0 - 10 * f for f in modelrun.SPUR_FRACTIONS}

    def fake(params, folder, name, ratio, **options):
        if abs(ratio - 11.2) < 1e-9 and not options:
            raise ModelError("no lock at N = 11.200000, so no phase record")
        return None, (1e6, levels[ratio] - (5 if options.get("inl") is False else 0))

    monkeypatch.setattr(modelrun, "spur_level", fake)
    _, found = modelrun.spur_sweep(None, "unused")
    assert found["spur_dbc"] is None and found["spur_fraction"] is None
    assert found["spur_0p37_dbc"] == pytest.approx(-43.7)
    assert found["spur_0p2_dbc"] is None
    assert found["spur_no_inl_dbc"] == pytest.approx(-45 - 10 * 2 ** -12)

    levels[11.2] = -20.0
    monkeypatch.setattr(modelrun, "spur_level", lambda params, folder, name, ratio, **options:
                        (None, (1e6, levels[ratio])))
    _, found = modelrun.spur_sweep(None, "unused")
    assert found["spur_dbc"] == pytest.approx(-20.0) and found["spur_fraction"] == pytest.approx(0.2)


@pytest.mark.parametrize("gain", [0.0, -1.0, float("nan")])
def test_bandwidth_rejects_a_dac_gain_that_is_not_positive(params, tmp_path, gain):
    with pytest.raises(ModelError, match="not positive"):
        modelrun.bandwidth(params, tmp_path, 8.3, gain)
