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


def level(volts, vdd):
    """Logic level of a comparator output, None while it lies between 20 and 80 % of vdd."""
    if not (np.isfinite(volts) and vdd > 0):
        raise ValueError(f'cannot read {volts!r} V against a supply of {vdd!r} V')
    share = volts / vdd
    if 0.2 < share < 0.8:
        return None
    return int(share > 0.5)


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
    order = np.argsort(times, kind='stable')
    return times[order], places[order]


def lap_phases(times, places, begin, end):
    """Time from the start of a lap of the line to each of its 24 positions.

    begin and end are successive upward crossings of pair 0, and every other
    position must be crossed exactly once between them. The order is left
    open, since a swapped tap crosses two positions out of turn.
    """
    times = np.asarray(times, dtype=float)
    places = np.asarray(places)
    if not end > begin:
        raise ValueError('lap ends before it begins')
    inside = (times >= begin) & (times < end)
    phases = np.full(POSITIONS, np.nan)
    for at, p in zip(times[inside], places[inside]):
        if np.isfinite(phases[p]):
            raise ValueError(f'position {p} crossed twice in one lap')
        phases[p] = at - begin
    if not np.all(np.isfinite(phases)):
        raise ValueError(f'positions {[p for p in range(POSITIONS) if np.isnan(phases[p])]} not crossed in the lap')
    if abs(phases[0]) > 1e-15:
        raise ValueError('the lap does not begin at position 0')
    return phases


def clock_phase(times, places, phases, clock, after):
    """Ring phase at a comparator clock edge.

    The phase is taken from the last line crossing after the time given and
    before the edge, placed by the shape of the clean lap in phases, and
    counts from the start of that lap.
    """
    times = np.asarray(times, dtype=float)
    inside = np.nonzero((times > after) & (times < clock))[0]
    if inside.size == 0:
        raise ValueError(f'no line crossing between {after:.4g} and {clock:.4g} s')
    last = inside[-1]
    return float(phases[places[last]] + clock - times[last])


def nearest(value, centre, ring):
    """value moved by whole ring periods to lie within half a period of centre."""
    return value + ring * np.round((centre - value) / ring)


def _check_edges(predicted, ring):
    predicted = np.asarray(predicted, dtype=float)
    if predicted.shape != (POSITIONS,) or not np.all(np.isfinite(predicted)):
        raise ValueError(f'need {POSITIONS} finite edge times')
    if not ring > 0:
        raise ValueError('ring period is not positive')
    return predicted


def _check_read(phase, fine):
    if len(fine) != FINE_BITS:
        raise ValueError(f'fine needs {FINE_BITS} bits, got {len(fine)}')
    if not np.isfinite(phase):
        raise ValueError('read at a non-finite phase')
    return [None if bit is None else _bit(bit, 'fine') for bit in fine]


def guesses(reads, ring):
    """First guess of the 24 edges from the reads alone.

    Comparator k is high from edge k to edge k + 12, half a ring period, so
    each edge is guessed a quarter period either side of the circular mean of
    the phases at which it read high. Edge 0 lies in the first ring period,
    and every other edge within half a period of its place in an even ring.
    """
    if not ring > 0:
        raise ValueError('ring period is not positive')
    highs = [[] for _ in range(FINE_BITS)]
    lows = [0] * FINE_BITS
    for phase, fine in reads:
        fine = _check_read(phase, fine)
        for k, bit in enumerate(fine):
            if bit == 1:
                highs[k].append(phase)
            elif bit == 0:
                lows[k] += 1
    edges = np.zeros(POSITIONS)
    for k in range(FINE_BITS):
        if not highs[k] or not lows[k]:
            raise ValueError(f'comparator {k} never reads both levels')
        angle = 2 * np.pi * np.asarray(highs[k]) / ring
        middle = np.angle(np.mean(np.exp(1j * angle))) * ring / (2 * np.pi)
        edges[k] = middle - ring / 4
        edges[k + FINE_BITS] = middle + ring / 4
    edges[0] %= ring
    for p in range(1, POSITIONS):
        edges[p] = nearest(edges[p], edges[0] + p * ring / POSITIONS, ring)
    return edges


def brackets(reads, predicted, ring):
    """Latest read before and earliest read after each of the 24 edges.

    reads holds (phase, fine) pairs. Edge p is the phase at which position p
    begins, so comparator p % 12 rises there for p < 12 and falls for p >= 12.
    A read counts for an edge when it lies within a quarter of the ring period
    of that edge's prediction, where the comparator's own bit alone tells the
    side. A comparator still undecided at the read (None) sampled at its own
    edge, so the read then closes that edge's bracket. It must lie within two
    steps of the predicted edge.
    """
    predicted = _check_edges(predicted, ring)
    before = np.full(POSITIONS, -np.inf)
    after = np.full(POSITIONS, np.inf)
    for phase, fine in reads:
        fine = _check_read(phase, fine)
        used = set()
        for p in range(POSITIONS):
            moved = nearest(phase, predicted[p], ring)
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
    """Edges as the middle of each bracket, and each bracket's width.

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


def centre(code, edges, ring):
    """Interval at the middle of a code, from the edges of lap 1."""
    edges = _check_edges(edges, ring)
    lap, p = divmod(int(code), POSITIONS)
    ends = np.append(edges, edges[0] + ring)
    return float(0.5 * (ends[p] + ends[p + 1]) + (lap - 1) * ring)


def interval_edges(edges, ring, phase, interval, code):
    """Edges of lap 1 as intervals at the ports, from the comb's phases and one plain conversion.

    The plain conversion's clock edge came phase after the start of its lap on
    the line, which places the comb's edges against its interval, and its code
    gives the lap. It must read the position that the comb gives at that
    phase, or a neighbour of it.
    """
    edges = _check_edges(edges, ring)
    if not (np.isfinite(phase) and np.isfinite(interval)):
        raise ValueError('phase and interval must be finite')
    if isinstance(code, (bool, np.bool_)) or int(code) != code or not 0 <= code < CODES:
        raise ValueError(f'code must be 0..{CODES - 1}, got {code!r}')
    p = code_at(phase, edges, ring, 0) % POSITIONS
    lap = int(round((code - p) / POSITIONS))
    if abs(POSITIONS * lap + p - code) > 1:
        raise ValueError(f'code {code} read where the comb gives position {p}')
    own = interval - (phase - edges[p]) % ring
    return own + (edges - edges[p]) - (lap - 1) * ring


def worst(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError('no finite values')
    return float(np.max(np.abs(values)))


def energy(time, current, begin, end):
    """Charge drawn from a supply between two times, trapezoidal, with current positive out of the supply."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 2 or not np.all(np.isfinite(current[inside])):
        raise ValueError(f'no current between {begin:.4g} and {end:.4g} s')
    time, current = time[inside], current[inside]
    return float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(time)))
