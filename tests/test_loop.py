import importlib
from pathlib import Path

import numpy as np
import pytest

import modelrun
from meas import loop
from meas import presets
from meas.loop import MeasurementError

RATIO = 11.99
REFERENCE = 10e-9
PERIOD = REFERENCE / RATIO


def write_raw(path, names, rows, binary=True):
    rows = np.asarray(rows, dtype=float)
    header = [
        "Title: test",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(rows)}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(header) + "\nBinary:\n").encode())
            handle.write(rows.astype("<f8").tobytes())
        else:
            lines = []
            for point, row in enumerate(rows):
                lines.append(f"{point}\t{row[0]:.12e}")
                lines += [f"\t{value:.12e}" for value in row[1:]]
            handle.write(("\n".join(header) + "\nValues:\n" + "\n".join(lines) + "\n").encode())


def locked_run(words, start=2.0):
    """Reference and divided edges of an ideal loop, with the divided edges
    placed by the modulus words."""
    divided = [start * PERIOD]
    for word in words:
        divided.append(divided[-1] + word * PERIOD)
    reference = np.arange(len(divided)) * REFERENCE
    return reference, np.array(divided)


def mash_words(count, fraction=0.99):
    words, accumulator = [], 0.0
    for _ in range(count):
        accumulator += fraction
        carry = int(accumulator >= 1.0)
        accumulator -= carry
        words.append(11 + carry)
    return np.array(words)


# raw files

@pytest.mark.parametrize("binary", [True, False])
def test_raw_round_trip(tmp_path, binary):
    path = tmp_path / "run.raw"
    rows = [[0.0, 0.1, -1e-3], [1e-9, 1.7, -2e-3], [2e-9, 0.2, -1e-3]]
    write_raw(path, ["time", "v(div)", "i(vana)"], rows, binary)
    waves = loop.read_raw(path)
    assert np.allclose(loop.signal(waves, "V(DIV)"), [0.1, 1.7, 0.2])
    assert np.allclose(waves["i(vana)"], [-1e-3, -2e-3, -1e-3])


def test_raw_truncated(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(div)"], [[0, 0], [1, 1], [2, 0]])
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(MeasurementError):
        loop.read_raw(path)


def test_raw_missing_or_garbled(tmp_path):
    with pytest.raises(OSError):
        loop.read_raw(tmp_path / "none.raw")
    path = tmp_path / "text.raw"
    path.write_text("ngspice aborted\n")
    with pytest.raises(MeasurementError):
        loop.read_raw(path)
    with pytest.raises(MeasurementError):
        loop.signal({"v(div)": np.zeros(2)}, "v(ref)")


# edges

def test_crossings_rise_and_fall():
    time = np.linspace(0, 4e-9, 4001)
    value = 0.9 + 0.9 * np.sin(2 * np.pi * (time - 0.5e-9) / 2e-9)
    rise = loop.crossings(time, value, 0.9, "rise")
    fall = loop.crossings(time, value, 0.9, "fall")
    assert np.allclose(rise, [0.5e-9, 2.5e-9], atol=1e-13)
    assert np.allclose(fall, [1.5e-9, 3.5e-9], atol=1e-13)
    with pytest.raises(MeasurementError):
        loop.crossings(time[::-1], value, 0.9)


# pairing and counts

def test_pairing_flags_missing_stop():
    reference = [0.0, 10e-9, 20e-9]
    divided = [1.7e-9, 21.6e-9]
    pairs = loop.pair_edges(reference, divided, REFERENCE)
    assert pairs[0].divided == pytest.approx(1.7e-9)
    assert pairs[1] is None
    assert pairs[2].divided == pytest.approx(21.6e-9)


def test_counts_and_words():
    words = mash_words(30)
    _, divided = locked_run(words)
    clock = np.arange(-3, int(divided[-1] / PERIOD) + 2) * PERIOD - 0.3 * PERIOD
    counts = loop.cycle_counts(clock, divided)
    assert np.array_equal(counts, words)
    assert loop.count_error(counts, words) == 0

    short = counts.copy()
    short[4] -= 1
    long = counts.copy()
    long[7] += 2
    assert loop.count_error(short, words) == 1
    assert loop.count_error(long, words) == 2
    unsettled = words.copy()
    unsettled[3] = -1
    assert loop.count_error(counts, unsettled) == 1
    with pytest.raises(MeasurementError):
        loop.count_error(counts[:-1], words)


def test_modulus_words_from_nets():
    divided = np.array([2e-9, 12e-9, 22e-9])
    time = np.linspace(0, 25e-9, 25001)
    # 9 set 0.3 ns after the first edge, then 10 that turns into 11 late in the second interval
    bits = [np.full_like(time, 1.8), np.zeros_like(time), np.where(time < 12.3e-9, 0.0, 1.8),
            np.where((time < 2.3e-9) | ((time > 12.3e-9) & (time < 20e-9)), 0.0, 1.8)]
    words = loop.modulus_words(time, bits, divided, 0.9)
    assert words[0] == 9
    assert words[1] == -1


# phase error

def test_phase_error_zero_when_ideal():
    words = mash_words(40)
    reference, divided = locked_run(words)
    cycles = loop.pair_edges(reference, divided, REFERENCE)
    errors = loop.phase_errors(cycles, words[: len(cycles) - 1], RATIO)
    assert loop.largest_magnitude(errors) < 1e-9


def test_phase_error_sign_and_size():
    words = mash_words(40)
    reference, divided = locked_run(words)
    late = divided.copy()
    late[10] += 0.2 * PERIOD
    cycles = loop.pair_edges(reference, late, REFERENCE)
    errors = loop.phase_errors(cycles, words[: len(cycles) - 1], RATIO)
    assert errors[10] == pytest.approx(0.2 * (1 - 1 / len(cycles)), rel=1e-6)
    assert errors[9] < 0
    # a wrong word in the cancellation shows as a one-period step
    wrong = words.copy()
    wrong[20] += 1
    errors = loop.phase_errors(cycles, wrong[: len(cycles) - 1], RATIO)
    assert loop.cycle_slips(errors) == 1


def test_phase_error_needs_every_edge():
    words = mash_words(10)
    reference, divided = locked_run(words)
    cycles = loop.pair_edges(reference, np.delete(divided, 4), REFERENCE)
    with pytest.raises(MeasurementError):
        loop.phase_errors(cycles, words[: len(cycles) - 1], RATIO)


@pytest.mark.parametrize("values", [[0.03, -0.05, 0.01], [0.01, -0.05, 0.03], [-0.03, 0.05], [0.05, -0.03]])
def test_largest_magnitude_either_order(values):
    assert loop.largest_magnitude(values) == pytest.approx(0.05)


# power

def test_supply_power():
    time = np.linspace(0, 200e-9, 2001)
    current = np.where(time < 100.05e-9, -1e-3, -3e-3)
    assert loop.supply_power(time, current, 100.1e-9, 200e-9, 1.8) == pytest.approx(5.4e-3, rel=1e-6)
    assert loop.supply_power(time, current, 0, 100e-9, 1.8) == pytest.approx(1.8e-3, rel=1e-6)
    with pytest.raises(MeasurementError):
        loop.supply_power(time, -current, 0, 100e-9, 1.8)
    with pytest.raises(MeasurementError):
        loop.supply_power(time, current, 100e-9, 300e-9, 1.8)


# code check

def test_code_check():
    step, latency, dither_step = 20e-12, 1.5, 5e-12
    intervals = np.array([1.70e-9, 2.51e-9, 3.33e-9, 2.02e-9])
    dither = np.array([0, 3, 7, 5])
    codes = np.floor((intervals - dither * dither_step) / step + latency + 0.5)
    offsets = loop.code_offsets(codes, intervals, dither, step, dither_step)
    assert np.all((offsets > latency - 0.5) & (offsets <= latency + 0.5))
    assert loop.code_check_errors(offsets, latency) == 0

    wrong = codes.copy()
    wrong[2] += 2
    assert loop.code_check_errors(loop.code_offsets(wrong, intervals, dither, step, dither_step), latency) == 1
    # dither taken with the wrong sign
    assert loop.code_check_errors(loop.code_offsets(codes, intervals, dither, step, -dither_step), latency) == 3
    # a step off by two
    assert loop.code_check_errors(loop.code_offsets(codes, intervals, dither, 2 * step, dither_step), latency) == 4
    with pytest.raises(MeasurementError):
        loop.code_offsets(codes[:-1], intervals, dither, step, dither_step)
    with pytest.raises(MeasurementError):
        loop.code_check_errors([], latency)


# cosim.log and the correction after a phase step

LOG_HEADER = "# cycle code q e dac lock done t_start_ns\n"


def step_response(sign=1, cycles=10, start=6.0, dac_start=300, gain=0.447, decay=0.93):
    entries = []
    for cycle in range(1, cycles + 1):
        error = sign * start * decay ** (cycle - 1)
        entries.append(dict(cycle=cycle, e=error, dac=dac_start + int(round(gain * error)), done=1))
    return entries


def test_cosim_log(tmp_path):
    path = tmp_path / "cosim.log"
    path.write_text(LOG_HEADER + "0 107 0.000000 11.8203 544 0 1 2.0660\n1 60 -0.990013 11.9336 543 1 0 12.0640\n")
    entries = loop.read_cosim_log(path)
    assert entries[0]["e"] == pytest.approx(11.8203)
    assert entries[1]["dac"] == 543 and entries[1]["done"] == 0 and entries[1]["lock"] == 1
    assert entries[1]["start"] == pytest.approx(12.064e-9)


@pytest.mark.parametrize("text", ["", LOG_HEADER, LOG_HEADER + "0 107 0.0 11.8 544 0 1\n",
                                  LOG_HEADER + "0 107 0.0 x 544 0 1 2.0\n",
                                  LOG_HEADER + "0 107 0.0 nan 544 0 1 2.0\n",
                                  LOG_HEADER + "0 107 0.0 1.0 544 0 1 2.0\n0 107 0.0 1.0 544 0 1 12.0\n"])
def test_cosim_log_garbled(tmp_path, text):
    path = tmp_path / "cosim.log"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        loop.read_cosim_log(path)


def test_cosim_log_missing(tmp_path):
    with pytest.raises(MeasurementError):
        loop.read_cosim_log(tmp_path / "cosim.log")


def errors_of(entries, more=(1.0, 0.8, 0.6, 0.5)):
    return [entry["e"] for entry in entries] + [entries[-1]["e"] * factor for factor in more]


@pytest.mark.parametrize("sign", [1, -1])
def test_correction_right_sign(sign):
    entries = step_response(sign, cycles=6, decay=1.0)
    assert loop.correction_ok(entries, errors_of(entries), 300, sign) == 1


@pytest.mark.parametrize("sign", [1, -1])
def test_correction_swapped_sign(sign):
    swapped = step_response(sign, cycles=6, decay=1.0)
    for entry in swapped:
        entry["dac"] = 600 - entry["dac"]
    assert loop.correction_ok(swapped, errors_of(swapped), 300, sign) == 0
    # an error of the wrong sign for the step
    wrong = step_response(-sign, cycles=6, decay=1.0)
    assert loop.correction_ok(wrong, errors_of(wrong), 300, sign) == 0


def test_correction_needs_a_fall_and_a_visible_step():
    entries = step_response(cycles=6, decay=1.0)
    assert loop.correction_ok(entries, errors_of(entries, (1.0, 1.0, 1.0, 1.0)), 300, 1) == 0
    assert loop.correction_ok(entries, errors_of(entries, (1.0, 1.1, 1.2, 1.3)), 300, 1) == 0
    small = step_response(start=1.5, cycles=6, decay=1.0)
    assert loop.correction_ok(small, errors_of(small), 300, 1) == 0
    # the fall is judged on every error, the unlogged ones included
    assert loop.correction_ok(entries, errors_of(entries, (1.0, 0.9, 0.9, 0.9)), 300, 1) == 0


def test_correction_needs_every_conversion():
    entries = step_response(cycles=6, decay=1.0)
    entries[4]["done"] = 0
    assert loop.correction_ok(entries, errors_of(entries), 300, 1) == 0
    with pytest.raises(MeasurementError):
        loop.correction_ok(entries, errors_of(entries)[:5], 300, 1)
    with pytest.raises(MeasurementError):
        loop.correction_ok(entries, errors_of(entries), 300, 0)
    with pytest.raises(MeasurementError):
        loop.correction_ok([], [6.0] * 8, 300, 1)


def test_referred_errors_follow_the_logged_ones():
    step, period = 20e-12, 1e-9 / 1.2
    q = np.array([0.0, -0.01, 0.98, 0.97, -0.04, 0.95, 0.94, -0.07])
    error_codes = np.array([6.0, 5.9, 5.7, 5.3, 4.8, 4.2, 3.6, 3.0])
    intervals = 2.3e-9 + q * period + error_codes * step
    logged = error_codes[:5] + np.array([0.3, -0.2, 0.1, -0.4, 0.2])
    errors = loop.referred_errors(intervals, q, period, step, logged)
    assert np.allclose(errors, error_codes + 0.1, atol=1e-9)
    # q left out shows as a jump of most of a period
    assert np.max(np.abs(loop.referred_errors(intervals, 0 * q, period, step, logged) - error_codes)) > 20
    with pytest.raises(MeasurementError):
        loop.referred_errors(intervals, q[:-1], period, step, logged)
    with pytest.raises(MeasurementError):
        loop.referred_errors(intervals, q, period, step, [])


def test_running_phase():
    words = np.array([12, 12, 11, 12, 13, 12])
    q = loop.running_phase(0.25, words, 11.99)
    assert q[0] == pytest.approx(0.25)
    assert q[3] == pytest.approx(0.25 + 0.01 + 0.01 - 0.99)
    assert len(q) == len(words) + 1
    with pytest.raises(MeasurementError):
        loop.running_phase(0.0, [12, -1, 12], 11.99)


# settling run

def test_absolute_errors_known_answer():
    words = mash_words(12)
    reference, divided = locked_run(words, start=2.0)
    q = np.concatenate(([0.0], np.cumsum(words - RATIO)))
    late = divided.copy()
    late[5] += 30e-12
    cycles = loop.pair_edges(reference, late, REFERENCE)
    errors = loop.absolute_errors(cycles, q, 2 * PERIOD, PERIOD)
    assert errors[5] == pytest.approx(30e-12, abs=1e-15)
    assert np.max(np.abs(np.delete(errors, 5))) < 1e-15
    # a lock interval one step long shows on every cycle with the other sign
    shifted = loop.absolute_errors(cycles, q, 2 * PERIOD + 20e-12, PERIOD)
    assert shifted[0] == pytest.approx(-20e-12, abs=1e-15)
    # q taken one cycle late
    skewed = loop.absolute_errors(cycles, np.roll(q, 1), 2 * PERIOD, PERIOD)
    assert np.max(np.abs(skewed)) > 0.5 * PERIOD


def test_absolute_errors_bad_input():
    words = mash_words(6)
    reference, divided = locked_run(words)
    cycles = loop.pair_edges(reference, divided, REFERENCE)
    with pytest.raises(MeasurementError):
        loop.absolute_errors(cycles, np.zeros(len(cycles) - 1), 2 * PERIOD, PERIOD)
    with pytest.raises(MeasurementError):
        loop.absolute_errors(cycles + [None], np.zeros(len(cycles) + 1), 2 * PERIOD, PERIOD)
    with pytest.raises(MeasurementError):
        loop.absolute_errors(cycles, np.full(len(cycles), np.nan), 2 * PERIOD, PERIOD)


def log_entries(errors, done=None, first=0):
    done = done or [1] * len(errors)
    return [dict(cycle=first + k, e=e, done=d) for k, (e, d) in enumerate(zip(errors, done))]


def test_held_window():
    errors = [12, 8, 5, 2.9, -2.5, 1, 3.1, 2, -1, 0.5, 1]
    assert loop.held_window(log_entries(errors, first=4), 3.0, 3) == 4 + 3
    assert loop.held_window(log_entries(errors), 3.0, 4) == 7
    assert loop.held_window(log_entries(errors), 3.0, 2) == 3
    assert loop.held_window(log_entries(errors), 3.0, 5) is None
    # a missing stop breaks the run even with a small error
    done = [1] * len(errors)
    done[8] = 0
    assert loop.held_window(log_entries(errors, done), 3.0, 4) is None
    gap = log_entries(errors)
    del gap[5]
    with pytest.raises(MeasurementError):
        loop.held_window(gap, 3.0, 3)
    with pytest.raises(MeasurementError):
        loop.held_window(log_entries(errors), 0.0, 3)


def test_settling_time_known_answer():
    cycle = 10e-9
    errors = 0.25 * 0.8 ** np.arange(20)
    # 0.25 * 0.8 ** k falls to 1/16 at k = ln 4 / ln 1.25 = 6.21
    exact = np.log(4) / np.log(1.25) * cycle
    assert loop.settling_time(errors, 1 / 16, cycle) == pytest.approx(exact, rel=0.02)
    assert loop.settling_time(-errors, 1 / 16, cycle) == pytest.approx(exact, rel=0.02)
    assert loop.settling_time(errors, 1 / 16, 2 * cycle) == pytest.approx(2 * exact, rel=0.02)
    # a late overshoot counts, an early one does not move the answer
    ringing = errors.copy()
    ringing[9] = -0.07
    assert loop.settling_time(ringing, 1 / 16, cycle) > 9 * cycle
    assert loop.settling_time(np.full(5, 0.01), 1 / 16, cycle) == 0.0


def test_settling_time_fails_unsettled_or_garbled():
    with pytest.raises(MeasurementError):
        loop.settling_time([0.25, 0.2, 0.1], 1 / 16, 10e-9)
    with pytest.raises(MeasurementError):
        loop.settling_time([0.25], 1 / 16, 10e-9)
    with pytest.raises(MeasurementError):
        loop.settling_time([0.25, np.nan, 0.01], 1 / 16, 10e-9)
    with pytest.raises(MeasurementError):
        loop.settling_time([0.25, 0.01], 0, 10e-9)


def test_difference_both_orders():
    assert loop.difference_pct(110e-9, 100e-9) == pytest.approx(10.0)
    assert loop.difference_pct(100e-9, 110e-9) == pytest.approx(-9.0909, rel=1e-4)
    assert loop.difference_pct(200e-9, 100e-9) == pytest.approx(100.0)
    with pytest.raises(MeasurementError):
        loop.difference_pct(1e-9, 0.0)
    with pytest.raises(MeasurementError):
        loop.difference_pct(np.nan, 1e-9)


# table of the bands around the operating point

def curved_band(code, band=1):
    """Band 1 at ss through 1064.02, 1206.40 and 1288.51 MHz at codes 128, 512 and 895."""
    a, b, c = np.polyfit([128, 512, 895], [1064.02, 1206.40, 1288.51], 2)
    return (a * code ** 2 + b * code + c) * 1.05 ** (1 - band)


def test_search_visits_the_bands_of_the_logic(monkeypatch):
    bench = importlib.import_module("loop")
    calls = []

    def runs(folder, header, netlist, corner, points, results, tag):
        calls.append(list(points))
        for band, code in points:
            results[band, code] = curved_band(code, band)

    monkeypatch.setattr(bench.model_bench, "table_runs", runs)
    setup = bench.Setup(corner="ss", vdd=1.71, temp=125.0, header=Path("header.spice"), netlist=Path("cells.spice"),
                        folder=Path("/nonexistent"), process="ss")
    monkeypatch.setattr(Path, "mkdir", lambda *args, **kwargs: None)
    monkeypatch.setattr(bench.os, "makedirs", lambda *args, **kwargs: None)
    dco, count = bench.dco_table(setup)

    # 1199 MHz is reached at 512 by band 1 (1206.4 MHz) and not by band 2, so the search keeps 1
    assert [point[0][0] for point in calls[:5]] == [16, 8, 4, 2, 1]
    assert dco["bands"] == [1, 2, 4, 8, 16]
    assert dco["codes"] == [128, 320, 512, 700, 895]
    assert sorted(set(band for band, _ in calls[5])) == [1, 2]
    assert count == 5 + 8
    row = dco["f_hz"][dco["bands"].index(1)]
    assert row == pytest.approx([curved_band(code) * 1e6 for code in dco["codes"]])
    # a band seen by the search alone keeps its run at 512 and is fitted elsewhere
    row = dco["f_hz"][dco["bands"].index(8)]
    assert row[2] == pytest.approx(curved_band(512, 8) * 1e6)
    assert row[0] == pytest.approx(curved_band(128, 2) * 1e6 * curved_band(512, 8) / curved_band(512, 2))
    assert [8, 128] in dco["fitted"] and [8, 512] not in dco["fitted"]
    assert not any(band in (1, 2) for band, _ in dco["fitted"])
    assert modelrun.calibrate({"dco": dco, "tdc": {"step_s": 20e-12, "dither_step_s": 4e-12}}, 11.99)["band"] == 1


def test_table_from_runs_fails_on_a_gap_or_a_falling_band():
    bench = importlib.import_module("loop")
    results = {(band, code): curved_band(code, band) for band in (3, 4) for code in bench.TABLE_CODES}
    del results[4, 700]
    with pytest.raises(bench.BenchError):
        bench.table_from_runs(results, [16, 8, 4, 2, 3], (3, 4))
    results[4, 700] = 900.0
    with pytest.raises(bench.BenchError):
        bench.table_from_runs(results, [16, 8, 4, 2, 3], (3, 4))
    results[4, 700] = curved_band(700, 4)
    with pytest.raises(bench.BenchError):
        bench.table_from_runs(results, [16, 8, 4, 2, 3], (3, 4))


def measured_params(band=1, step=22.6e-12, latency=-908e-12):
    codes = [128, 320, 512, 700, 895]
    dco = {"bands": [band, band + 1], "codes": codes,
           "f_hz": [[curved_band(c, b) * 1e6 for c in codes] for b in (band, band + 1)], "fitted": [],
           "curve": "spline", "step_tau_s": 3.1e-9, "period_jitter_s": 0.0, "flicker_corner_hz": 1.0,
           "dac_freq_noise_hz2_per_hz": 0.0}
    tdc = {"step_s": step, "latency_s": latency, "transitions_s": [p * step + 5e-12 for p in range(24)],
           "dither_step_s": 5.1e-12, "noise_s": 0.0, "range_s": 768 * step - latency}
    params = {"corner": "ss", "vdd": 1.71, "temp": 125.0, "netlist": "schematic", "dco": dco,
              "divider": {"delay_s": 141e-12}, "tdc": tdc, "bias": {"settle_s": 3e-6}}
    return bench_module().Measured(params=modelrun.load_params(params), dco_runs=14)


def bench_module():
    return importlib.import_module("loop")


def test_blocks_from_the_calibrated_band():
    bench = bench_module()
    measured = measured_params()
    presets = {"band": 1, "dac_start": 478}
    blocks = bench.blocks_from(measured, presets)
    assert blocks.band == 1 and blocks.code == 478
    assert blocks.table_codes == [128, 320, 512, 700, 895]
    assert blocks.table_hz[2] == pytest.approx(1206.40e6, rel=1e-6)
    # the converter's latency is that of a rounding down, the loop's that of the mean
    assert blocks.latency == pytest.approx(-908 / 22.6 - 0.5)
    assert blocks.step_tau == pytest.approx(3.1e-9)
    assert blocks.divider_delay == pytest.approx(141e-12)
    slope = (curved_band(606) - curved_band(350)) * 1e6 / 256
    assert blocks.kdco == pytest.approx(slope, rel=0.01)

    with pytest.raises(bench.BenchError):
        bench.blocks_from(measured, {"band": 5, "dac_start": 478})
    measured.params["dco"]["fitted"] = [[2, 128]]
    with pytest.raises(bench.BenchError):
        bench.blocks_from(measured, {"band": 2, "dac_start": 478})


# DCO stand-in table

def gain_table(bench):
    codes = [128, 320, 512, 700, 895]
    return bench.Blocks(band=1, table_codes=codes, table_hz=[curved_band(code) * 1e6 for code in codes],
                        code=478, kdco=0.3e6, step=17.6e-12, latency=-39.0, dither_step=4.2e-12,
                        step_tau=3.1e-9)


def test_pinned_scales_every_row_to_the_prerun():
    bench = bench_module()
    params = measured_params().params
    curve = modelrun.band_table(params)[1]
    target = modelrun.frequency_at(curve, 481) * 1.002
    scaled, scale = bench.pinned(params, 1, 481, target)
    assert scale == pytest.approx(1.002)
    assert modelrun.frequency_at(modelrun.band_table(scaled)[1], 481) == pytest.approx(target)
    assert scaled["dco"]["f_hz"][1][2] == pytest.approx(params["dco"]["f_hz"][1][2] * 1.002)
    assert params["dco"]["f_hz"][0][2] == pytest.approx(1206.40e6, rel=1e-6)


@pytest.mark.parametrize("band, code, frequency", [(1, 481, float("nan")), (1, 481, None), (1, 481, "fast"),
                                                   (1, 481, 1.30e9), (1, 481, 1.10e9), (5, 481, 1.2e9),
                                                   (1, 1100, 1.2e9)])
def test_pinned_garbled_fails(band, code, frequency):
    bench = bench_module()
    with pytest.raises(bench.BenchError):
        bench.pinned(measured_params().params, band, code, frequency)


def test_standin_table_follows_the_curve_near_the_code():
    bench = bench_module()
    params = measured_params().params
    blocks = bench.standin_table_of(gain_table(bench), params, 481)
    assert blocks.table_codes == [128, 417, 449, 481, 513, 545, 895]
    curve = modelrun.band_table(params)[1]
    assert blocks.table_hz[3] == pytest.approx(modelrun.frequency_at(curve, 481))
    # 32 codes apart the straight lines stay within a fifth of a code of the curve
    for code in range(417, 545):
        line = np.interp(code, blocks.table_codes, blocks.table_hz)
        assert abs(line - modelrun.frequency_at(curve, code)) < 0.2 * blocks.kdco
    assert blocks.kdco == pytest.approx(bench.secant(params, 1, 481))
    near_end = bench.standin_table_of(gain_table(bench), params, 170)
    assert near_end.table_codes == [128, 138, 170, 202, 234, 895]


def standin_words(bench, setup, blocks):
    words = {}
    for line in bench.standin_parameters(setup, blocks):
        for pair in line.split()[1:]:
            name, value = pair.split("=")
            words[name] = float(value)
    return words


def test_standin_parameters_match_the_standin_file():
    bench = bench_module()
    blocks = bench.standin_table_of(gain_table(bench), measured_params().params, 481)
    setup = bench.Setup(corner="ss", vdd=1.8, temp=27.0, header=Path("header.spice"), netlist=None,
                        folder=Path("."), behavioural={"dco"})
    words = standin_words(bench, setup, blocks)
    assert [words[f"dco_c{k}"] for k in range(7)] == [128, 417, 449, 481, 513, 545, 895]
    assert words["dco_f3"] == pytest.approx(blocks.table_hz[3], rel=1e-6)
    assert words["dco_band_fit"] == 1
    assert words["dco_step_tau"] == pytest.approx(3.1e-9)

    text = (Path(bench.ROOT) / "spice" / "behav" / "dco.spice").read_text()
    for k in range(bench.STANDIN_CODES):
        assert f"c{k}=dco_c{k}" in text and f"f{k}=dco_f{k}" in text
        assert f"{{c{k}}}, {{f{k}}}" in text
    assert f"c{bench.STANDIN_CODES}=" not in text
    assert "tau=dco_step_tau" in text


def test_standin_table_pads_on_the_straight_line():
    bench = bench_module()
    blocks = gain_table(bench)
    codes, table = bench.standin_table(blocks)
    assert codes == [128, 224, 320, 512, 700, 797, 895]
    share = (797 - 700) / (895 - 700)
    assert table[5] == pytest.approx(((1 - share) * curved_band(700) + share * curved_band(895)) * 1e6)
    assert table[1] == pytest.approx(0.5 * (curved_band(128) + curved_band(320)) * 1e6)
    with pytest.raises(bench.BenchError):
        bench.standin_table(replace_table(bench, blocks, [128, 320, 400, 481, 512, 600, 700, 895]))
    with pytest.raises(bench.BenchError):
        bench.standin_table(replace_table(bench, blocks, [128, 320, 512], hz=[1.1e9, 1.2e9]))


def replace_table(bench, blocks, codes, hz=None):
    from dataclasses import replace
    return replace(blocks, table_codes=codes, table_hz=hz or [curved_band(code) * 1e6 for code in codes])


# start state from the registers of the model's calibration

def test_registers_read_takes_the_last_of_each():
    reads = [(0x08, 12137), (0x06, 4), (0x07, 561), (0x08, 12140), (0x09, 323), (0x0A, 2671), (0x0B, 1527),
             (0x0C, 65495), (0x1C, 562)]
    words = modelrun.registers_read(reads, 73813)
    assert words["tc"] == 12140 and words["band"] == 4 and words["dac"] == 561 and words["gd"] == 65495
    assert words["lock_cycle"] == 73813
    with pytest.raises(modelrun.ModelError):
        modelrun.registers_read(reads[:-1], 73813)
    with pytest.raises(modelrun.ModelError):
        modelrun.registers_read(reads + [(0x0B, 70000)], 73813)


def test_calibrated_words_keep_the_registers():
    registers = {"band": 4, "dac": 561, "tc": 12137, "kdco": 323, "c0": 2671, "gp": 1527, "gd": 65495}
    words = presets.calibrated_words(registers, 11, 64881)
    assert words["band"] == 4 and words["dac_start"] == 561 and words["gp"] == 1527 and words["gd"] == 65495
    assert words["control"] & presets.CONTROL_ENABLE and not words["control"] & presets.CONTROL_TC_TRIM
    assert words["n_integer"] == 11 and words["fraction"] == 64881
    with pytest.raises(ValueError):
        presets.calibrated_words(dict(registers, gp=0), 11, 64881)
    with pytest.raises(ValueError):
        presets.calibrated_words({k: v for k, v in registers.items() if k != "kdco"}, 11, 64881)
    with pytest.raises(ValueError):
        presets.calibrated_words(dict(registers, band=40), 11, 64881)


def test_loop_factor_known_answer():
    # a GP word set for Tc 47.4 codes and 365 kHz a code gives the nominal factor with those,
    # and half of it with a DAC slope or a TDC period half as large
    gp, _ = presets.loop_gains(47.4, 365e3)
    word = round(gp * presets.GP_SCALE)
    assert presets.loop_factor(word, 47.4, 365e3) == pytest.approx(presets.SAMPLED_LOOP_FACTOR, rel=1e-3)
    assert presets.loop_factor(word, 47.4, 182.5e3) == pytest.approx(presets.SAMPLED_LOOP_FACTOR / 2, rel=1e-3)
    assert presets.loop_factor(word, 23.7, 365e3) == pytest.approx(presets.SAMPLED_LOOP_FACTOR / 2, rel=1e-3)
    with pytest.raises(ValueError):
        presets.loop_factor(word, 0.0, 365e3)


def test_write_words_needs_every_word(tmp_path):
    registers = {"band": 4, "dac": 561, "tc": 12137, "kdco": 323, "c0": 2671, "gp": 1527, "gd": 65495}
    words = presets.calibrated_words(registers, 11, 64881)
    presets.write_words(tmp_path, words)
    assert presets.read_presets(tmp_path / "presets.txt") == words
    with pytest.raises(ValueError):
        presets.write_words(tmp_path, {k: v for k, v in words.items() if k != "c0"})


# model from the settling run's preset words

TARGET_HZ = 11 * 100e6 + 64881 / 65536 * 100e6


@pytest.fixture(scope="module")
def preset_model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("preset_model")
    modelrun.build(folder, "icarus")
    return folder


def preset_case(tmp_path, offset_hz):
    """A band that passes through the target at code 335, less offset_hz, and the words of a
    calibration on it."""
    slope = 466.1e3
    codes = [128, 320, 512, 700, 895]
    params = measured_params().params
    params["dco"].update(bands=[3], f_hz=[[TARGET_HZ + (code - 335) * slope - offset_hz for code in codes]],
                         curve="straight")
    params["tdc"].update(step_s=17.58e-12, latency_s=-678e-12, dither_step_s=4.17e-12)
    words = presets.register_words(3, 335, 11, 64881, PERIOD / 17.58e-12, slope, -4.17 / 17.58, trims=False)
    return params, words


def test_preset_start_without_offset(tmp_path, preset_model):
    parameters, words = preset_case(tmp_path, 0.0)
    errors = modelrun.settle_from_preset(parameters, words, 0.25 * PERIOD, 60, preset_model)
    assert len(errors) == 60
    assert errors[0] == pytest.approx(0.25 * PERIOD, abs=0.1e-12)
    assert abs(errors[3] - errors[0]) < 0.1e-12
    assert max(abs(e) for e in errors[-10:]) < PERIOD / 16


def test_preset_start_keeps_the_frequency_offset(tmp_path, preset_model):
    # a DCO 1 MHz slow falls behind by 1e6 / 1199e6 of each reference period
    parameters, words = preset_case(tmp_path, 1e6)
    errors = modelrun.settle_from_preset(parameters, words, 0.25 * PERIOD, 20, preset_model)
    assert errors[0] == pytest.approx(0.25 * PERIOD, abs=0.1e-12)
    assert (errors[4] - errors[0]) / 4 == pytest.approx(1e6 / TARGET_HZ * REFERENCE, rel=0.1)

    falling = modelrun.settle_from_preset(parameters, words, -0.25 * PERIOD, 20, preset_model)
    assert falling[0] == pytest.approx(-0.25 * PERIOD, abs=0.1e-12)
    assert falling[4] > falling[0]


def test_preset_start_fails_on_bad_input(tmp_path, preset_model):
    parameters, words = preset_case(tmp_path, 0.0)
    with pytest.raises(modelrun.ModelError):
        modelrun.settle_from_preset(parameters, words, 0.25 * PERIOD, 1, preset_model)
    parameters["dco"]["f_hz"] = [[1.0e9, 1.1e9]]
    with pytest.raises(modelrun.ModelError):
        modelrun.settle_from_preset(parameters, words, 0.25 * PERIOD, 20, preset_model)
    with pytest.raises((modelrun.ModelError, OSError)):
        modelrun.settle_from_preset(preset_case(tmp_path, 0.0)[0], tmp_path / "missing.txt", 0.25 * PERIOD, 20,
                                    preset_model)


# summary of the rows from signoff's output

SIGNOFF_LINES = [
    "loop tt: lock_held=1, phase_error_pct=5.6505",
    "row lock, met on the schematic: 1 flag (at least 1) at tt",
    "row lock_error, met on the schematic: 5.65053 % (at most 10) at tt",
    "row model_agreement, missed on the schematic: 28.5913 % (at most 20) at tt",
    "row analog_power, not measured: 1 of 1 runs gave no value: at tt, the command failed",
    "Not a sign-off.",
]


def test_signoff_rows_by_state():
    rows = loop.signoff_rows("\n".join(SIGNOFF_LINES), ["lock", "model_agreement"])
    assert rows["lock"] == ("met", "1 flag (at least 1) at tt")
    assert rows["lock_error"][0] == "met"
    assert rows["model_agreement"][0] == "missed"
    assert rows["analog_power"][0] == "not measured"
    assert len(rows) == 4


def test_signoff_rows_missing_or_garbled_fail():
    with pytest.raises(MeasurementError):
        loop.signoff_rows("\n".join(SIGNOFF_LINES), ["lock", "loop_code_check"])
    with pytest.raises(MeasurementError):
        loop.signoff_rows("\n".join(SIGNOFF_LINES + ["row lock_count, passed: 0 cycles"]), ["lock"])
    with pytest.raises(MeasurementError):
        loop.signoff_rows("", ["lock"])


def test_row_summary_exit(tmp_path, capsys):
    bench = importlib.import_module("loop")
    output = tmp_path / "signoff.txt"
    met = [f"row {name}, met on the schematic: 0 cycles (at most 0) at tt" for name in bench.ROWS]
    output.write_text("\n".join(met) + "\n")
    assert bench.row_summary(output) == 0
    output.write_text("\n".join(met[:-1] + [met[-1].replace("met on", "missed on")]) + "\n")
    assert bench.row_summary(output) == 1
    output.write_text("\n".join(met[1:]) + "\n")
    assert bench.row_summary(output) == 1
    assert bench.row_summary(tmp_path / "missing.txt") == 1
