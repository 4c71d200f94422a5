from dataclasses import dataclass

import numpy as np


class MeasurementError(Exception):
    pass


# ngspice raw files

def read_raw(path):
    with open(path, "rb") as handle:
        data = handle.read()

    names = []
    points = None
    variables = None
    position = 0
    body = None
    binary = None
    while position < len(data):
        end = data.find(b"\n", position)
        if end < 0:
            break
        line = data[position:end].decode("ascii", "replace").rstrip("\r")
        position = end + 1
        if line.startswith("No. Variables:"):
            variables = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise MeasurementError(f"{path}: complex data is not read here")
        elif line.startswith("Variables:"):
            if variables is None:
                raise MeasurementError(f"{path}: variable count missing")
            for _ in range(variables):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(fields) < 3:
                    raise MeasurementError(f"{path}: garbled variable list")
                names.append(fields[1].lower())
        elif line.startswith("Binary:"):
            body, binary = data[position:], True
            break
        elif line.startswith("Values:"):
            body, binary = data[position:], False
            break

    if body is None or not names or points is None:
        raise MeasurementError(f"{path}: not an ngspice raw file")

    if binary:
        count = points * len(names)
        if len(body) < 8 * count:
            raise MeasurementError(f"{path}: {len(body) // 8} values, {count} expected")
        values = np.frombuffer(body, dtype="<f8", count=count).reshape(points, len(names))
    else:
        numbers = []
        for line in body.decode("ascii", "replace").split("\n"):
            fields = line.split()
            if not fields:
                continue
            numbers.append(float(fields[-1]))
        if len(numbers) < points * len(names):
            raise MeasurementError(f"{path}: {len(numbers)} values, {points * len(names)} expected")
        values = np.array(numbers[: points * len(names)]).reshape(points, len(names))

    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{path}: non-finite values")
    return {name: values[:, index].copy() for index, name in enumerate(names)}


def signal(waves, name):
    """A vector by name. Node voltages are found with or without v()."""
    key = name.lower()
    for candidate in (key, f"v({key})"):
        if candidate in waves:
            return waves[candidate]
    raise MeasurementError(f"signal {name} not in the waveforms")


# edges

def crossings(time, value, level, edge="rise"):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise MeasurementError("time and value must be equal 1-D arrays")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time is not monotonic")

    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"unknown edge {edge}")

    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def level_at(time, value, instants, threshold):
    return np.interp(instants, time, value) > threshold


def word_at(time, bits, instants, threshold):
    word = np.zeros(len(instants), dtype=int)
    for bit in bits:
        word = 2 * word + level_at(time, bit, instants, threshold)
    return word


# pairing of reference and divided edges

@dataclass
class Cycle:
    reference: float
    divided: float


def pair_edges(reference, divided, period):
    """Each reference edge with the first divided edge within one period after it.
    None marks a reference edge with no divided edge (a missing stop)."""
    reference = np.asarray(reference, dtype=float)
    divided = np.asarray(divided, dtype=float)
    pairs = []
    for edge in reference:
        index = np.searchsorted(divided, edge, side="right")
        if index < len(divided) and divided[index] - edge < period:
            pairs.append(Cycle(edge, float(divided[index])))
        else:
            pairs.append(None)
    return pairs


def last_cycles(pairs, count):
    if len(pairs) < count:
        raise MeasurementError(f"{len(pairs)} reference cycles, {count} needed")
    return pairs[-count:]


# divider count

def modulus_words(time, bits, divided, threshold, settle=1.5e-9, margin=50e-12):
    """Word that sets each interval between successive divided edges, read at
    settle after the first edge and just before the second. A word that moves
    inside that window is returned as -1 and counts as one error."""
    divided = np.asarray(divided, dtype=float)
    if len(divided) < 2:
        raise MeasurementError("fewer than two divided edges")
    early = word_at(time, bits, divided[:-1] + settle, threshold)
    late = word_at(time, bits, divided[1:] - margin, threshold)
    return np.where(early == late, early, -1)


def cycle_counts(clock_edges, divided):
    """Rising clock edges in each interval (divided[n], divided[n + 1]]."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    divided = np.asarray(divided, dtype=float)
    index = np.searchsorted(clock_edges, divided, side="right")
    return np.diff(index)


def count_error(counts, words):
    counts = np.asarray(counts)
    words = np.asarray(words)
    if counts.shape != words.shape or len(counts) == 0:
        raise MeasurementError("counts and words differ in length")
    bad = words < 0
    return int(np.sum(np.abs(counts - words)[~bad]) + np.sum(bad))


# phase error

def phase_errors(cycles, words, ratio):
    """Phase error of each divided edge in oscillator periods.

    The ideal edge lies at the reference edge plus a lock offset plus q[n] T, where
    T is the reference period over N and q[n] is the running sum of (word - N)
    over the intervals before it. The mean over the cycles given is removed, so
    the offset and the constant of q drop out. words[n] sets the interval from
    the divided edge of cycle n to that of cycle n + 1.
    """
    if any(cycle is None for cycle in cycles):
        raise MeasurementError("a reference edge has no divided edge")
    if len(words) != len(cycles) - 1:
        raise MeasurementError(f"{len(words)} words for {len(cycles)} cycles")
    if np.any(np.asarray(words) < 0):
        raise MeasurementError("an unsettled modulus word")
    reference = np.array([cycle.reference for cycle in cycles])
    divided = np.array([cycle.divided for cycle in cycles])
    period = np.mean(np.diff(reference)) / ratio
    q = np.concatenate(([0.0], np.cumsum(np.asarray(words, dtype=float) - ratio)))
    raw = (divided - reference) / period - q
    return raw - np.mean(raw)


def largest_magnitude(values):
    values = np.asarray(values, dtype=float)
    if len(values) == 0:
        raise MeasurementError("no values")
    return float(np.max(np.abs(values)))


def cycle_slips(errors, limit=0.5):
    """Steps of more than half a period between successive phase errors."""
    return int(np.sum(np.abs(np.diff(errors)) > limit))


# supply power

def supply_power(time, current, start, stop, voltage):
    """Mean power delivered by a supply source between start and stop. ngspice
    gives a source's current into its positive node, so a source that
    delivers power has a negative current."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if start >= stop or start < time[0] or stop > time[-1]:
        raise MeasurementError("power window outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate((np.interp([start], time, current), current[inside], np.interp([stop], time, current)))
    power = -np.trapezoid(i, t) / (stop - start) * voltage
    if power <= 0:
        raise MeasurementError(f"supply delivers {power:.3g} W, check the source's sign")
    return power


# code check

def code_offsets(codes, intervals, dither, step, dither_step):
    """Captured code less the interval measured on the waveforms over the step.
    The dither delays the start, so it shortens the interval by
    dither * dither_step."""
    codes = np.asarray(codes, dtype=float)
    intervals = np.asarray(intervals, dtype=float)
    dither = np.asarray(dither, dtype=float)
    if not (codes.shape == intervals.shape == dither.shape) or len(codes) == 0:
        raise MeasurementError("codes, intervals and dither words differ in length")
    if step <= 0:
        raise MeasurementError("TDC step must be positive")
    return codes - (intervals - dither * dither_step) / step


def code_check_errors(offsets, latency, tolerance=1.0):
    """Cycles whose code offset is more than tolerance codes from the latency,
    the mean offset in codes."""
    offsets = np.asarray(offsets, dtype=float)
    if len(offsets) == 0:
        raise MeasurementError("no code offsets")
    return int(np.sum(np.abs(offsets - latency) > tolerance))


# cosim.log

LOG_FIELDS = ("cycle", "code", "q", "e", "dac", "lock", "done", "start")


def read_cosim_log(path):
    """Conversions logged by the cosimulation wrapper, by cycle. Times in
    seconds, e in TDC codes."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasurementError(f"{path}: {error}")
    entries = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != len(LOG_FIELDS):
            raise MeasurementError(f"{path}:{number}: unreadable line {line!r}")
        try:
            cycle, code = int(fields[0]), int(fields[1])
            q, e = float(fields[2]), float(fields[3])
            dac, lock, done = int(fields[4]), int(fields[5]), int(fields[6])
            start = float(fields[7]) * 1e-9
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}")
        if cycle in entries or not np.isfinite(e) or not 0 <= dac <= 1023:
            raise MeasurementError(f"{path}:{number}: bad entry {line!r}")
        entries[cycle] = dict(cycle=cycle, code=code, q=q, e=e, dac=dac, lock=lock, done=done, start=start)
    if not entries:
        raise MeasurementError(f"{path} holds no conversion")
    return entries


# correction after a phase step

def correction_ok(entries, errors, dac_start, sign, visible=2.0, fall=1.0):
    """1 when the loop answers a phase step of the given sign as its
    proportional path must, else 0.

    entries are the logged conversions after the step in order, each with e
    (codes), dac (the word after that conversion) and done. errors holds the
    error in codes of every conversion of the run in order, the logged ones
    first and then those whose DAC word came after the run ended. The run
    passes when every logged conversion is done, the first error has the
    step's sign and at least visible codes, every logged error of at least
    visible codes has the DAC word on the side of dac_start that its sign asks
    for (a positive e, a late divided edge, asks for a higher word), and the
    mean |error| of the last three conversions lies at least fall codes below
    that of the first three.
    """
    if sign not in (-1, 1):
        raise MeasurementError(f"step sign {sign} is not +1 or -1")
    errors = np.asarray(errors, dtype=float)
    if len(entries) < 1 or len(errors) < 6 or len(errors) < len(entries) or not np.all(np.isfinite(errors)):
        raise MeasurementError(f"{len(entries)} logged conversions and {len(errors)} errors, at least 1 and 6")
    logged = np.array([entry["e"] for entry in entries], dtype=float)
    words = np.array([entry["dac"] for entry in entries], dtype=float)
    if not all(entry["done"] for entry in entries):
        return 0
    if np.sign(logged[0]) != sign or abs(logged[0]) < visible:
        return 0
    large = np.abs(logged) >= visible
    if np.any(np.sign(words[large] - dac_start) != np.sign(logged[large])):
        return 0
    magnitude = np.abs(errors)
    return int(np.mean(magnitude[-3:]) <= np.mean(magnitude[:3]) - fall)


def referred_errors(intervals, phases, period, step, logged):
    """Phase error of every conversion in TDC codes from the waveforms: the
    interval less q[n] periods over the step, moved by the median offset from
    the logic's own errors of the conversions that were logged (the first
    len(logged))."""
    intervals = np.asarray(intervals, dtype=float)
    phases = np.asarray(phases, dtype=float)
    logged = np.asarray(logged, dtype=float)
    if intervals.shape != phases.shape or len(logged) == 0 or len(logged) > len(intervals):
        raise MeasurementError(f"{len(intervals)} intervals, {len(phases)} phase words, {len(logged)} logged errors")
    if step <= 0 or period <= 0:
        raise MeasurementError("step and period must be positive")
    raw = (intervals - phases * period) / step
    return raw + float(np.median(logged - raw[:len(logged)]))


def running_phase(first, words, ratio):
    """Phase word q of each divided edge in periods, from the first and the
    modulus words of the intervals between them."""
    words = np.asarray(words, dtype=float)
    if np.any(words < 0):
        raise MeasurementError("an unsettled modulus word")
    return first + np.concatenate(([0.0], np.cumsum(words - ratio)))


# settling run

def absolute_errors(cycles, phases, lock_interval, period):
    """Phase error of each divided edge in seconds, its interval from the
    reference edge less the lock interval and q[n] oscillator periods. A late
    divided edge gives a positive error."""
    if any(cycle is None for cycle in cycles):
        raise MeasurementError("a reference edge has no divided edge")
    phases = np.asarray(phases, dtype=float)
    if len(phases) != len(cycles) or len(cycles) == 0:
        raise MeasurementError(f"{len(phases)} phase words for {len(cycles)} cycles")
    if not np.all(np.isfinite(phases)) or not (np.isfinite(lock_interval) and period > 0):
        raise MeasurementError("phase words, lock interval or period not usable")
    intervals = np.array([cycle.divided - cycle.reference for cycle in cycles])
    return intervals - lock_interval - phases * period


def held_window(entries, threshold, needed):
    """First cycle of the first run of needed successive conversions that are
    done and within threshold codes, or None. entries are cosim.log entries in
    cycle order."""
    if threshold <= 0 or needed < 1:
        raise MeasurementError("threshold and count must be positive")
    run, first, previous = 0, None, None
    for entry in entries:
        if previous is not None and entry["cycle"] != previous + 1:
            raise MeasurementError(f"cosim.log jumps from cycle {previous} to {entry['cycle']}")
        previous = entry["cycle"]
        if entry["done"] and abs(entry["e"]) <= threshold:
            if run == 0:
                first = entry["cycle"]
            run += 1
            if run == needed:
                return first
        else:
            run = 0
    return None


def settling_time(errors, threshold, cycle_time):
    """Time from the first error to the point where |error| last falls to the
    threshold, interpolated linearly between reference cycles. Zero when no
    error exceeds it. An error still above it at the last cycle fails."""
    magnitude = np.abs(np.asarray(errors, dtype=float))
    if len(magnitude) < 2 or not np.all(np.isfinite(magnitude)):
        raise MeasurementError("at least two finite errors are needed")
    if threshold <= 0 or cycle_time <= 0:
        raise MeasurementError("threshold and cycle time must be positive")
    above = np.nonzero(magnitude > threshold)[0]
    if len(above) == 0:
        return 0.0
    last = above[-1]
    if last == len(magnitude) - 1:
        raise MeasurementError("the error is still above the threshold at the last cycle")
    fraction = (magnitude[last] - threshold) / (magnitude[last] - magnitude[last + 1])
    return float((last + fraction) * cycle_time)


def difference_pct(value, reference):
    """value less reference, as a percentage of reference."""
    if not (np.isfinite(value) and np.isfinite(reference)) or reference <= 0:
        raise MeasurementError(f"cannot compare {value} with {reference}")
    return float(100 * (value - reference) / reference)


# rows in the output of signoff sim

ROW_STATES = ("met", "missed", "not measured")


def signoff_rows(text, expected):
    """Status and detail of each row that signoff printed, by row name. Every
    expected row must be there, and a row line that can't be read fails."""
    rows = {}
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        name, _, rest = line[4:].partition(", ")
        state = next((state for state in ROW_STATES if rest.startswith(state)), None)
        if not name or state is None or ": " not in rest:
            raise MeasurementError(f"unread row line: {line}")
        rows[name] = (state, rest.split(": ", 1)[1])
    missing = [name for name in expected if name not in rows]
    if missing:
        raise MeasurementError(f"no result for row {', '.join(missing)}")
    return rows
