import json
import math
from pathlib import Path

import numpy as np
import pytest

from meas import blocks

CASES = Path(__file__).parent / 'cases' / 'blocks'
CODES = [0, 128, 320, 512, 700, 895, 1023]
UNIT_S = 0.05e-9


def ring_hz(band, code, interaction=0.0):
    """Period step (1 - r) C + r C^2 of the full bank's, weights 1, 2, 4, 8 and 16 units."""
    share = band / 31
    step = UNIT_S * 31 * (1.2 - 0.3 * code / 1023) * ((1 - interaction) * share + interaction * share ** 2)
    return 1 / (0.55e-9 * (1.6 - 0.5 * code / 1023) + step)


def bank_runs(interaction=0.0):
    points = [(band, code) for band in (0, 31) for code in CODES]
    points += [(bit, code) for bit in blocks.bit_bands() for code in (0, 512, 1023)]
    return {(band, code): ring_hz(band, code, interaction) for band, code in points}


# band bank

def test_bank_fit_recovers_every_band():
    table, fitted = blocks.fit_bank(bank_runs(), CODES)
    assert len(table) == 32 and all(len(row) == len(CODES) for row in table)
    for band in (3, 13, 22, 30):
        for k, code in enumerate(CODES):
            assert table[band][k] == pytest.approx(ring_hz(band, code), rel=1e-9)
    assert [5, 320] in fitted and [0, 320] not in fitted and [4, 512] not in fitted
    assert len(fitted) == 32 * 7 - len(bank_runs())


@pytest.mark.parametrize('interaction', [0.08, -0.05])
def test_bank_fit_with_interaction(interaction):
    table, _ = blocks.fit_bank(bank_runs(interaction), CODES)
    for band in (3, 13, 22, 30):
        for k, code in enumerate(CODES):
            assert table[band][k] == pytest.approx(ring_hz(band, code, interaction), rel=1e-6)


def test_bank_weights_known_answer():
    c = np.array([1, 2, 4, 8, 16]) / 31
    shares = 0.9 * c + 0.1 * c ** 2
    r, found = blocks.bank_weights(shares)
    assert r == pytest.approx(0.1, abs=1e-9)
    assert found == pytest.approx(c, rel=1e-9)
    with pytest.raises(blocks.MeasurementError):
        blocks.bank_weights(shares * 2)
    with pytest.raises(blocks.MeasurementError):
        blocks.bank_weights([0.1, 0.2, -0.1, 0.3, 0.4])


def test_bank_fit_follows_the_bit_weights():
    table, _ = blocks.fit_bank(bank_runs(), CODES)
    # band 16 is twice as far from band 0 in period as band 8, not the other way round
    base = 1 / table[0][3]
    assert (1 / table[16][3] - base) / (1 / table[8][3] - base) == pytest.approx(2, rel=1e-3)
    assert table[16][3] < table[8][3] < table[0][3]


def test_fit_error_has_its_sign():
    table, _ = blocks.fit_bank(bank_runs(), CODES)
    slow = {(21, 320): ring_hz(21, 320) * 0.98}
    fast = {(21, 320): ring_hz(21, 320) * 1.02}
    assert blocks.fit_error_pct(table, CODES, slow) == pytest.approx(2.04, abs=0.05)
    assert blocks.fit_error_pct(table, CODES, fast) == pytest.approx(-1.96, abs=0.05)
    both = {**slow, (9, 700): ring_hz(9, 700) * 1.05}
    assert blocks.fit_error_pct(table, CODES, both) == pytest.approx(-4.76, abs=0.05)


def test_held_row_takes_the_fit_error_out_of_its_fitted_points():
    row = [1.01 * ring_hz(21, code) for code in CODES]
    checks = {320: ring_hz(21, 320), 700: ring_hz(21, 700)}
    assert blocks.held_row(row, CODES, checks) == pytest.approx([ring_hz(21, code) for code in CODES], rel=1e-12)
    # 1% fast at 320 and 2% slow at 700: the error runs linearly between them and holds beyond
    row = [ring_hz(21, code) for code in CODES]
    row[2], row[4] = 1.01 * row[2], 0.98 * row[4]
    corrected = blocks.held_row(row, CODES, checks)
    assert corrected[0] == pytest.approx(ring_hz(21, 0) / 1.01)
    assert corrected[3] == pytest.approx(ring_hz(21, 512) / (1 + 0.01 - 0.03 * 192 / 380))
    assert corrected[6] == pytest.approx(ring_hz(21, 1023) / 0.98)
    assert corrected[2] == checks[320] and corrected[4] == checks[700]


@pytest.mark.parametrize('row, checks', [
    ([1e9] * 7, {}),
    ([1e9] * 7, {300: 1e9}),
    ([1e9] * 7, {320: 0.0}),
    ([1e9] * 6, {320: 1e9}),
    ([1e9] * 6 + [float('nan')], {320: 1e9}),
])
def test_held_row_refuses_bad_input(row, checks):
    with pytest.raises(blocks.MeasurementError):
        blocks.held_row(row, CODES, checks)


def test_bank_fit_needs_its_runs():
    partial = bank_runs()
    del partial[31, 320]
    with pytest.raises(blocks.MeasurementError):
        blocks.fit_bank(partial, CODES)
    single = {key: hz for key, hz in bank_runs().items() if not (key[0] == 4 and key[1] == 1023)}
    with pytest.raises(blocks.MeasurementError):
        blocks.fit_bank(single, CODES)
    garbled = bank_runs()
    garbled[8, 512] = float('nan')
    with pytest.raises(blocks.MeasurementError):
        blocks.fit_bank(garbled, CODES)
    swapped = bank_runs()
    for code in CODES:
        swapped[0, code], swapped[31, code] = swapped[31, code], swapped[0, code]
    with pytest.raises(blocks.MeasurementError):
        blocks.fit_bank(swapped, CODES)


def test_band_choice_and_secant():
    table, _ = blocks.fit_bank(bank_runs(), CODES)
    band, code = blocks.band_for(table, CODES, 1.2e9)
    row = table[band]
    assert 320 <= code <= 700
    assert np.interp(code, CODES, row) == pytest.approx(1.2e9, rel=1e-9)
    others = [abs(np.interp(1.2e9, r, CODES) - 510) for r in table if r[0] <= 1.2e9 <= r[-1]]
    assert abs(code - 510) == pytest.approx(min(others))
    slope = blocks.slope_hz_per_code(row, CODES, 512)
    assert slope == pytest.approx((np.interp(640, CODES, row) - np.interp(384, CODES, row)) / 256)
    with pytest.raises(blocks.MeasurementError):
        blocks.band_for(table, CODES, 5e9)


# dac gain in lock

def segmented_dac(segment_units=32, base=100.0):
    """Current in units of a DAC with five binary LSBs and 31 thermometer segments."""
    return {code: base + (code % 32) + segment_units * (code // 32) for code in range(1024)}


def test_local_gain_of_a_true_dac_is_its_secant():
    assert blocks.local_gain_ratio(segmented_dac(), 606) == pytest.approx(1.0, abs=1e-9)
    assert blocks.local_gain_ratio(segmented_dac(), 60) == pytest.approx(1.0, abs=1e-9)


def test_local_gain_of_weak_segments():
    # segments of 16 units rise 16 units every 32 codes, half the slope of the LSBs
    weak = segmented_dac(16)
    assert blocks.local_gain_ratio(weak, 606) == pytest.approx(2.0, rel=1e-6)
    assert blocks.local_gain_ratio(weak, 608) == pytest.approx(2.0, rel=1e-6)
    strong = segmented_dac(64)
    assert blocks.local_gain_ratio(strong, 606) == pytest.approx(0.5, rel=1e-6)


def test_local_gain_needs_its_codes_and_a_rising_dac():
    partial = segmented_dac()
    del partial[610]
    with pytest.raises(blocks.MeasurementError):
        blocks.local_gain_ratio(partial, 606)
    falling = {code: -value for code, value in segmented_dac().items()}
    with pytest.raises(blocks.MeasurementError):
        blocks.local_gain_ratio(falling, 606)


# dac step

def step_edges(f0, f1, tau, step_time, stop=40e-9):
    time = np.linspace(0, stop, 400001)
    rate = np.where(time < step_time, f0, f1 + (f0 - f1) * np.exp(-(time - step_time) / tau))
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(time))))
    return np.interp(np.arange(1, int(phase[-1])), phase, time)


@pytest.mark.parametrize('f0, f1', [(1.1e9, 1.3e9), (1.3e9, 1.1e9)])
def test_step_tau_up_and_down(f0, f1):
    edges = step_edges(f0, f1, 0.8e-9, 10e-9)
    tau = blocks.step_tau(edges, 10e-9, (4e-9, 10e-9), (18e-9, 40e-9))
    assert tau == pytest.approx(0.8e-9, rel=0.02)


def test_step_tau_counts_the_delay():
    edges = step_edges(1.1e9, 1.3e9, 0.4e-9, 10.5e-9)
    tau = blocks.step_tau(edges, 10e-9, (4e-9, 10e-9), (18e-9, 40e-9))
    assert tau == pytest.approx(0.9e-9, rel=0.03)


def test_step_tau_rejects_bad_input():
    edges = step_edges(1.1e9, 1.1e9, 0.8e-9, 10e-9)
    with pytest.raises(blocks.MeasurementError):
        blocks.step_tau(edges, 10e-9, (4e-9, 10e-9), (18e-9, 40e-9))
    with pytest.raises(blocks.MeasurementError):
        blocks.step_tau(edges[:5], 10e-9, (4e-9, 10e-9), (18e-9, 40e-9))
    with pytest.raises(blocks.MeasurementError):
        blocks.step_tau(edges[::-1], 10e-9, (4e-9, 10e-9), (18e-9, 40e-9))


# impulse sensitivity

def kicked_edges(period, kicks, shift):
    reference = np.arange(1, 80) * period
    kicked = reference.copy()
    for kick in kicks:
        phase = (kick % period) / period
        kicked[reference > kick + period] += shift(phase)
    return reference, kicked


def test_kick_shifts_follow_phase_and_sign():
    period = 1e-9
    kicks = (np.arange(20) * 3 + 5 + (np.arange(20) * 0.618) % 1) * period
    shape = lambda phase: 1e-13 * np.sin(2 * np.pi * phase) + 2e-14
    reference, kicked = kicked_edges(period, kicks, shape)
    phases, shifts = blocks.kick_shifts(reference, kicked, kicks)
    assert np.allclose(phases, (kicks % period) / period, atol=1e-9)
    assert np.allclose(shifts, shape(phases), atol=1e-18)


def test_kick_shifts_reject_crowded_or_slipped_runs():
    period = 1e-9
    reference, kicked = kicked_edges(period, [5.2e-9], lambda phase: 1e-13)
    with pytest.raises(blocks.MeasurementError):
        blocks.kick_shifts(reference, kicked, [5.2e-9, 5.6e-9])
    with pytest.raises(blocks.MeasurementError):
        blocks.kick_shifts(reference, kicked + 0.5e-9, [5.2e-9])
    with pytest.raises(blocks.MeasurementError):
        blocks.kick_shifts(reference, kicked, [78.5e-9])


def test_white_and_flicker_fit():
    frequency = np.logspace(3, 8, 26)
    white, flicker = blocks.fit_white_flicker(frequency, 4e-24 + 8e-19 / frequency)
    assert white == pytest.approx(4e-24, rel=1e-6)
    assert flicker == pytest.approx(8e-19, rel=1e-6)
    with pytest.raises(blocks.MeasurementError):
        blocks.fit_white_flicker(frequency, -np.ones_like(frequency))
    with pytest.raises(blocks.MeasurementError):
        blocks.fit_white_flicker(frequency[:2], [1e-24, 1e-24])


def test_ring_noise_known_answer():
    # constant sensitivity h and noise S give sigma^2 = stages h^2 S T / 2
    h, white, period = 2e2, 1e-23, 1e-9
    phases = np.arange(12) / 12
    jitter, corner = blocks.ring_noise(phases, np.full(12, h), phases, np.full(12, white),
                                       np.full(12, 1e-17), period)
    assert jitter == pytest.approx(math.sqrt(3 * h * h * white * period / 2), rel=1e-9)
    assert corner == pytest.approx(1e-17 / 1e-23, rel=1e-9)


def test_ring_noise_sees_the_shape():
    # a sensitivity of zero mean upconverts no flicker, and only its overlap with the noise counts
    phases = np.arange(24) / 24
    isf = 1e3 * np.sin(2 * np.pi * phases)
    white = np.where(np.sin(2 * np.pi * phases) > 0, 2e-23, 0.0)
    jitter, corner = blocks.ring_noise(phases, isf, phases, white, np.full(24, 1e-17), 1e-9)
    assert jitter == pytest.approx(math.sqrt(3 * 0.5 * 2e-23 * 1e6 * 0.25 * 1e-9), rel=0.03)
    assert corner < 1e-3 * 1e-17 / 2e-23
    with pytest.raises(blocks.MeasurementError):
        blocks.ring_noise(phases, isf, phases, -white, np.full(24, 1e-17), 1e-9)
    with pytest.raises(blocks.MeasurementError):
        blocks.ring_noise(phases + 1, isf, phases, white, np.full(24, 1e-17), 1e-9)


def test_dac_frequency_noise():
    assert blocks.dac_frequency_noise(1e-6, 3e5) == pytest.approx(9e4)
    with pytest.raises(blocks.MeasurementError):
        blocks.dac_frequency_noise(0.0, 3e5)


# tdc

def test_comparator_noise_estimate():
    noise = blocks.comparator_noise(50e-15, 1.8, 20e-12, 27)
    assert noise == pytest.approx(math.sqrt(4 * 1.380649e-23 * 300.15 / 50e-15) * 80e-12 / 1.8, rel=1e-9)
    assert blocks.comparator_noise(25e-15, 1.8, 20e-12, 27) == pytest.approx(noise * math.sqrt(2))


# parameter file

def case():
    return json.loads((CASES / 'params.json').read_text())


def test_parameter_case_passes():
    blocks.check_params(case())


def test_recorded_bench_output_passes():
    # written by benches/model.py at tt on the schematic
    params = json.loads((CASES / 'params_tt_schematic.json').read_text())
    blocks.check_params(params)
    assert len(params['dco']['f_hz']) == 32 and len(params['dco']['fitted']) == 32 * 7 - 31


@pytest.mark.parametrize('group, key, value', [
    ('dco', 'period_jitter_s', None), ('dco', 'step_tau_s', -1e-9), ('tdc', 'noise_s', 'small'),
    ('divider', 'delay_s', float('nan')), ('bias', 'settle_s', True)])
def test_parameter_case_garbled(group, key, value):
    params = case()
    params[group][key] = value
    with pytest.raises(blocks.MeasurementError):
        blocks.check_params(params)


def test_parameter_case_shapes():
    params = case()
    params['dco']['f_hz'][1] = params['dco']['f_hz'][1][:-1]
    with pytest.raises(blocks.MeasurementError):
        blocks.check_params(params)
    params = case()
    params['tdc']['transitions_s'] = params['tdc']['transitions_s'][::-1]
    with pytest.raises(blocks.MeasurementError):
        blocks.check_params(params)
    params = case()
    params['dco']['fitted'].append([5, 333])
    with pytest.raises(blocks.MeasurementError):
        blocks.check_params(params)
    params = case()
    del params['tdc']
    with pytest.raises(blocks.MeasurementError):
        blocks.check_params(params)


# bias settling

def test_settle_time_of_a_rising_and_a_falling_exponential():
    time = np.linspace(0, 10e-6, 10001)
    rising = np.where(time < 1e-6, 0.0, 5e-6 * (1 - np.exp(-(time - 1e-6) / 0.5e-6)))
    falling = 2.0 + np.where(time < 1e-6, 1.0, np.exp(-(time - 1e-6) / 0.5e-6))
    assert blocks.settle_time(time, rising, 1e-6, 0.01) == pytest.approx(0.5e-6 * math.log(100), rel=0.01)
    assert blocks.settle_time(time, falling, 1e-6, 0.01) == pytest.approx(0.5e-6 * math.log(50), rel=0.01)


def test_settle_time_needs_a_settled_end():
    time = np.linspace(0, 10e-6, 10001)
    slow = 1 - np.exp(-time / 5e-6)
    with pytest.raises(blocks.MeasurementError):
        blocks.settle_time(time, slow, 0.0, 0.01)
    with pytest.raises(blocks.MeasurementError):
        blocks.settle_time(time, np.ones_like(time), 0.0, 0.01)


# model bench decks

def test_kick_pulses_carry_the_charge_and_spread_over_the_period():
    import model
    period = 0.8e-9
    times = model.kick_times(period)
    assert len(times) == model.KICKS
    assert min(np.diff(times)) > (model.KICK_SPACING - 1) * period
    phases = sorted((at / period) % 1 for at in times)
    assert max(np.diff(phases + [phases[0] + 1])) < 0.15
    fields = [float(value) for value in model.kick_pwl(times[:1], 1e-15).split()]
    time, current = np.array(fields[0::2]), np.array(fields[1::2])
    assert float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(time))) == pytest.approx(1e-15, rel=1e-9)


def test_table_runs_read_the_oscillator_bench_by_band(monkeypatch, tmp_path):
    import numpy
    import model as bench

    def fake(prefix, header, netlist, runs, probe=()):
        found = {}
        for run in runs:
            period = 1e-6 / (500.0 + run.start)
            edges = numpy.arange(0, (bench.osc.START + bench.osc.SKIP + bench.osc.PERIODS + 4) * period, period)
            found[run.name, run.bands[0]] = (edges, 1.0)
        return found

    monkeypatch.setattr(bench.osc, 'simulate', fake)
    results = {}
    bench.table_runs(str(tmp_path), 'header', 'netlist', (1.8, 27.0, 'tt'), [(3, 100), (3, 700)], results, 'case')
    assert results[3, 100] == pytest.approx(600.0, rel=1e-3)
    assert results[3, 700] == pytest.approx(1200.0, rel=1e-3)


def test_dco_table_carries_the_held_out_error_into_its_band(monkeypatch, tmp_path):
    import model as bench

    # every run follows the bank, except the held-out runs, which come 1% slow
    run_bands = {0, 31, *blocks.bit_bands()}

    def fake(folder, header, netlist, corner, points, results, tag, wide=False):
        for band, code in points:
            results[band, code] = ring_hz(band, code) * (1 if band in run_bands else 0.99) / 1e6

    monkeypatch.setattr(bench, 'table_runs', fake)
    table, fitted, error, runs = bench.dco_table(str(tmp_path), 'header', 'netlist', (1.8, 27.0, 'tt'))
    held = [band for band in range(32) if band not in run_bands and [band, 320] not in fitted]
    assert len(held) == 1 and [held[0], 700] not in fitted and [held[0], 512] in fitted
    assert error == pytest.approx(100 / 0.99 - 100)
    assert table[held[0]] == pytest.approx([0.99 * ring_hz(held[0], code) for code in CODES], rel=1e-9)
    others = [band for band in range(32) if band not in run_bands and band != held[0]]
    assert table[others[0]] == pytest.approx([ring_hz(others[0], code) for code in CODES], rel=1e-9)


def test_stored_parameters_must_match_the_corner(monkeypatch, tmp_path):
    import model as bench

    monkeypatch.setattr(bench, 'STORED_PARAMS', str(tmp_path / 'bench_{corner}.json'))
    with pytest.raises(bench.BenchError):
        bench.stored_params('tt')
    params = json.loads((CASES / 'params_tt_schematic.json').read_text())
    (tmp_path / 'bench_ss.json').write_text(json.dumps(params))
    with pytest.raises(bench.BenchError):
        bench.stored_params('ss')
    (tmp_path / 'bench_tt.json').write_text(json.dumps(params))
    assert bench.stored_params('tt')['corner'] == 'tt'
    del params['dco']['step_tau_s']
    (tmp_path / 'bench_tt.json').write_text(json.dumps(params))
    with pytest.raises(blocks.MeasurementError):
        bench.stored_params('tt')


def test_bench_leaves_a_figure_without_value_unprinted(monkeypatch, tmp_path, capsys):
    import sys
    import model as bench
    import modelrun

    for name, value in dict(SIGNOFF_HEADER='header', SIGNOFF_NETLIST='netlist', SIGNOFF_DIR=str(tmp_path),
                            SIGNOFF_CORNER='tt', SIGNOFF_PROCESS='tt', SIGNOFF_VDD='1.8', SIGNOFF_TEMP='27').items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(sys, 'argv', ['model.py', '--params', str(CASES / 'params_tt_schematic.json')])
    monkeypatch.setattr(modelrun, 'figures', lambda params, folder: {'bandwidth_mhz': 1.9, 'relock_us': None})
    bench.main()
    printed = capsys.readouterr()
    assert 'bandwidth_mhz = 1.9' in printed.out
    assert 'relock_us' not in printed.out
    assert 'no value for relock_us' in printed.err
