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
    assert len(text.splitlines()) == 16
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


def write_log(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_log_parsing(tmp_path):
    lines = ["# header", "c 10 -1.5 0 3 400 0", "c 11 -1.25 1 3 401 0", "p 1 0.5", "r 5 12145", "t 11 0.00035",
             "a 11 dac_rail dac 0", "end 12 1"]
    run = modelrun.read_log(write_log(tmp_path / "model.log", lines))
    assert list(run.cycles) == [10, 11]
    assert list(run.lock) == [0, 1]
    assert run.assertions == [(11, "dac_rail", "dac 0")]
    assert run.tc_errors == [(11, 0.00035)]


@pytest.mark.parametrize("lines", [
    ["c 10 -1.5 0 3 400 0"],
    ["c 10 -1.5 0 3 400 0", "x 1", "end 11 0"],
    ["c 10 -1.5 0 3 400", "end 11 0"],
    ["c 10 -1.5 0 3 400 0", "a 10 dac_rail dac 0", "end 11 0"],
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


def test_icarus_cold_start_locks(params, icarus):
    run, cycles, held = modelrun.cold_start(params, icarus, 11.99)
    assert cycles is not None and held
    assert cycles / modelrun.REFERENCE_HZ < 10e-6
    assert run.assertions == []
    assert abs(run.tc_errors[-1][1]) < modelrun.TC_LIMIT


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


def test_settle_rejects_bad_presets(params, verilator, tmp_path):
    path = tmp_path / "presets.txt"
    path.write_text("control 7\nband 2\n")
    with pytest.raises(ValueError):
        modelrun.settle(params, path, 1e-10, 20, verilator)


def test_dac_rail_in_lock_is_asserted(params, verilator):
    case, closed = modelrun.closed_case(params, "rail", 11.99, random_noise=False)
    # a DAC gain this low drives the code to its top rail after lock
    case.add(closed + 400, "dac_gain", 0.2)
    case.add(closed + 700, "finish")
    run = modelrun.run_case(verilator, params, case)
    assert any(name in ("dac_rail", "missing_stop") for _, name, _ in run.assertions)


def tone(amplitude_rad, freq_hz, count=160000):
    time = np.arange(count) / RATE
    return amplitude_rad * np.sin(2 * np.pi * freq_hz * time + 0.3) / (2 * np.pi * CARRIER)


@pytest.mark.parametrize("freq_hz", [24.4e3, 1.37e6, 12.5e6])
def test_tone_level(freq_hz):
    # a phase tone of 0.02 rad gives sidebands at 20 log10(0.01) = -40 dBc
    found, level = model.worst_spur(tone(0.02, freq_hz), RATE, CARRIER)
    assert abs(found - freq_hz) < 6 * RATE / 160000
    assert level == pytest.approx(-40.0, abs=0.5)


def test_tone_amplitude_doubles():
    _, one = model.worst_spur(tone(0.01, 3e6), RATE, CARRIER)
    _, two = model.worst_spur(tone(0.02, 3e6), RATE, CARRIER)
    assert two - one == pytest.approx(6.02, abs=0.1)


def test_worst_of_two_tones_either_order():
    small, large = tone(0.005, 2e6), tone(0.02, 7e6)
    for samples in (small + large, large + small):
        found, level = model.worst_spur(samples, RATE, CARRIER)
        assert found == pytest.approx(7e6, abs=20e3)
        assert level == pytest.approx(-40.0, abs=0.5)


def test_white_phase_noise_integrates_to_its_rms():
    generator = np.random.default_rng(3)
    rms = 2e-12
    samples = rms * generator.standard_normal(200000)
    # the band keeps 10 kHz to 50 MHz of a 200 MHz Nyquist band
    share = (50e6 - 10e3) / (RATE / 2)
    assert model.jitter_rms(samples, RATE) == pytest.approx(rms * math.sqrt(share), rel=0.05)
    assert model.jitter_rms(2 * samples, RATE) == pytest.approx(2 * rms * math.sqrt(share), rel=0.05)


def test_jitter_of_a_tone():
    samples = tone(0.02, 1e6)
    seconds = 0.02 / (2 * np.pi * CARRIER) / math.sqrt(2)
    assert model.jitter_rms(samples, RATE) == pytest.approx(seconds, rel=0.05)
    # a tone outside the band adds nothing
    assert model.jitter_rms(tone(0.02, 80e6), RATE) < 0.05 * seconds


def second_order(bandwidth_hz, damping, rate, count):
    """Step response and transfer of the type-2 loop (2 z w s + w^2) / (s^2 + 2 z w s + w^2)."""
    w = 2 * np.pi * bandwidth_hz / math.sqrt(1 + 2 * damping ** 2 + math.sqrt((1 + 2 * damping ** 2) ** 2 + 1))
    time = np.arange(1, count + 1) / rate
    wd = w * math.sqrt(1 - damping ** 2)
    envelope = np.exp(-damping * w * time)
    response = 1 - envelope * (np.cos(wd * time) - damping * w / wd * np.sin(wd * time))
    freq = np.logspace(4, 7.5, 400)
    s = 2j * np.pi * freq
    transfer = (2 * damping * w * s + w ** 2) / (s ** 2 + 2 * damping * w * s + w ** 2)
    return response, freq, transfer


@pytest.mark.parametrize("bandwidth_hz, damping", [(2e6, 0.7), (1.5e6, 0.5), (2.5e6, 0.95)])
def test_second_order_fitted_back(bandwidth_hz, damping):
    response, freq, transfer = second_order(bandwidth_hz, damping, 100e6, 4000)
    want_bandwidth, want_peaking = model.bandwidth_peaking(freq, transfer)
    assert want_bandwidth == pytest.approx(bandwidth_hz, rel=0.01)
    found = model.step_transfer(response, 100e6, freq)
    bandwidth, peaking = model.bandwidth_peaking(freq, found)
    assert bandwidth == pytest.approx(bandwidth_hz, rel=0.05)
    assert peaking == pytest.approx(want_peaking, abs=0.2)


def test_peaking_grows_as_damping_falls():
    _, freq, loose = second_order(2e6, 0.4, 100e6, 10)
    _, _, tight = second_order(2e6, 0.9, 100e6, 10)
    assert model.bandwidth_peaking(freq, loose)[1] > model.bandwidth_peaking(freq, tight)[1] + 1.0


def test_unsettled_step_fails():
    response, freq, _ = second_order(2e6, 0.7, 100e6, 4000)
    with pytest.raises(MeasurementError):
        model.step_transfer(response[:5], 100e6, freq)
    with pytest.raises(MeasurementError):
        model.step_transfer(0.5 * response, 100e6, freq)


def test_worst_case_either_order():
    assert model.worst_case({"a": -41.0, "b": -37.5}) == ("b", -37.5)
    assert model.worst_case({"b": -37.5, "a": -41.0}) == ("b", -37.5)
    with pytest.raises(MeasurementError):
        model.worst_case({"a": -41.0, "b": None})
    with pytest.raises(MeasurementError):
        model.worst_case({})


def test_settled_after():
    errors = np.array([5.0, -3.0, 2.0, 0.5, -0.4, 0.2, 0.1, 0.0])
    assert model.settled_after(errors, 1.0, 3) == 3
    assert model.settled_after(errors[::-1], 1.0, 3) is None
    assert model.settled_after(errors, 1.0, 6) is None


@pytest.mark.parametrize("samples", [[], [1.0] * 5, [float("nan")] * 100, [[1.0, 2.0]] * 20, "garbled"])
def test_garbled_records_fail(samples):
    with pytest.raises((MeasurementError, ValueError)):
        model.jitter_rms(samples, RATE)
    with pytest.raises((MeasurementError, ValueError)):
        model.worst_spur(samples, RATE, CARRIER)


def test_short_record_cannot_reach_10_khz():
    with pytest.raises(MeasurementError):
        model.jitter_rms(np.zeros(1000), RATE)
    with pytest.raises(MeasurementError):
        model.worst_spur(np.zeros(1000), RATE, CARRIER)
