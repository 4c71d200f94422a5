import numpy as np
import pytest

from meas import tdc

STEP = 20e-12
RING = 24 * STEP


def converter_edges(widths=None, first=0.3 * STEP):
    """Edge phases of a converter whose code p is widths[p] steps wide, scaled to one ring period."""
    widths = np.ones(24) if widths is None else np.asarray(widths, dtype=float)
    widths = widths * 24 / widths.sum()
    return first + np.concatenate([[0.0], np.cumsum(widths)[:-1]]) * STEP


def read(edges, phase):
    """Comparator bits at a phase: comparator k is high from edges[k] to edges[k + 12]."""
    fine = []
    for k in range(12):
        rise = tdc.nearest(edges[k], phase, RING)
        if rise > phase:
            rise -= RING
        fall = rise + (edges[k + 12] - edges[k]) % RING
        fine.append(1 if phase < fall else 0)
    return fine


def comb(edges, spacing=0.05, offset=0.013):
    """Reads at evenly spread phases over one ring period."""
    return [(phase, read(edges, phase)) for phase in np.arange(offset * STEP, RING, spacing * STEP)]


def measure(reads):
    guess = tdc.guesses(reads, RING)
    before, after = tdc.brackets(reads, guess, RING)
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


def test_even_converter_gives_its_step_and_no_dnl():
    edges = converter_edges()
    found, widths, (step, dnl, missing) = measure(comb(edges))
    assert step == pytest.approx(STEP)
    assert np.all(np.abs(found - edges) <= 0.03 * STEP)
    assert tdc.worst(dnl) < 0.06
    assert missing == 0
    assert np.all(widths <= 0.051 * STEP)


def test_wide_and_narrow_codes_in_either_place():
    for wide, narrow in ((4, 15), (15, 4)):
        widths = np.ones(24)
        widths[wide], widths[narrow] = 2.0, 0.5
        widths[(wide + 7) % 24] = 0.5
        edges = converter_edges(widths)
        _, _, (step, dnl, missing) = measure(comb(edges))
        assert step == pytest.approx(STEP)
        assert dnl[wide] == pytest.approx(1.0, abs=0.06)
        assert dnl[narrow] == pytest.approx(-0.5, abs=0.06)
        assert tdc.worst(dnl) == pytest.approx(1.0, abs=0.06)
        assert missing == 0


def test_swapped_edges_are_a_missing_code():
    edges = converter_edges()
    swapped = edges.copy()
    swapped[7], swapped[8] = edges[8], edges[7]
    _, _, (_, dnl, missing) = measure(comb(swapped))
    assert missing == 1
    assert dnl[7] < -1.5
    assert dnl[8] > 0.9


def test_wrap_closes_the_period():
    widths = np.ones(24)
    widths[23] = 1.6
    edges = converter_edges(widths, first=0.9 * RING)
    found, _, (_, dnl, _) = measure(comb(edges))
    assert found[0] == pytest.approx(edges[0], abs=0.03 * STEP)
    assert dnl[23] == pytest.approx(0.6 * 24 / 24.6, abs=0.06)


def test_guesses_follow_a_late_comparator():
    edges = converter_edges()
    late = edges.copy()
    late[5] += 0.8 * STEP
    late[17] += 0.8 * STEP
    guess = tdc.guesses(comb(late), RING)
    assert np.all(np.abs(guess - late) < 0.3 * STEP)
    assert np.all(np.diff(guess) > 0)


def test_garbled_or_missing_reads_fail():
    edges = converter_edges()
    reads = comb(edges)
    garbled = list(reads)
    garbled[5] = (reads[5][0], [1] * 11)
    with pytest.raises(ValueError):
        tdc.brackets(garbled, edges, RING)
    garbled[5] = (reads[5][0], [0.5] + [0] * 11)
    with pytest.raises(ValueError):
        tdc.brackets(garbled, edges, RING)
    garbled[5] = (float('nan'), reads[5][1])
    with pytest.raises(ValueError):
        tdc.guesses(garbled, RING)

    # a comparator stuck at one level gives no guess
    stuck = [(phase, fine[:3] + [1] + fine[4:]) for phase, fine in reads]
    with pytest.raises(ValueError):
        tdc.guesses(stuck, RING)

    # no read within a quarter period after edge 14
    kept = [(phase, fine) for phase, fine in reads if not edges[9] < phase < edges[20]]
    before, after = tdc.brackets(kept, edges, RING)
    assert np.isfinite(before[14]) and not np.isfinite(after[14])
    with pytest.raises(ValueError):
        tdc.located(before, after)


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


def test_worst_picks_magnitude_in_both_orders():
    assert tdc.worst([0.2, -0.7]) == pytest.approx(0.7)
    assert tdc.worst([-0.7, 0.2]) == pytest.approx(0.7)
    assert tdc.worst([0.7, -0.2]) == pytest.approx(0.7)
    with pytest.raises(ValueError):
        tdc.worst([])
    with pytest.raises(ValueError):
        tdc.worst([0.1, float('nan')])


def test_level_reads_a_comparator_output():
    assert tdc.level(1.7, 1.8) == 1
    assert tdc.level(0.1, 1.8) == 0
    assert tdc.level(0.9, 1.8) is None
    with pytest.raises(ValueError):
        tdc.level(float('nan'), 1.8)


def line(laps=4, shape=None, dt=0.25e-12):
    """Pairs of a running ring whose position p is crossed at shape[p] within each lap."""
    shape = np.arange(24) * STEP if shape is None else np.asarray(shape)
    time = np.arange(0.0, laps * RING, dt)
    pairs = []
    for k in range(12):
        rise, fall = shape[k], shape[k + 12]
        local = time % RING
        high = (local >= rise) & (local < fall)
        # linear ramps a step wide around each crossing
        value = np.where(high, 1.0, -1.0)
        near_rise = np.abs(local - rise) < STEP / 2
        near_fall = np.abs(local - fall) < STEP / 2
        value = np.where(near_rise, 2 * (local - rise) / STEP, value)
        value = np.where(near_fall, -2 * (local - fall) / STEP, value)
        pairs.append(value)
    return time, pairs


def test_lap_phases_and_clock_phase_of_an_uneven_line():
    shape = np.arange(24) * STEP + np.where(np.arange(24) % 2, 3e-12, 0.0)
    shape[0] = 0.0
    time, pairs = line(shape=shape)
    times, places = tdc.line_events(time, pairs)
    starts = tdc.lap_starts(time, pairs, 0.1 * STEP)
    phases = tdc.lap_phases(times, places, starts[0], starts[1])
    assert np.allclose(phases, shape, atol=0.05e-12)
    clock = starts[1] + shape[7] + 0.4 * STEP
    assert tdc.clock_phase(times, places, phases, clock, starts[1]) == pytest.approx(shape[7] + 0.4 * STEP, abs=0.05e-12)
    with pytest.raises(ValueError):
        tdc.clock_phase(times, places, phases, clock, clock - 0.1 * STEP)


def test_lap_phases_refuse_a_broken_lap():
    time, pairs = line()
    times, places = tdc.line_events(time, pairs)
    starts = tdc.lap_starts(time, pairs, 0.1 * STEP)
    keep = places != 9
    with pytest.raises(ValueError):
        tdc.lap_phases(times[keep], places[keep], starts[0], starts[1])
    twice = places.copy()
    twice[places == 10] = 9
    with pytest.raises(ValueError):
        tdc.lap_phases(times, twice, starts[0], starts[1])
    with pytest.raises(ValueError):
        tdc.lap_phases(times, places, starts[0] + 0.5 * STEP, starts[1] + 0.5 * STEP)

    # a swapped tap crosses two positions out of turn, which the map keeps
    swapped = places.copy()
    swapped[places == 9], swapped[places == 10] = 10, 9
    phases = tdc.lap_phases(times, swapped, starts[0], starts[1])
    assert phases[10] == pytest.approx(9 * STEP, abs=0.05e-12)
    assert phases[9] == pytest.approx(10 * STEP, abs=0.05e-12)


def test_interval_edges_place_the_comb_against_a_conversion():
    edges = converter_edges(first=RING - 4 * STEP)
    # edges lead the lap start by 4 steps, so 5.5 steps into the lap lies half a step into position 9
    phase = 5.5 * STEP
    interval = 2.0e-9
    found = tdc.interval_edges(edges, RING, phase, interval, 4 * 24 + 9)
    assert found[9] == pytest.approx(interval - 0.5 * STEP - 3 * RING)
    assert found[13] - found[9] == pytest.approx(4 * STEP)
    assert tdc.code_at(interval, found, RING, 1) == 4 * 24 + 9
    assert tdc.code_at(interval - STEP, found, RING, 1) == 4 * 24 + 8
    assert tdc.code_at(interval + 0.4 * STEP + RING, found, RING, 1) == 5 * 24 + 9


def test_interval_edges_refuse_a_conversion_that_disagrees():
    edges = converter_edges(first=RING - 4 * STEP)
    tdc.interval_edges(edges, RING, 5.5 * STEP, 2e-9, 4 * 24 + 10)
    with pytest.raises(ValueError):
        tdc.interval_edges(edges, RING, 5.5 * STEP, 2e-9, 4 * 24 + 13)
    with pytest.raises(ValueError):
        tdc.interval_edges(edges, RING, float('nan'), 2e-9, 97)
    with pytest.raises(ValueError):
        tdc.interval_edges(edges[:23], RING, 5.5 * STEP, 2e-9, 97)


def test_code_centres_and_codes_agree():
    edges = converter_edges(first=1.3e-9)
    assert tdc.code_at(edges[5] + 0.5 * STEP, edges, RING, 1) == 24 + 5
    assert tdc.code_at(edges[0] - 0.5 * STEP, edges, RING, 1) == 23
    assert tdc.code_at(edges[3] + 0.5 * STEP + 2 * RING, edges, RING, 1) == 3 * 24 + 3
    for code in (24, 47, 48, 3 * 24 + 11):
        assert tdc.code_at(tdc.centre(code, edges, RING), edges, RING, 1) == code
    assert tdc.centre(47, edges, RING) == pytest.approx(edges[23] + 0.5 * STEP)


def test_energy_of_a_known_current():
    time = np.linspace(0.0, 10e-9, 1001)
    current = np.where(time < 5e-9, 1e-3, 2e-3)
    assert tdc.energy(time, current, 0.0, 4e-9) == pytest.approx(4e-12)
    assert tdc.energy(time, current, 6e-9, 8e-9) == pytest.approx(4e-12)
    with pytest.raises(ValueError):
        tdc.energy(time, current, 11e-9, 12e-9)


def test_crossings_refuse_garbled_waveforms():
    time = np.linspace(0.0, 1e-9, 101)
    wave = np.sin(2 * np.pi * time / 0.4e-9)
    up = tdc.crossings(time, wave, 1)
    assert up == pytest.approx([0.4e-9, 0.8e-9], abs=1e-12)
    assert tdc.crossings(time, wave, -1)[:2] == pytest.approx([0.2e-9, 0.6e-9], abs=1e-12)
    with pytest.raises(ValueError):
        tdc.crossings(time[::-1], wave, 1)
    with pytest.raises(ValueError):
        tdc.crossings(time, np.where(time > 0.5e-9, np.nan, wave), 1)
    with pytest.raises(ValueError):
        tdc.crossings(time, wave[:-1], 1)
    with pytest.raises(ValueError):
        tdc.crossings(time, wave, 0)
