import numpy as np

from meas.tdc import (  # noqa: F401
    CODES, COUNTER_BITS, FINE_BITS, PERIODS, POSITIONS, crossings, decode, expected_fine,
    is_thermometer, lap_starts, period, position, transition, transitions, worst)


def code_window(time, pairs, code, after, ring):
    """Times between which the line shows code c, laps counted from the time given."""
    lap, p = divmod(int(code), POSITIONS)
    starts = lap_starts(time, pairs, after)
    if lap >= len(starts):
        raise ValueError(f'code {code} lies in lap {lap}, the line shows {len(starts)}')
    return (transition(time, pairs, p, starts[lap], ring), transition(time, pairs, p + 1, starts[lap], ring))


def intersect(windows):
    """Common part of (low, high) intervals."""
    windows = [(float(low), float(high)) for low, high in windows]
    if not windows or any(not high > low for low, high in windows):
        raise ValueError('need one or more non-empty intervals')
    low = max(low for low, _ in windows)
    high = min(high for _, high in windows)
    if not high > low:
        raise ValueError(f'intervals do not overlap ({low:.4g} to {high:.4g})')
    return low, high


def linearity(edges):
    """Step, DNL of each code and count of missing codes from transition times."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size != POSITIONS + 1 or not np.all(np.isfinite(edges)):
        raise ValueError(f'need {POSITIONS + 1} finite transition times')
    step = (edges[-1] - edges[0]) / POSITIONS
    if step <= 0:
        raise ValueError('ring period is not positive')
    widths = np.diff(edges)
    dnl = widths / step - 1.0
    missing = int(np.sum(widths <= 0))
    return step, dnl, missing


def centres(edges):
    edges = np.asarray(edges, dtype=float)
    return 0.5 * (edges[:-1] + edges[1:])

