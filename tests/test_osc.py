import numpy as np
import pytest

from meas import osc


def sine(mhz, periods=20, points=100):
    time = np.linspace(0, periods / (mhz * 1e6), periods * points + 1)
    return time, 0.9 + 0.9 * np.sin(2 * np.pi * mhz * 1e6 * time + 0.3)


def square(mhz, periods=20, points=60, duty=0.3):
    time = np.linspace(0, periods / (mhz * 1e6), periods * points + 1)
    phase = (time * mhz * 1e6) % 1
    return time, np.where(phase < duty, 1.8, 0.0)


# frequency

def test_sine_frequency():
    time, value = sine(1234.5)
    assert osc.frequency_mhz(time, value, 0.9) == pytest.approx(1234.5, rel=1e-3)


def test_square_frequency_counts_rising_edges_only():
    time, value = square(800)
    assert osc.frequency_mhz(time, value, 0.9) == pytest.approx(800, rel=1e-3)


def test_half_frequency_is_caught():
    time, value = sine(600)
    assert osc.frequency_mhz(time, value, 0.9) == pytest.approx(600, rel=1e-3)
    time, value = sine(300, periods=10)
    assert osc.frequency_mhz(time, value, 0.9) == pytest.approx(300, rel=1e-3)


def test_start_up_is_skipped():
    time, value = sine(1000)
    slow = time < 3e-9
    value = np.where(slow, 0.9 + 0.9 * np.sin(2 * np.pi * 500e6 * time), value)
    assert osc.frequency_mhz(time, value, 0.9, skip=4) == pytest.approx(1000, rel=1e-3)


def test_too_few_edges_raises():
    time, value = sine(1000, periods=5)
    with pytest.raises(osc.TooFewEdges):
        osc.frequency_mhz(time, value, 0.9)


def test_flat_waveform_raises():
    time = np.linspace(0, 1e-8, 1000)
    with pytest.raises(ValueError):
        osc.frequency_mhz(time, np.full_like(time, 1.8), 0.9)


def test_non_finite_waveform_raises():
    time, value = sine(1000)
    value[50] = np.nan
    with pytest.raises(ValueError):
        osc.frequency_mhz(time, value, 0.9)


def test_mean_over_periods():
    time, value = sine(1000)
    current = np.where((time * 1e9) % 1 < 0.25, -4e-4, 0.0)
    assert osc.mean_over_periods(time, value, 0.9, current) == pytest.approx(-1e-4, rel=1e-2)


# wrdata files

def test_read_wrdata(tmp_path):
    path = tmp_path / 'run.txt'
    path.write_text(' 0.0 0.1 0.0 -1e-3\n 1e-12 0.2 1e-12 -2e-3\n 2e-12 0.3 2e-12 -3e-3\n')
    time, (ck, current) = osc.read_wrdata(path, 2)
    assert list(time) == [0.0, 1e-12, 2e-12]
    assert list(ck) == [0.1, 0.2, 0.3]
    assert list(current) == [-1e-3, -2e-3, -3e-3]


def test_missing_wrdata_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        osc.read_wrdata(tmp_path / 'absent.txt', 2)


@pytest.mark.parametrize('text', [
    '',
    ' 0.0 0.1 0.0\n 1e-12 0.2 1e-12\n',
    ' 0.0 0.1 0.0 1e-3\n 1e-12 nan? 1e-12 2e-3\n',
    ' 1e-12 0.1 1e-12 1e-3\n 0.0 0.2 0.0 2e-3\n',
])
def test_garbled_wrdata_raises(tmp_path, text):
    path = tmp_path / 'run.txt'
    path.write_text(text)
    with pytest.raises(ValueError):
        osc.read_wrdata(path, 2)


# bands

def test_overlap_either_order():
    upper = (1000.0, 1300.0)
    lower = (900.0, 1100.0)
    assert osc.overlap_pct(upper, lower) == pytest.approx(100 / 3)
    assert osc.overlap_pct(lower, upper) == pytest.approx(100 / 3)


def test_gap_gives_negative_overlap():
    assert osc.overlap_pct((1000.0, 1200.0), (800.0, 900.0)) == pytest.approx(-50)
    assert osc.overlap_pct((800.0, 900.0), (1000.0, 1200.0)) == pytest.approx(-50)


def test_empty_range_raises():
    with pytest.raises(ValueError):
        osc.overlap_pct((1000.0, 1000.0), (900.0, 1100.0))


def table_of(*ranges):
    return {band: {0: low, 512: (low + high) / 2, 1023: high} for band, (low, high) in enumerate(ranges)}


def test_plan_figures_pick_the_worst_pair():
    table = table_of((1400, 1800), (1200, 1500), (1100, 1300))
    low, high, overlap = osc.plan_figures(table)
    assert (low, high) == (1100, 1800)
    assert overlap == pytest.approx(100 * 100 / 400)
    table = table_of((1400, 1800), (1300, 1600), (1000, 1350))
    assert osc.plan_figures(table)[2] == pytest.approx(100 * 50 / 350)


def test_plan_figures_within_calibration_window():
    table = {0: {0: 1000, 320: 1100, 700: 1400, 1023: 1500},
             1: {0: 800, 320: 900, 700: 1200, 1023: 1300}}
    low, high, overlap = osc.plan_figures(table, osc.CAL_LOW, osc.CAL_HIGH)
    assert (low, high) == (900, 1400)
    assert overlap == pytest.approx(100 * 100 / 300)


def test_plan_figures_need_consecutive_bands():
    with pytest.raises(ValueError):
        osc.plan_figures({0: {0: 1, 1023: 2}, 2: {0: 1, 1023: 2}})


# band choice

def test_predicted_code():
    points = {0: 1000.0, 512: 1200.0, 1023: 1300.0}
    assert osc.predicted_code(points, 1100) == pytest.approx(256)
    assert osc.predicted_code(points, 1250) == pytest.approx(767.5)
    assert osc.predicted_code(points, 900) == pytest.approx(-256)


def test_predicted_code_needs_rising_frequency():
    with pytest.raises(ValueError):
        osc.predicted_code({0: 1200.0, 1023: 1000.0}, 1100)


def test_choose_band_nearest_mid_code():
    table = {4: {0: 1000.0, 1023: 1250.0},
             5: {0: 1100.0, 1023: 1350.0}}
    assert osc.choose_band(table, 1200) == 5
    assert osc.choose_band({5: table[5], 4: table[4]}, 1200) == 5
    assert osc.choose_band(table, 1140) == 4


def test_choose_band_outside_window_raises():
    with pytest.raises(ValueError):
        osc.choose_band({0: {0: 1000.0, 1023: 1250.0}}, 1240)


def test_kdco_from_bracketing_codes():
    points = {0: 1000.0, 128: 1030.0, 512: 1100.0, 895: 1160.0, 1023: 1180.0}
    assert osc.kdco_khz_per_code(points, 1050) == pytest.approx(70 / 384 * 1e3)
    assert osc.kdco_khz_per_code(points, 1170) == pytest.approx(20 / 128 * 1e3)


# drift

def test_drift_over_every_extreme():
    assert osc.drift_pct([1000, 1100, 1050, 1020]) == pytest.approx(10)
    assert osc.drift_pct([1100, 1000]) == pytest.approx(10)
    assert osc.drift_pct([1050, 1000, 1100, 1020]) == pytest.approx(10)


def test_drift_needs_two_positive_frequencies():
    with pytest.raises(ValueError):
        osc.drift_pct([1000])
    with pytest.raises(ValueError):
        osc.drift_pct([0, 1000])


def test_room_above_and_below_the_window():
    points = {0: 800.0, 320: 1000.0, 700: 1200.0, 1023: 1380.0}
    assert osc.room_up_pct(points) == pytest.approx(15)
    assert osc.room_down_pct(points) == pytest.approx(20)
    points[1023], points[0] = 1200.0, 1000.0
    assert osc.room_up_pct(points) == pytest.approx(0)
    assert osc.room_down_pct(points) == pytest.approx(0)


def test_room_needs_its_codes():
    with pytest.raises(ValueError):
        osc.room_up_pct({0: 800.0, 320: 1000.0, 1023: 1380.0})
    with pytest.raises(ValueError):
        osc.room_down_pct({320: 1000.0, 700: 1200.0, 1023: 1380.0})


# device voltages

NETLIST = """** sch_path: cell.sch
.subckt cell vdd vss a y
XM1 y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ mult=1 m=1
XM2 y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 m=1
XC1 y p sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
Cw y vss 1f m=1
.ends
"""


def test_subckt_devices():
    ports, devices = osc.subckt_devices(NETLIST)
    assert ports == ['vdd', 'vss', 'a', 'y']
    assert devices == [('XM1', ['y', 'a', 'vss', 'vss']), ('XM2', ['y', 'a', 'vdd', 'vdd'])]


def test_subckt_without_devices_raises():
    with pytest.raises(ValueError):
        osc.subckt_devices('* nothing here\n')
    with pytest.raises(ValueError):
        osc.subckt_devices('.subckt cell a b\nR1 a b 1k\n.ends\n')


def test_largest_device_voltage_picks_the_worst_device():
    time = np.linspace(0, 1, 101)
    waves = {'vdd': np.full_like(time, 1.8), 'vss': np.zeros_like(time),
             'a': 0.9 + 0.9 * np.sin(2 * np.pi * time), 'y': 0.9 + 1.4 * np.sin(2 * np.pi * time + np.pi)}
    first = ('XN', ['y', 'a', 'vss', 'vss'])
    second = ('XP', ['a', 'a', 'vdd', 'vdd'])
    for devices in ([first, second], [second, first]):
        value, name = osc.largest_device_voltage(waves, devices)
        assert name == 'XN'
        assert value == pytest.approx(2.3, abs=0.01)


def test_largest_device_voltage_needs_every_net():
    time = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        osc.largest_device_voltage({'a': time}, [('XM1', ['a', 'b', 'a', 'a'])])
    with pytest.raises(ValueError):
        osc.largest_device_voltage({'a': time}, [])
    with pytest.raises(ValueError):
        osc.largest_device_voltage({'a': np.full(3, np.nan)}, [('XM1', ['a', 'a', 'a', 'a'])])


# dac steps

def edges_of(mhz, stop=20e-9, start=0.0):
    return np.arange(start, stop, 1e-6 / mhz)


def stepped_edges(before_mhz, after_mhz, step_time, stop=20e-9):
    first = edges_of(before_mhz, step_time)
    return np.concatenate((first, edges_of(after_mhz, stop, first[-1] + 1e-6 / after_mhz)))


def test_step_codes_around_mid_code():
    assert osc.step_codes(1) == (511, 512)
    assert osc.step_codes(5) == (509, 514)
    assert osc.step_codes(64) == (480, 544)
    assert osc.step_codes(512) == (256, 768)
    for step in (0, 1024):
        with pytest.raises(ValueError):
            osc.step_codes(step)


def test_window_frequency():
    edges = edges_of(1250)
    assert osc.window_mhz(edges, 5e-9, 4) == pytest.approx(1250)
    assert osc.window_mhz(edges_of(625), 5e-9, 4) == pytest.approx(625)


def test_window_past_the_run_raises():
    with pytest.raises(osc.TooFewEdges):
        osc.window_mhz(edges_of(1000, 10e-9), 8e-9, 4)
    with pytest.raises(ValueError):
        osc.window_mhz(edges_of(1000), 1e-9, 0)


def test_settle_against_the_held_run():
    held = edges_of(1200)
    assert osc.settle_pct(stepped_edges(1100, 1212, 4e-9), held, 9e-9, 4) == pytest.approx(1, abs=1e-6)
    assert osc.settle_pct(stepped_edges(1300, 1188, 4e-9), held, 9e-9, 4) == pytest.approx(-1, abs=1e-6)


def test_settle_reads_after_the_step():
    # the old frequency before the window must not count
    held = edges_of(1200)
    assert osc.settle_pct(stepped_edges(600, 1200, 4e-9), held, 9e-9, 4) == pytest.approx(0, abs=1e-6)
    assert osc.settle_pct(stepped_edges(600, 1200, 8.5e-9), held, 9e-9, 4) == pytest.approx(0, abs=1e-6)


def kicked_edges(old_mhz, kick_mhz, new_mhz, step_time, kick_time, stop=20e-9):
    first = edges_of(old_mhz, step_time)
    kick = edges_of(kick_mhz, step_time + kick_time, first[-1] + 1e-6 / kick_mhz)
    return np.concatenate((first, kick, edges_of(new_mhz, stop, kick[-1] + 1e-6 / new_mhz)))


def test_overshoot_ratio_of_an_upward_step():
    old, new = edges_of(1000), edges_of(1010)
    clean = stepped_edges(1000, 1010, 4e-9)
    assert osc.overshoot_ratio(clean, new, old, 4e-9, 9e-9, 2) == pytest.approx(0, abs=1e-6)
    kicked = kicked_edges(1000, 1030, 1010, 4e-9, 4e-9)
    assert osc.overshoot_ratio(kicked, new, old, 4e-9, 9e-9, 2) == pytest.approx(2, rel=1e-3)


def test_overshoot_ratio_follows_the_step_sign():
    old, new = edges_of(1010), edges_of(1000)
    kicked = kicked_edges(1010, 980, 1000, 4e-9, 4e-9)
    assert osc.overshoot_ratio(kicked, new, old, 4e-9, 9e-9, 2) == pytest.approx(2, rel=1e-3)

    # a kick against the step is lag, not overshoot
    kicked = kicked_edges(1010, 1030, 1000, 4e-9, 4e-9)
    assert osc.overshoot_ratio(kicked, new, old, 4e-9, 9e-9, 2) == pytest.approx(0, abs=1e-6)


def test_overshoot_without_a_change_raises():
    same = edges_of(1000)
    with pytest.raises(ValueError):
        osc.overshoot_ratio(same, same, same, 4e-9, 9e-9, 2)


def test_largest_magnitude_either_order():
    assert osc.largest_magnitude([0.05, -0.08]) == pytest.approx(0.08)
    assert osc.largest_magnitude([-0.08, 0.05]) == pytest.approx(0.08)
    assert osc.largest_magnitude([0.09, -0.02]) == pytest.approx(0.09)
    with pytest.raises(ValueError):
        osc.largest_magnitude([])


def test_step_figures_without_edges_raise():
    with pytest.raises(osc.TooFewEdges):
        osc.settle_pct([], edges_of(1000), 9e-9, 4)
    with pytest.raises(osc.TooFewEdges):
        osc.overshoot_ratio(edges_of(1000, 3e-9), edges_of(1010), edges_of(1000), 4e-9, 9e-9, 2)


def test_edges_frequency():
    edges = edges_of(1250)
    assert osc.edges_mhz(edges, 1, 2) == pytest.approx(1250)
    assert osc.edges_mhz(edges_of(625), 1, 2) == pytest.approx(625)
    with pytest.raises(osc.TooFewEdges):
        osc.edges_mhz(edges[:3], 1, 2)


def test_mean_between():
    time = np.linspace(0, 4e-9, 401)
    current = np.where(time < 2e-9, -1e-3, -3e-3)
    assert osc.mean_between(time, current, 1e-9, 3e-9) == pytest.approx(-2e-3, rel=1e-2)
    assert osc.mean_between(time, current, 2.5e-9, 3.5e-9) == pytest.approx(-3e-3, rel=1e-6)
    with pytest.raises(ValueError):
        osc.mean_between(time, current, 3e-9, 1e-9)
    with pytest.raises(ValueError):
        osc.mean_between(time, current, 1e-9, 5e-9)


def test_single_point_starts_no_empty_simulation(monkeypatch, tmp_path):
    import osc as bench

    groups = []

    def fake(prefix, header, netlist, runs):
        groups.append(len(runs))
        period = 1.0 / (1e9)
        edges = np.arange(0, (bench.START + bench.SKIP + bench.PERIODS + 4) * period, period)
        return {(run.name, band): (edges, 1.0) for run in runs for band in run.bands}

    monkeypatch.setattr(bench, 'simulate', fake)
    runs = bench.static_runs([(15, 512)], 1.8, 27.0, 'tt')
    result = bench.frequencies(str(tmp_path), 'one', 'header', 'netlist', runs, 'tt')
    assert groups and min(groups) > 0
    assert result[15, 512, 1.8, 27.0][0] == pytest.approx(1000.0, rel=1e-3)


@pytest.mark.parametrize('code', [0, 320, 700, 1023])
def test_walk_holds_enough_edges_at_the_window_floor(code):
    import osc as bench

    run = bench.walk('w', range(8), code, 1.8, 27.0, 'tt')
    ends = list(run.times[1:]) + [run.stop]
    needed = bench.SKIP + bench.PERIODS + 1
    for band, begin, end in zip(run.bands, run.times, ends):
        slowest = bench.estimate_mhz(band, code, 'tt') * 1e6 * bench.lowest_share(code)
        periods = (end - begin) * slowest - (bench.START if begin == 0 else 0)
        assert periods == pytest.approx(needed + 0.5)


def test_window_floor_falls_with_code():
    import osc as bench

    assert bench.lowest_share(0) == pytest.approx(0.85)
    assert bench.lowest_share(1023) == pytest.approx(0.68)
    assert bench.lowest_share(320) > bench.lowest_share(700)


def walk_wave(run, periods_ns, path):
    time, value, now = [], [], 0.0
    ends = list(run.times[1:]) + [run.stop]
    for period, end in zip(periods_ns, ends):
        while now < end:
            for share, level in ((0.0, 0.0), (0.49, 0.0), (0.51, 1.8), (0.99, 1.8)):
                time.append(now + share * period * 1e-9)
                value.append(level)
            now += period * 1e-9
    with open(path, 'w') as handle:
        for moment, level in zip(time, value):
            handle.write(f'{moment:.12e} {level:.6e} {moment:.12e} -1e-3\n')


def test_walk_band_reads_two_periods_after_its_change(monkeypatch, tmp_path):
    import osc as bench

    run = bench.walk('w', range(8), 0, 1.8, 27.0, 'tt')
    periods = [1e3 / bench.estimate_mhz(band, 0, 'tt') * (1.05 - 0.02 * index) for index, band in enumerate(run.bands)]
    monkeypatch.setattr(bench, 'run_ngspice',
                        lambda prefix, text, outputs: walk_wave(run, periods, f'{prefix}_w.txt'))
    result = bench.simulate(str(tmp_path / 'walk'), 'header', 'netlist', [run])
    for band, period in zip(run.bands, periods):
        edges, power = result['w', band]
        assert edges.size == bench.SKIP + bench.PERIODS + 1
        assert bench.meas.edges_mhz(edges, bench.SKIP, bench.PERIODS) == pytest.approx(1e3 / period, rel=1e-3)
        assert power == pytest.approx(1.8, rel=1e-3)


@pytest.mark.parametrize('process', ['tt', 'ss', 'ff'])
def test_walk_band_inputs_rise_in_time(process):
    import osc as bench

    for code in bench.CODES:
        for first in range(0, 32, bench.GROUP):
            run = bench.walk('w', range(first, first + bench.GROUP), code, 1.8, 27.0, process)
            for line in bench.deck('header', 'netlist', [run], 'x').splitlines():
                if '[pwl]' in line:
                    times = [float(value) for value in line.split('[')[2].split(']')[0].split()[0::2]]
                    assert all(later > earlier for earlier, later in zip(times, times[1:])), line


def test_probe_is_written_from_the_first_run(monkeypatch):
    import osc as bench

    monkeypatch.setenv('SIGNOFF_VDD', '1.8')
    table = {0: 900.0, 320: 1100.0, 700: 1250.0, 1023: 1320.0}
    first, second = bench.corner_runs(4, 580, 27.0, 'tt', table)
    assert first[0].name == 'stress'
    assert not any(run.name == 'stress' for run in first[1:] + second)
    assert sum(run.name.startswith('step') for run in second) == 4

    lines = bench.deck('header', 'netlist', first, 'x', probe=('ck', 'osc')).splitlines()
    writes = [index for index, line in enumerate(lines) if line.startswith('wrdata')]
    assert lines[writes[0]].startswith('wrdata x_stress.txt')
    assert lines[writes[1]].startswith('wrdata x_probe.txt')
    assert len([line for line in lines if '_probe.txt' in line]) == 1


def test_stress_run_steps_finer(monkeypatch):
    import osc as bench

    monkeypatch.setenv('SIGNOFF_VDD', '1.8')
    table = {0: 900.0, 320: 1100.0, 700: 1250.0, 1023: 1320.0}
    first, _ = bench.corner_runs(4, 580, 27.0, 'tt', table)
    reference = bench.sized('x', *bench.FASTEST, bench.FASTEST[1], 1.89, 27.0, bench.estimate_mhz(*bench.FASTEST, 'tt'))
    assert first[0].step == pytest.approx(reference.step * bench.STEPS_PER_PERIOD / bench.PEAK_STEPS_PER_PERIOD)
    assert first[0].stop == pytest.approx(reference.stop)
