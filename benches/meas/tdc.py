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


def bits(fine):
    fine = [_bit(bit, 'fine') for bit in fine]
    if len(fine) != FINE_BITS:
        raise ValueError(f'fine needs {FINE_BITS} bits, got {len(fine)}')
    return fine


def _transitions(fine):
    """Falling edges of the 24-node cyclic code, fall[k] at position k and rise[k] at k + 12."""
    fall = [fine[k] & (1 - fine[k + 1]) for k in range(FINE_BITS - 1)] + [fine[11] & fine[0]]
    rise = [(1 - fine[k]) & fine[k + 1] for k in range(FINE_BITS - 1)] + [(1 - fine[11]) & (1 - fine[0])]
    return fall, rise


def upper_half(fine):
    """Half of the ring as barley_tdc_decode takes it: two of three votes from comparator 0,
    comparator 11 and the pair of comparators 1 and 10, which abstains when they read alike."""
    fine = bits(fine)
    votes = [1 - fine[0], fine[11], fine[10] if fine[1] != fine[10] else 1 - fine[0]]
    return sum(votes) >= 2


def disagreement(fine):
    """True when fine is not the code of any position, which the logic flags."""
    fall, rise = _transitions(bits(fine))
    return sum(fall) + sum(rise) != 1


def position(fine):
    """Ring position 0..23 from fine[0..11], fine[k] being comparator k, as the logic decodes
    it: the first falling edge of the cyclic code within the half that the votes give."""
    fine = bits(fine)
    fall, rise = _transitions(fine)
    upper = upper_half(fine)
    first = (rise if upper else fall).index(1)
    return first + FINE_BITS * upper


def is_thermometer(fine):
    """True when fine is exactly the pattern of some position, without bubbles."""
    return not disagreement(fine)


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


def line_events(time, pairs):
    """Every crossing of the line as (time, position), in time order.

    Position p < 12 is an upward crossing of pair p, and p >= 12 a downward
    crossing of pair p - 12.
    """
    if len(pairs) != FINE_BITS:
        raise ValueError(f'need {FINE_BITS} pairs, got {len(pairs)}')
    times, places = [], []
    for k in range(FINE_BITS):
        for direction, p in ((1, k), (-1, k + FINE_BITS)):
            found = crossings(time, pairs[k], direction)
            times.append(found)
            places.append(np.full(found.size, p))
    times = np.concatenate(times)
    places = np.concatenate(places)
    order = np.argsort(times)
    return times[order], places[order]


def transition(time, pairs, p, lap_start, ring):
    """Time at which the line reaches position p of the lap that starts at lap_start (p = 24 ends the lap)."""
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
    """Line crossing times of positions 0..23 of the given lap and the start of the next.

    pairs[k] is node k less node k + 12, and lap 0 begins at the first upward
    crossing of pair 0 after the time given.
    """
    starts = lap_starts(time, pairs, after)
    if len(starts) < lap + 2:
        raise ValueError(f'ring shows {len(starts)} laps, lap {lap} needs {lap + 2}')
    first, last = starts[lap], starts[lap + 1]
    edges = [transition(time, pairs, p, first, last - first) for p in range(POSITIONS)]
    return np.array(edges + [last])


def anchor(times, places, after, before):
    """Last line crossing strictly between two times, as (time, position)."""
    times = np.asarray(times, dtype=float)
    inside = np.nonzero((times > after) & (times < before))[0]
    if inside.size == 0:
        raise ValueError(f'no line crossing between {after:.4g} and {before:.4g} s')
    last = inside[-1]
    return float(times[last]), int(places[last])


def _check_edges(predicted, ring):
    predicted = np.asarray(predicted, dtype=float)
    if predicted.shape != (POSITIONS,) or not np.all(np.isfinite(predicted)):
        raise ValueError(f'need {POSITIONS} finite edge times')
    if not ring > 0:
        raise ValueError('ring period is not positive')
    return predicted


def nearest(value, centre, ring):
    """value moved by whole ring periods to lie within half a period of centre."""
    return value + ring * np.round((centre - value) / ring)


def brackets(reads, predicted, ring):
    """Latest read before and earliest read after each of the 24 edges.

    reads holds (interval, fine) pairs. Edge p is the interval at which
    position p begins, so comparator p % 12 rises there for p < 12 and falls
    for p >= 12. A read counts for an edge when it lies within a quarter of the
    ring period of that edge's predicted interval, where the comparator's own
    bit alone tells the side. A comparator still undecided at the read (None)
    sampled at its own edge, so the read then closes that edge's bracket. It
    must lie within two steps of the predicted edge.
    """
    predicted = _check_edges(predicted, ring)
    before = np.full(POSITIONS, -np.inf)
    after = np.full(POSITIONS, np.inf)
    for interval, fine in reads:
        if len(fine) != FINE_BITS:
            raise ValueError(f'fine needs {FINE_BITS} bits, got {len(fine)}')
        fine = [None if bit is None else _bit(bit, 'fine') for bit in fine]
        if not np.isfinite(interval):
            raise ValueError('read at a non-finite interval')
        used = set()
        for p in range(POSITIONS):
            moved = nearest(interval, predicted[p], ring)
            if abs(moved - predicted[p]) > ring / 4:
                continue
            bit = fine[p % FINE_BITS]
            if bit is None:
                if abs(moved - predicted[p]) > ring / 12:
                    continue
                used.add(p % FINE_BITS)
                after[p] = min(after[p], moved)
                before[p] = max(before[p], moved)
            elif bit == (1 if p < FINE_BITS else 0):
                after[p] = min(after[p], moved)
            else:
                before[p] = max(before[p], moved)
        stray = [k for k in range(FINE_BITS) if fine[k] is None and k not in used]
        if stray:
            raise ValueError(f'comparators {stray} undecided far from their edges')
    return before, after


def located(before, after):
    """Edge intervals as the middle of each bracket, and each bracket's width.

    A width below zero means that reads on either side of an edge overlap.
    """
    before = np.asarray(before, dtype=float)
    after = np.asarray(after, dtype=float)
    if before.shape != (POSITIONS,) or after.shape != (POSITIONS,):
        raise ValueError(f'need {POSITIONS} brackets')
    lost = [p for p in range(POSITIONS) if not (np.isfinite(before[p]) and np.isfinite(after[p]))]
    if lost:
        raise ValueError(f'edges {lost} lack a read on one side')
    return 0.5 * (before + after), after - before


def probes(before, after, predicted, step, resolution, walks=None):
    """Next interval to read for each edge, None where the bracket is narrow enough.

    An edge with a bound on one side only is read 0.9 resolution beyond it,
    which closes the bracket at once when the prediction was close, and twice
    as far for every earlier pass that left it open (walks).
    """
    walks = np.zeros(POSITIONS, dtype=int) if walks is None else walks
    targets = []
    for low, high, guess, walk in zip(before, after, predicted, walks):
        reach = 0.9 * resolution * step * 2 ** int(walk)
        if np.isfinite(low) and np.isfinite(high):
            targets.append(None if abs(high - low) <= resolution * step else 0.5 * (low + high))
        elif np.isfinite(low):
            targets.append(low + reach)
        elif np.isfinite(high):
            targets.append(high - reach)
        else:
            targets.append(float(guess))
    return targets


def linearity(edges, ring):
    """Step, DNL of each position and the count of missing positions over one ring period.

    The last position ends at the first edge of the next period (the wrap).
    """
    edges = _check_edges(edges, ring)
    step = ring / POSITIONS
    widths = np.diff(np.append(edges, edges[0] + ring))
    dnl = widths / step - 1.0
    missing = int(np.sum(widths <= 0))
    return step, dnl, missing


def code_at(interval, edges, ring, lap):
    """Code of an interval from the edges of ring lap 'lap', repeated every ring period."""
    edges = _check_edges(edges, ring)
    laps = int(np.floor((interval - edges[0]) / ring))
    local = interval - laps * ring
    p = max(q for q in range(POSITIONS) if edges[q] <= local)
    return POSITIONS * (lap + laps) + p


def centre(p, edges, ring):
    edges = _check_edges(edges, ring)
    ends = np.append(edges, edges[0] + ring)
    return 0.5 * (ends[p] + ends[p + 1])


def worst(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError('no finite values')
    return float(np.max(np.abs(values)))


def bisect_target(low, high, step, resolution, reach):
    """Next interval to read for one edge, None once its bracket is narrow enough.

    An edge with a bound on one side only is read the given reach beyond it.
    """
    if not (step > 0 and resolution > 0 and reach > 0):
        raise ValueError('step, resolution and reach must be positive')
    if np.isnan(low) or np.isnan(high):
        raise ValueError('bracket holds a NaN')
    if np.isfinite(low) and np.isfinite(high):
        return None if high - low <= resolution * step else 0.5 * (low + high)
    if np.isfinite(low):
        return low + reach
    if np.isfinite(high):
        return high - reach
    raise ValueError('edge has no bound on either side')


def summary(ring, edge, lap0, dither_step):
    """Converter figures from the ring period, edge 0 of lap 1 and the length of lap 0 on the line.

    Code 0 begins lap 0 earlier than edge 0, and the latency is that interval
    negated, so that an even converter reads floor((t + latency) / step).
    """
    values = (ring, edge, lap0, dither_step)
    if not all(isinstance(value, (int, float, np.floating)) and np.isfinite(value) for value in values):
        raise ValueError(f'figures must be finite numbers, got {values!r}')
    if not ring > 0:
        raise ValueError('ring period is not positive')
    if not 0.5 * ring < lap0 < 2 * ring:
        raise ValueError(f'lap 0 of {lap0:.4g} s does not fit a ring period of {ring:.4g} s')
    code0 = edge - lap0
    return dict(step_s=ring / POSITIONS, ring_period_s=ring, code0_interval_s=code0,
                latency_s=-code0, dither_step_s=dither_step)
