import numpy as np
import pytest

from meas import tdc

STEP = 20e-12
RING = 24 * STEP
OFFSET = 1.3e-9


def converter_edges(widths=None):
    widths = np.ones(24) if widths is None else np.asarray(widths, dtype=float)
    widths = widths * 24 / widths.sum()
    return OFFSET + np.concatenate([[0.0], np.cumsum(widths)[:-1]]) * STEP


def read(edges, interval):
    """Comparator bits of a converter whose comparator k rises at edges[k] and falls at edges[k + 12]."""
    fine = []
    for k in range(12):
        rise = tdc.nearest(edges[k], interval, RING)
        if rise > interval:
            rise -= RING
        fall = rise + (edges[k + 12] - edges[k]) % RING
        fine.append(1 if interval < fall else 0)
    return fine


def comb(edges, spacing=0.05, around=0.6, bits_of=None):
    bits_of = edges if bits_of is None else bits_of
    reads = []
    for edge in edges:
        for offset in np.arange(-around, around + 1e-9, spacing):
            interval = edge + offset * STEP
            reads.append((interval, read(bits_of, interval)))
    return reads


def measure(edges, predicted=None):
    predicted = edges if predicted is None else predicted
    before, after = tdc.brackets(comb(edges), predicted, RING)
    found, widths = tdc.located(before, after)
    return found, widths, tdc.linearity(found, RING)


def test_position_follows_contract():
    for p in range(24):
        assert tdc.position(tdc.expected_fine(p)) == p
    assert tdc.expected_fine(0) == [1] + [0] * 11
    assert tdc.expected_fine(12) == [0] + [1] * 11
    assert tdc.expected_fine(11) == [1] * 12
    assert tdc.expected_fine(23) == [0] * 12


def test_decode_picks_the_quiet_counter():
    assert tdc.decode(tdc.expected_fine(3), 9, 2) == 24 * 2 + 3
    assert tdc.decode(tdc.expected_fine(10), 3, 7) == 24 * 2 + 10
    assert tdc.decode(tdc.expected_fine(20), 9, 3) == 24 * 2 + 20
    assert tdc.decode(tdc.expected_fine(5), 0, 0) == 5
    assert tdc.decode(tdc.expected_fine(18), 0, 0) == 24 * 31 + 18


def test_decode_rejects_garbage():
    with pytest.raises(ValueError):
        tdc.decode([1] * 11, 1, 1)
    with pytest.raises(ValueError):
        tdc.decode([2] + [0] * 11, 1, 1)
    with pytest.raises(ValueError):
        tdc.decode(tdc.expected_fine(4), 32, 1)
    with pytest.raises(ValueError):
        tdc.decode(tdc.expected_fine(4), 1, -1)


def test_bubble_is_not_a_thermometer():
    fine = tdc.expected_fine(7)
    assert tdc.is_thermometer(fine)
    fine[3] = 0
    assert not tdc.is_thermometer(fine)


def test_ideal_comb_has_no_dnl_and_no_missing_code():
    edges = converter_edges()
    found, widths, (step, dnl, missing) = measure(edges, edges + 0.3 * STEP)
    assert step == pytest.approx(STEP)
    assert tdc.worst(dnl) < 0.06
    assert missing == 0
    assert np.all(np.abs(found - edges) <= 0.03 * STEP)
    assert np.all(widths <= 0.051 * STEP)


def test_double_width_code_in_either_place():
    for wide, narrow in ((4, 15), (15, 4)):
        widths = np.ones(24)
        widths[wide], widths[narrow] = 2.0, 0.5
        widths[(wide + 7) % 24] = 0.5
        edges = converter_edges(widths)
        found, _, (step, dnl, missing) = measure(edges)
        assert step == pytest.approx(STEP)
        assert dnl[wide] == pytest.approx(1.0, abs=0.06)
        assert dnl[narrow] == pytest.approx(-0.5, abs=0.06)
        assert tdc.worst(dnl) == pytest.approx(1.0, abs=0.06)
        assert missing == 0


def test_swapped_transitions_are_a_missing_code():
    edges = converter_edges()
    swapped = edges.copy()
    swapped[7], swapped[8] = edges[8], edges[7]
    found, _, (step, dnl, missing) = measure(swapped, edges)
    assert missing == 1
    assert dnl[7] < -1.5
    assert dnl[8] > 0.9


def test_wrap_closes_the_period():
    widths = np.ones(24)
    widths[23] = 1.6
    edges = converter_edges(widths)
    _, _, (step, dnl, missing) = measure(edges)
    assert dnl[23] == pytest.approx(0.6 * 24 / 24.6, abs=0.06)


def test_garbled_or_missing_read_fails():
    edges = converter_edges()
    reads = comb(edges)
    garbled = list(reads)
    garbled[5] = (garbled[5][0], [1] * 11)
    with pytest.raises(ValueError):
        tdc.brackets(garbled, edges, RING)
    garbled[5] = (reads[5][0], [0.5] + [0] * 11)
    with pytest.raises(ValueError):
        tdc.brackets(garbled, edges, RING)
    garbled[5] = (float('nan'), reads[5][1])
    with pytest.raises(ValueError):
        tdc.brackets(garbled, edges, RING)

    # no read within a quarter period after edge 14
    kept = [edge for p, edge in enumerate(edges) if not 9 <= p <= 20]
    before, after = tdc.brackets(comb(kept, bits_of=edges), edges, RING)
    assert np.isfinite(before[14]) and not np.isfinite(after[14])
    with pytest.raises(ValueError):
        tdc.located(before, after)


def test_bisection_converges_from_a_shifted_guess():
    widths = np.ones(24)
    widths[3], widths[17] = 1.4, 0.7
    edges = converter_edges(widths)
    guess = edges + 0.4 * STEP
    reads = []
    for _ in range(10):
        before, after = tdc.brackets(reads, guess, RING)
        targets = tdc.probes(before, after, guess, STEP, 0.1)
        if all(target is None for target in targets):
            break
        reads += [(x, read(edges, x)) for x in targets if x is not None]
    found, widths_found = tdc.located(*tdc.brackets(reads, guess, RING))
    assert np.all(np.abs(widths_found) <= 0.1 * STEP + 1e-18)
    assert np.all(np.abs(found - edges) <= 0.05 * STEP + 1e-18)


def test_code_at_counts_laps_and_positions():
    edges = converter_edges()
    assert tdc.code_at(edges[5] + 0.5 * STEP, edges, RING, 1) == 24 + 5
    assert tdc.code_at(edges[0] - 0.5 * STEP, edges, RING, 1) == 23
    assert tdc.code_at(edges[3] + 0.5 * STEP + 2 * RING, edges, RING, 1) == 3 * 24 + 3
    assert tdc.centre(23, edges, RING) == pytest.approx(edges[23] + 0.5 * STEP)


def test_anchor_takes_the_last_crossing_inside():
    times = np.array([1.0, 2.0, 3.0, 4.0])
    places = np.array([5, 6, 7, 8])
    assert tdc.anchor(times, places, 1.5, 3.5) == (3.0, 7)
    assert tdc.anchor(times, places, 0.0, 1.5) == (1.0, 5)
    with pytest.raises(ValueError):
        tdc.anchor(times, places, 2.1, 2.9)


def test_line_events_order_both_directions():
    time = np.linspace(0, 2 * RING, 4000)
    pairs = [np.sin(2 * np.pi * (time - k * STEP) / RING - 1e-3) for k in range(12)]
    times, places = tdc.line_events(time, pairs)
    assert list(places[:24]) == list(range(24))
    assert np.allclose(np.diff(times[:24]), STEP, rtol=0.02)
    with pytest.raises(ValueError):
        tdc.line_events(time, pairs[:11])


def test_uniform_ring_crossings():
    time = np.arange(0.0, 4 * RING, 0.5e-12)
    pairs = [np.sin(2 * np.pi * (time - k * STEP) / RING - 1e-3) for k in range(12)]
    shape = tdc.transitions(time, pairs, 1)
    assert shape[-1] - shape[0] == pytest.approx(RING, rel=1e-3)
    assert shape[5] - shape[0] == pytest.approx(5 * STEP, rel=1e-3)
    with pytest.raises(ValueError):
        tdc.transitions(time[:100], [p[:100] for p in pairs], 1)


def test_worst_picks_magnitude_in_both_orders():
    assert tdc.worst([0.2, -0.7]) == pytest.approx(0.7)
    assert tdc.worst([-0.7, 0.2]) == pytest.approx(0.7)
    assert tdc.worst([0.7, -0.2]) == pytest.approx(0.7)
    with pytest.raises(ValueError):
        tdc.worst([])


def test_undecided_comparator_closes_its_own_edge():
    edges = converter_edges()
    fine = read(edges, edges[4] + 0.01 * STEP)
    fine[4] = None
    before, after = tdc.brackets([(edges[4], fine)], edges, RING)
    assert before[4] == after[4] == pytest.approx(edges[4])
    far = read(edges, edges[4] + 0.01 * STEP)
    far[9] = None
    with pytest.raises(ValueError):
        tdc.brackets([(edges[4], far)], edges, RING)


def test_open_bracket_reaches_further_each_pass():
    before = np.full(24, -np.inf)
    after = np.full(24, np.inf)
    before[2], after[5] = 1.0e-9, 2.0e-9
    walks = np.zeros(24, dtype=int)
    walks[5] = 2
    targets = tdc.probes(before, after, np.zeros(24), STEP, 0.25, walks)
    assert targets[2] == pytest.approx(1.0e-9 + 0.225 * STEP)
    assert targets[5] == pytest.approx(2.0e-9 - 0.9 * STEP)
    assert targets[7] == 0.0



def test_summary_negates_the_start_of_code_zero():
    figures = tdc.summary(RING, 1.30e-9, 1.05 * RING, 3e-12)
    assert figures['step_s'] == pytest.approx(STEP)
    assert figures['ring_period_s'] == pytest.approx(RING)
    assert figures['code0_interval_s'] == pytest.approx(1.30e-9 - 1.05 * RING)
    assert figures['latency_s'] == pytest.approx(-(1.30e-9 - 1.05 * RING))
    assert figures['latency_s'] < 0
    assert figures['dither_step_s'] == pytest.approx(3e-12)
    early = tdc.summary(RING, 0.2 * RING, 1.05 * RING, 3e-12)
    assert early['latency_s'] > 0


def test_summary_rejects_garbled_figures():
    with pytest.raises(ValueError):
        tdc.summary(-RING, 1.3e-9, RING, 3e-12)
    with pytest.raises(ValueError):
        tdc.summary(RING, float('nan'), RING, 3e-12)
    with pytest.raises(ValueError):
        tdc.summary(RING, 1.3e-9, 3 * RING, 3e-12)
    with pytest.raises(ValueError):
        tdc.summary(RING, None, RING, 3e-12)


def test_single_edge_bisection_closes_from_either_side():
    edge = 1.234e-9
    for guess in (edge - 1.6 * STEP, edge + 0.1 * STEP, edge + 2.3 * STEP):
        low, high, walk = -np.inf, np.inf, 0
        targets = list(guess + STEP * np.array([-0.75, -0.25, 0.25, 0.75]))
        for _ in range(8):
            for target in targets:
                if target < edge:
                    low = max(low, target)
                else:
                    high = min(high, target)
            walk += np.isfinite(low) != np.isfinite(high)
            target = tdc.bisect_target(low, high, STEP, 0.25, STEP * 2 ** walk)
            if target is None:
                break
            targets = [target]
        assert low < edge <= high
        assert high - low <= 0.25 * STEP


def test_single_edge_bisection_rejects_an_empty_bracket():
    assert tdc.bisect_target(1e-9, 1e-9 + 0.2 * STEP, STEP, 0.25, STEP) is None
    assert tdc.bisect_target(1e-9, np.inf, STEP, 0.25, STEP) == pytest.approx(1e-9 + STEP)
    assert tdc.bisect_target(-np.inf, 1e-9, STEP, 0.25, 2 * STEP) == pytest.approx(1e-9 - 2 * STEP)
    with pytest.raises(ValueError):
        tdc.bisect_target(-np.inf, np.inf, STEP, 0.25, STEP)
    with pytest.raises(ValueError):
        tdc.bisect_target(np.nan, 1e-9, STEP, 0.25, STEP)
    with pytest.raises(ValueError):
        tdc.bisect_target(0.0, 1e-9, -STEP, 0.25, STEP)
