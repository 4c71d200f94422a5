import numpy as np
import pytest

from meas import div
from meas.div import MeasurementError

PERIOD = 1e-9


def square(times, edges_up, edges_down, high=1.8):
    """A clean square wave with 10 ps ramps at the given edges."""
    values = np.zeros_like(times)
    for up, down in zip(edges_up, edges_down):
        values += high * np.clip((times - up) / 10e-12 + 0.5, 0, 1)
        values -= high * np.clip((times - down) / 10e-12 + 0.5, 0, 1)
    return values


def divided_run(counts, start=3.3e-9):
    times = np.arange(0, (sum(counts) + 10) * PERIOD, 2e-12)
    clock_up = np.arange(1, sum(counts) + 10) * PERIOD
    clock = square(times, clock_up, clock_up + PERIOD / 2)
    edges = start + np.cumsum([0] + list(counts)) * PERIOD
    divided = square(times, edges, edges + 2 * PERIOD)
    return times, clock, divided


def test_crossings_rising_and_falling():
    times = np.linspace(0, 4e-9, 4001)
    values = square(times, [1e-9], [3e-9])
    assert div.crossings(times, values, 0.9) == pytest.approx([1e-9], abs=1e-12)
    assert div.crossings(times, values, 0.9, rising=False) == pytest.approx([3e-9], abs=1e-12)


def test_counts_follow_the_words():
    words = [11, 4, 15, 7, 8]
    counts = [words[(j + 1) % len(words)] for j in range(10)]
    times, clock, divided = divided_run(counts)
    clock_edges = div.crossings(times, clock, 0.9)
    divided_edges = div.crossings(times, divided, 0.9)
    measured = div.cycle_counts(clock_edges, divided_edges)
    assert list(measured) == counts
    assert div.count_errors(measured, div.expected_counts(words, len(measured)), 0) == 0


def test_count_errors_catch_a_slip_and_an_offset():
    words = [11, 12, 13, 14]
    expected = div.expected_counts(words, 8)
    assert list(expected[:4]) == [12, 13, 14, 11]
    slipped = expected.copy()
    slipped[5] += 1
    assert div.count_errors(slipped, expected, 2) == 1
    assert div.count_errors(slipped, expected, 6) == 0
    assert div.count_errors(np.roll(expected, 1), expected, 0) == 8


def test_doubled_clock_is_caught():
    counts = [12, 13, 14, 11, 12, 13]
    times, clock, divided = divided_run(counts)
    half = np.arange(1, 2 * (sum(counts) + 10)) * PERIOD / 2
    fast = square(times, half, half + PERIOD / 4)
    measured = div.cycle_counts(div.crossings(times, fast, 0.9), div.crossings(times, divided, 0.9))
    assert list(measured) == [2 * count for count in counts]
    assert div.count_errors(measured, counts, 0) == len(counts)


def test_count_inputs_that_cannot_be_judged():
    with pytest.raises(MeasurementError):
        div.cycle_counts(np.arange(10.0), np.array([3.0]))
    with pytest.raises(MeasurementError):
        div.count_errors([12, 13], [12, 13, 14], 0)
    with pytest.raises(MeasurementError):
        div.count_errors([12, 13], [12, 13], 2)
    with pytest.raises(MeasurementError):
        div.expected_counts([], 4)


def test_latest_change_in_both_orders():
    divided = [0.0, 10e-9, 20e-9]
    words = [1.5e-9, 11.0e-9, 22.0e-9, -1e-9]
    assert div.latest_change(divided, words) == pytest.approx(2e-9)
    assert div.latest_change(divided, words[::-1]) == pytest.approx(2e-9)
    with pytest.raises(MeasurementError):
        div.latest_change(divided, [-1e-9])


def test_average_power():
    times = np.linspace(0, 10e-9, 1001)
    current = np.where(times % 2e-9 < 1e-9, -2e-3, 0.0)
    assert div.average_power(times, current, 1.8, 0, 10e-9) == pytest.approx(1.8e-3, rel=0.02)
    uneven = np.concatenate([np.linspace(0, 5e-9, 11), np.linspace(5.01e-9, 10e-9, 500)])
    assert div.average_power(uneven, np.full_like(uneven, 1e-3), 1.8, 0, 10e-9) == pytest.approx(1.8e-3)
    with pytest.raises(MeasurementError):
        div.average_power(times, current, 1.8, 0, 20e-9)


def test_swing_takes_the_worst_cycle_in_both_orders():
    times = np.linspace(0, 8e-9, 8001)
    up = np.array([1e-9, 3e-9, 5e-9])
    values = square(times, up, up + 1e-9)
    values[(times > 3.2e-9) & (times < 3.8e-9)] = 1.5
    spikes = (np.abs(times - up[0]) < 5e-12) | (np.abs(times - up[1]) < 5e-12)
    values[spikes] += 0.2
    edges = np.sort(np.concatenate([div.crossings(times, values, 0.9), div.crossings(times, values, 0.9, False)]))
    assert div.swing(times, values, edges) == pytest.approx(1.5, abs=1e-6)
    flipped = values.copy()
    flipped[(times > 3.2e-9) & (times < 3.8e-9)] = 1.8
    flipped[(times > 1.2e-9) & (times < 1.8e-9)] = 1.5
    assert div.swing(times, flipped, edges) == pytest.approx(1.5, abs=1e-6)
    with pytest.raises(MeasurementError):
        div.swing(times, values, edges[:2])


def test_highest_passing_frequency():
    assert div.highest_passing([(1750, 0), (2000, 0), (2400, 3)]) == 2000
    assert div.highest_passing([(2400, 3), (2000, 0), (1750, 0)]) == 2000
    assert div.highest_passing([(1750, 0), (2000, 1), (2400, 0)]) == 1750
    with pytest.raises(MeasurementError):
        div.highest_passing([(1750, 2), (2000, 0)])
    with pytest.raises(MeasurementError):
        div.highest_passing([])


def test_read_wrdata(tmp_path):
    path = tmp_path / "run.txt"
    rows = [[t, 0.1 * t, t, 2.0 * t] for t in range(5)]
    np.savetxt(path, rows)
    times, waves = div.read_wrdata(path, ["ck", "div"])
    assert list(waves["div"]) == [0.0, 2.0, 4.0, 6.0, 8.0]
    with pytest.raises(MeasurementError):
        div.read_wrdata(path, ["ck"])
    with pytest.raises(MeasurementError):
        div.read_wrdata(tmp_path / "missing.txt", ["ck", "div"])
    path.write_text("0 1 0 2\n1e-9 garbled 1e-9 3\n")
    with pytest.raises(MeasurementError):
        div.read_wrdata(path, ["ck", "div"])
