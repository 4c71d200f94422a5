import numpy as np
import pytest

import tdc as bench

RING = 480e-12
VDD = 1.8


def corners(text):
    values = [float(word.rstrip('n')) for word in text.split()]
    return list(zip(values[0::2], values[1::2]))


def test_pwl_holds_a_corner_and_ramps_each_edge():
    text = bench.pwl([(2e-9, 1), (1e-9, 'hold'), (3e-9, 0)], VDD)
    points = corners(text)
    assert points[:2] == [(0.0, 0.0), pytest.approx((1.0, 0.0))]
    assert points[2:6] == [pytest.approx((2.0, 0.0)), pytest.approx((2.1, VDD)), pytest.approx((3.0, VDD)),
                           pytest.approx((3.1, 0.0))]
    with pytest.raises(ValueError):
        bench.pwl([(2e-9, 1), (2.01e-9, 0)], VDD)


def test_gaps_split_only_wide_gaps():
    phases = [0.0, 100e-12, 130e-12]
    targets = bench.gaps(phases, RING, 60e-12)
    assert targets == pytest.approx([50e-12] + [130e-12 + 350e-12 * k / 6 for k in range(1, 6)])
    assert bench.gaps(np.arange(0, RING, 50e-12), RING, 60e-12) == []


def test_drift_follows_the_time_between_stops():
    gaps = np.array([1.0, 1.2, 1.4, 1.1, 1.3, 1.0]) * 1e-9
    late = 40e-12 + 0.01 * (gaps - 1e-9)
    phases = [0.0]
    clocks = [0.0]
    for gap, delay in zip(gaps, late):
        clocks.append(clocks[-1] + gap)
        phases.append((phases[-1] + gap - delay) % RING)
    offset, slope = bench.drift_fit(np.array(clocks), np.array(phases), RING)
    assert offset + slope * 1e-9 == pytest.approx(40e-12, abs=1e-15)
    assert slope == pytest.approx(0.01, rel=1e-6)


def test_read_raw_refuses_a_cut_file(tmp_path):
    path = tmp_path / 'cut.raw'
    header = ('Title: x\nNo. Variables: 2\nNo. Points: 200\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n'
              'Binary:\n')
    values = np.column_stack([np.arange(200) * 1e-12, np.ones(200)]).astype('<f8')
    path.write_bytes(header.encode() + values.tobytes())
    wave = bench.read_raw(str(path), ['v(a)'])
    assert wave['time'][-1] == pytest.approx(199e-12)
    with pytest.raises(bench.SimulationFailed):
        bench.read_raw(str(path), ['v(b)'])
    path.write_bytes(header.encode() + values.tobytes()[:-8])
    with pytest.raises(bench.SimulationFailed):
        bench.read_raw(str(path), ['v(a)'])


def test_confirm_codes_sit_near_their_intervals():
    step = RING / 24
    edges = 1.1e-9 + np.arange(24) * step
    edges[9] += 0.6 * step
    codes = bench.confirm_codes(edges, RING)
    assert [code % 24 for code in codes] == [23, 0, 11, 12, 5, 9]
    assert codes[1] == codes[0] + 1 and codes[3] == codes[2] + 1
    nears = [2.0e-9, 2.0e-9, 3.5e-9, 3.5e-9, 5.5e-9, bench.NARROWEST_NEAR]
    for code, near in zip(codes, nears):
        assert abs(bench.meas.centre(code, edges, RING) - near) <= RING / 2 + step

    # a wrap whose first code lies half a period from its interval keeps its pair together
    late = edges + 0.5 * RING - (bench.meas.centre(24 + 23, edges, RING) - 2.0e-9) % RING
    codes = bench.confirm_codes(late, RING)
    assert codes[1] == codes[0] + 1

    edges[9] -= 0.6 * step
    edges[5] += 0.8 * step
    assert [code % 24 for code in bench.confirm_codes(edges, RING)] == [23, 0, 11, 12, 5, 5]


def test_comb_cell_follows_the_top_level_and_refuses_another_order(tmp_path):
    cell = bench.comb_cell()
    assert cell[0].startswith('.subckt tdc_comb ')
    assert [line.split()[0] for line in cell[1:-1]] == ['xline'] + ['xsaff%d' % k for k in range(12)] + ['xclock']
    with open(bench.os.path.join(bench.ROOT, 'spice/tdc.spice')) as handle:
        text = handle.read()
    moved = tmp_path / 'tdc.spice'
    first = text.index('\nxsaff0 ')
    moved.write_text(text[:first] + '\nxextra vdd vss tdc_count' + text[first:])
    with pytest.raises(bench.SimulationFailed):
        bench.comb_cell(str(moved))
    with pytest.raises(OSError):
        bench.comb_cell(str(tmp_path / 'missing.spice'))
