import numpy as np
import pytest

from meas import tdc_crossing as tdc

STEP = 20e-12


def ramp_pairs(period=24 * STEP, laps=4, swap=None, dt=0.5e-12):
    """Node k minus node k + 12 for an ideal ring: a sine of the ring period, shifted by k steps."""
    time = np.arange(0.0, laps * period, dt)
    pairs = []
    for k in range(12):
        tap = k
        if swap and k in swap:
            tap = swap[k]
        pairs.append(np.sin(2 * np.pi * (time - tap * period / 24) / period - 1e-3))
    return time, pairs


def test_uniform_ring_has_no_dnl():
    time, pairs = ramp_pairs()
    edges = tdc.transitions(time, pairs, 1)
    step, dnl, missing = tdc.linearity(edges)
    assert step == pytest.approx(STEP, rel=1e-3)
    assert tdc.worst(dnl) < 0.01
    assert missing == 0
    assert edges[5] - edges[0] == pytest.approx(5 * STEP, rel=1e-3)


def test_doubled_and_missing_codes_in_either_order():
    for wide, gone in ((4, 15), (15, 4)):
        widths = np.ones(24)
        widths[wide], widths[gone] = 2.0, 0.0
        edges = np.concatenate([[0.0], np.cumsum(widths)]) * STEP
        step, dnl, missing = tdc.linearity(edges)
        assert step == pytest.approx(STEP)
        assert missing == 1
        assert dnl[wide] == pytest.approx(1.0)
        assert dnl[gone] == pytest.approx(-1.0)
        assert tdc.worst(dnl) == pytest.approx(1.0)


def test_swapped_tap_is_caught():
    time, pairs = ramp_pairs(swap={5: 7, 7: 5})
    edges = tdc.transitions(time, pairs, 1)
    step, dnl, missing = tdc.linearity(edges)
    assert missing >= 1
    assert tdc.worst(dnl) > 1.0


def test_worst_picks_magnitude_in_both_orders():
    assert tdc.worst([0.2, -0.7]) == pytest.approx(0.7)
    assert tdc.worst([-0.7, 0.2]) == pytest.approx(0.7)
    assert tdc.worst([0.7, -0.2]) == pytest.approx(0.7)


def test_transitions_refuse_a_dead_ring():
    time = np.linspace(0, 1e-9, 200)
    flat = [np.full_like(time, -0.5) for _ in range(12)]
    with pytest.raises(ValueError):
        tdc.transitions(time, flat, 0)
    time, pairs = ramp_pairs()
    with pytest.raises(ValueError):
        tdc.transitions(time, pairs[:11], 0)
    with pytest.raises(ValueError):
        tdc.linearity(np.arange(24) * STEP)
    with pytest.raises(ValueError):
        tdc.crossings(time, np.full(time.size + 1, 0.1), 1)


def test_code_window_brackets_the_code():
    time, pairs = ramp_pairs()
    edges = tdc.transitions(time, pairs, 1)
    low, high = tdc.code_window(time, pairs, 24 + 5, 0.0, 24 * STEP)
    assert low == pytest.approx(edges[5], abs=1e-14)
    assert high == pytest.approx(edges[6], abs=1e-14)
    assert high - low == pytest.approx(STEP, rel=1e-3)


def test_code_window_needs_the_lap():
    time, pairs = ramp_pairs(laps=2)
    with pytest.raises(ValueError):
        tdc.code_window(time, pairs, 24 * 2 + 3, 0.0, 24 * STEP)
    with pytest.raises(ValueError):
        tdc.code_window(time, pairs[:11], 3, 0.0, 24 * STEP)


def test_intersect_in_both_orders():
    assert tdc.intersect([(0.0, 2.0), (1.0, 3.0)]) == (1.0, 2.0)
    assert tdc.intersect([(1.0, 3.0), (0.0, 2.0)]) == (1.0, 2.0)
    with pytest.raises(ValueError):
        tdc.intersect([(0.0, 1.0), (2.0, 3.0)])
    with pytest.raises(ValueError):
        tdc.intersect([(1.0, 1.0)])
    with pytest.raises(ValueError):
        tdc.intersect([])
