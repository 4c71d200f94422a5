import numpy as np


class MeasurementError(Exception):
    pass


def read_wrdata(path, names):
    """Vectors written by ngspice's wrdata, which puts a time column before each one."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    if data.shape[1] != 2 * len(names):
        raise MeasurementError(f"{path}: {data.shape[1]} columns, {2 * len(names)} expected")
    if len(data) < 2 or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: empty or non-finite data")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, values, level, rising=True):
    above = values >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    before, after = values[index], values[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def cycle_counts(clock_edges, divided_edges):
    """Clock edges in each interval (a, b] between successive divided edges."""
    if len(divided_edges) < 2:
        raise MeasurementError("fewer than two divided edges")
    positions = np.searchsorted(clock_edges, divided_edges, side="right")
    return np.diff(positions)


def expected_counts(sequence, intervals):
    """The word that follows divided edge j sets interval j."""
    if not sequence:
        raise MeasurementError("empty word sequence")
    return np.array([sequence[(j + 1) % len(sequence)] for j in range(intervals)])


def count_errors(counts, expected, skip):
    counts, expected = np.asarray(counts), np.asarray(expected)
    if len(counts) != len(expected):
        raise MeasurementError(f"{len(counts)} intervals against {len(expected)} words")
    if len(counts) <= skip:
        raise MeasurementError(f"only {len(counts)} intervals, {skip} of them skipped")
    return int(np.count_nonzero(counts[skip:] != expected[skip:]))


def latest_change(divided_edges, word_edges):
    """Longest time from a divided edge to the word edges that follow it."""
    divided_edges = np.asarray(divided_edges)
    latest = None
    for edge in word_edges:
        index = np.searchsorted(divided_edges, edge) - 1
        if index < 0:
            continue
        delay = edge - divided_edges[index]
        latest = delay if latest is None else max(latest, delay)
    if latest is None:
        raise MeasurementError("no word edge after a divided edge")
    return latest


def average_power(time, current, supply, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s outside the run")
    inside = (time >= start) & (time <= stop)
    t, i = time[inside], current[inside]
    if len(t) < 2:
        raise MeasurementError("no points in the power window")
    return abs(np.trapezoid(i, t) / (t[-1] - t[0])) * supply


def swing(time, values, edges):
    """Lowest high level less highest low level, each taken halfway between output crossings."""
    edges = np.sort(np.asarray(edges))
    if len(edges) < 3:
        raise MeasurementError("fewer than three output crossings for the swing")
    middle = (edges[:-1] + edges[1:]) / 2
    if middle[0] < time[0] or middle[-1] > time[-1]:
        raise MeasurementError("crossings outside the run")
    levels = np.interp(middle, time, values)
    threshold = (values.max() + values.min()) / 2
    highs, lows = levels[levels > threshold], levels[levels <= threshold]
    if not len(highs) or not len(lows):
        raise MeasurementError("no high or no low phase")
    return highs.min() - lows.max()


def highest_passing(results):
    """Highest frequency below which every run counted without error."""
    if not results:
        raise MeasurementError("no frequency runs")
    best = None
    for frequency, errors in sorted(results):
        if errors:
            break
        best = frequency
    if best is None:
        raise MeasurementError(f"the lowest frequency, {min(results)[0]:g}, already miscounts")
    return best
