import numpy as np

FINE_BITS = 12
POSITIONS = 24
COUNTER_BITS = 5
PERIODS = 1 << COUNTER_BITS
CODES = POSITIONS * PERIODS


def _bit(value, name):
    if isinstance(value, (bool, np.bool_)) or value not in (0, 1):
        raise ValueError(f'{name} must be 0 or 1, got {value!r}')
    return int(value)


def position(fine):
    """Ring position 0..23 from fine[0..11], fine[k] being comparator k."""
    fine = [_bit(bit, 'fine') for bit in fine]
    if len(fine) != FINE_BITS:
        raise ValueError(f'fine needs {FINE_BITS} bits, got {len(fine)}')
    ones = sum(fine)
    return ones - 1 if fine[0] == 1 else POSITIONS - 1 - ones


def is_thermometer(fine):
    """True when fine is exactly the pattern of some position, without bubbles."""
    p = position(fine)
    return list(fine) == expected_fine(p)


def expected_fine(p):
    if not 0 <= p < POSITIONS:
        raise ValueError(f'position {p} outside 0..23')
    return [1 if (p - k) % POSITIONS < FINE_BITS else 0 for k in range(FINE_BITS)]


def period(p, coarse_a, coarse_b):
    for value, name in ((coarse_a, 'coarse_a'), (coarse_b, 'coarse_b')):
        if isinstance(value, (bool, np.bool_)) or int(value) != value or not 0 <= value < PERIODS:
            raise ValueError(f'{name} must be 0..31, got {value!r}')
    if 6 <= p <= 17:
        m = coarse_a - 1
    elif p >= 18:
        m = coarse_b - 1
    else:
        m = coarse_b
    return int(m) % PERIODS


def decode(fine, coarse_a, coarse_b):
    """Code c = 24 m + p, modulo 768."""
    p = position(fine)
    return POSITIONS * period(p, coarse_a, coarse_b) + p


def crossings(time, value, direction):
    """Times where value crosses zero, +1 upward or -1 downward, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError('time and value must be equal vectors of two or more points')
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError('waveform holds a non-finite value')
    if np.any(np.diff(time) <= 0):
        raise ValueError('time does not increase')
    if direction not in (1, -1):
        raise ValueError('direction must be 1 or -1')
    signed = value * direction
    index = np.nonzero((signed[:-1] < 0) & (signed[1:] >= 0))[0]
    fraction = -signed[index] / (signed[index + 1] - signed[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def lap_starts(time, pairs, after=0.0):
    """Upward crossings of pair 0 after the time given, the start of each lap."""
    if len(pairs) != FINE_BITS:
        raise ValueError(f'need {FINE_BITS} pairs, got {len(pairs)}')
    starts = crossings(time, pairs[0], 1)
    return starts[starts > after]


def transition(time, pairs, p, lap_start, ring):
    """Time at which position p of the lap that starts at lap_start begins (p = 24 ends the lap).

    Position p < 12 starts at the upward crossing of pair p, and p >= 12 at the
    downward crossing of pair p - 12.
    """
    if not 0 <= p <= POSITIONS:
        raise ValueError(f'position {p} outside 0..24')
    if ring <= 0:
        raise ValueError('ring period is not positive')
    k, direction = (p % POSITIONS, 1) if p % POSITIONS < FINE_BITS else (p - FINE_BITS, -1)
    candidates = crossings(time, pairs[k], direction)
    nominal = lap_start + p * ring / POSITIONS
    if len(candidates) == 0:
        raise ValueError(f'pair {k} never crosses')
    nearest = candidates[np.argmin(np.abs(candidates - nominal))]
    if abs(nearest - nominal) > ring / 4:
        raise ValueError(f'position {p} has no crossing near {nominal:.4g} s')
    return float(nearest)


def transitions(time, pairs, lap, after=0.0):
    """Transition times of codes 24 lap + 0 .. 24 lap + 24.

    pairs[k] is node k less node k + 12, and position 0 of lap 0 is the first
    upward crossing of pair 0 after the time given.
    """
    starts = lap_starts(time, pairs, after)
    if len(starts) < lap + 2:
        raise ValueError(f'ring shows {len(starts)} laps, lap {lap} needs {lap + 2}')
    first, last = starts[lap], starts[lap + 1]
    edges = [transition(time, pairs, p, first, last - first) for p in range(POSITIONS)]
    return np.array(edges + [last])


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


def worst(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError('no finite values')
    return float(np.max(np.abs(values)))
