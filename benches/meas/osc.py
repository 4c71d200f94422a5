import numpy as np

DAC_CODES = 1024
CAL_LOW = 320
CAL_HIGH = 700
MID_CODE = (DAC_CODES - 1) / 2


class TooFewEdges(ValueError):
    pass


def read_wrdata(path, columns):
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * columns:
                raise ValueError(f'{path}:{number}: expected {2 * columns} fields, got {len(fields)}')
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise ValueError(f'{path}:{number}: {error}') from None
    if len(rows) < 2:
        raise ValueError(f'{path}: no waveform')
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f'{path}: time does not increase')
    return time, [data[:, 2 * k + 1] for k in range(columns)]


def rising_crossings(time, value, level):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise ValueError('time and value must be equal vectors of two or more points')
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError('waveform holds a non-finite value')
    below = value[:-1] < level
    above = value[1:] >= level
    index = np.nonzero(below & above)[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def frequency_mhz(time, value, level, skip=3, periods=6):
    edges = rising_crossings(time, value, level)
    if edges.size < skip + periods + 1:
        raise TooFewEdges(f'{edges.size} rising edges, need {skip + periods + 1}')
    edges = edges[skip:]
    return (edges.size - 1) / (edges[-1] - edges[0]) / 1e6


def mean_over_periods(time, value, level, signal, skip=3):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    edges = rising_crossings(time, value, level)[skip:]
    if edges.size < 2:
        raise ValueError('too few edges to average over')
    start, stop = edges[0], edges[-1]
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    s = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return float(np.sum((s[1:] + s[:-1]) / 2 * np.diff(t)) / (stop - start))


def mean_between(time, signal, start, stop):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not stop > start or start < time[0] or stop > time[-1]:
        raise ValueError(f'no span from {start:.4g} to {stop:.4g} s in the waveform')
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    s = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return float(np.sum((s[1:] + s[:-1]) / 2 * np.diff(t)) / (stop - start))


def band_range(points, low=0, high=DAC_CODES - 1):
    chosen = [mhz for code, mhz in points.items() if low <= code <= high]
    if not chosen:
        raise ValueError(f'no code between {low} and {high}')
    return min(chosen), max(chosen)


# overlap of two (low, high) ranges as a share of the wider one
def overlap_pct(first, second):
    for low, high in (first, second):
        if not high > low:
            raise ValueError(f'empty range {low} to {high}')
    shared = min(first[1], second[1]) - max(first[0], second[0])
    wider = max(first[1] - first[0], second[1] - second[0])
    return 100 * shared / wider


def plan_figures(table, low=0, high=DAC_CODES - 1):
    bands = sorted(table)
    if len(bands) < 2 or bands != list(range(bands[0], bands[-1] + 1)):
        raise ValueError(f'bands must be consecutive, got {bands}')
    ranges = {band: band_range(table[band], low, high) for band in bands}
    overlaps = [overlap_pct(ranges[band], ranges[band + 1]) for band in bands[:-1]]
    return (min(low_mhz for low_mhz, _ in ranges.values()),
            max(high_mhz for _, high_mhz in ranges.values()),
            min(overlaps))


def predicted_code(points, target_mhz):
    codes = sorted(points)
    if len(codes) < 2:
        raise ValueError('a band needs two or more codes')
    mhz = [points[code] for code in codes]
    if any(b <= a for a, b in zip(mhz, mhz[1:])):
        raise ValueError(f'frequency does not rise with code: {mhz}')

    # linear between neighbouring codes, extrapolated past the ends
    k = 0
    while k < len(codes) - 2 and target_mhz > mhz[k + 1]:
        k += 1
    slope = (mhz[k + 1] - mhz[k]) / (codes[k + 1] - codes[k])
    return codes[k] + (target_mhz - mhz[k]) / slope


def choose_band(table, target_mhz):
    candidates = []
    for band, points in table.items():
        code = predicted_code(points, target_mhz)
        if CAL_LOW <= code <= CAL_HIGH:
            candidates.append((abs(code - MID_CODE), band))
    if not candidates:
        raise ValueError(f'no band reaches {target_mhz} MHz between codes {CAL_LOW} and {CAL_HIGH}')
    return min(candidates)[1]


def bracket(points, code):
    codes = sorted(points)
    if len(codes) < 2:
        raise ValueError('a band needs two or more codes')
    for k in range(len(codes) - 1):
        if code <= codes[k + 1]:
            return codes[k], codes[k + 1]
    return codes[-2], codes[-1]


def kdco_khz_per_code(points, target_mhz):
    low, high = bracket(points, predicted_code(points, target_mhz))
    return (points[high] - points[low]) / (high - low) * 1e3


def interpolate(points, code):
    low, high = bracket(points, code)
    share = (code - low) / (high - low)
    return points[low] + share * (points[high] - points[low])


# Calibration may have run at any of the conditions, so the drift is the whole spread.
def drift_pct(frequencies):
    frequencies = list(frequencies)
    if len(frequencies) < 2:
        raise ValueError('drift needs two or more frequencies')
    if min(frequencies) <= 0:
        raise ValueError('frequencies must be positive')
    return 100 * (max(frequencies) / min(frequencies) - 1)


def room_up_pct(points):
    for code in (CAL_HIGH, DAC_CODES - 1):
        if code not in points:
            raise ValueError(f'code {code} missing')
    return 100 * (points[DAC_CODES - 1] / points[CAL_HIGH] - 1)


def room_down_pct(points):
    for code in (0, CAL_LOW):
        if code not in points:
            raise ValueError(f'code {code} missing')
    return 100 * (1 - points[0] / points[CAL_LOW])


# DAC steps

def step_codes(step, middle=DAC_CODES // 2):
    if not 0 < step < DAC_CODES:
        raise ValueError(f'step {step} outside the DAC')
    low = middle - (step + 1) // 2
    if low < 0 or low + step >= DAC_CODES:
        raise ValueError(f'step {step} around {middle} leaves the DAC')
    return low, low + step


def window_mhz(edges, start, periods):
    edges = np.asarray(edges, dtype=float)
    if periods < 1:
        raise ValueError('a window needs one or more periods')
    first = int(np.searchsorted(edges, start))
    if first + periods >= edges.size:
        raise TooFewEdges(f'{edges.size - first} edges after {start:.4g} s, need {periods + 1}')
    return periods / (edges[first + periods] - edges[first]) / 1e6


# The settled frequency is read from a run held at the new code over the same window,
# because the ring itself still drifts slowly after its start.
def settle_pct(step_edges, settled_edges, start, periods):
    return 100 * (window_mhz(step_edges, start, periods) / window_mhz(settled_edges, start, periods) - 1)


def overshoot_ratio(step_edges, new_edges, old_edges, step_time, stop, periods):
    change = window_mhz(new_edges, step_time, periods) - window_mhz(old_edges, step_time, periods)
    if change == 0:
        raise ValueError('the step does not change the frequency')
    step_edges = np.asarray(step_edges, dtype=float)
    starts = step_edges[(step_edges >= step_time) & (step_edges < stop)]
    if starts.size == 0:
        raise TooFewEdges('no edge between the step and the end of the window')
    beyond = [np.sign(change) * (window_mhz(step_edges, start, periods) - window_mhz(new_edges, start, periods))
              for start in starts]
    return max(0.0, max(beyond)) / abs(change)


def largest_magnitude(values):
    values = list(values)
    if not values:
        raise ValueError('nothing to pick from')
    return max(abs(value) for value in values)


# device voltages

MOS_MODELS = ('sky130_fd_pr__nfet_01v8', 'sky130_fd_pr__pfet_01v8', 'sky130_fd_pr__nfet_01v8_lvt')


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith('+') and lines:
            lines[-1] += ' ' + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_devices(text):
    """Ports and MOS terminals (drain, gate, source, body) of the first subcircuit in a netlist."""
    ports, devices = None, []
    for line in joined_lines(text):
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == '.subckt':
            ports = fields[2:]
        elif ports is not None and fields[0].lower() == '.ends':
            break
        elif ports is not None and fields[0][0] in 'xX':
            if len(fields) > 5 and fields[5] in MOS_MODELS:
                devices.append((fields[0], fields[1:5]))
    if ports is None:
        raise ValueError('no subcircuit in the netlist')
    if not devices:
        raise ValueError('no MOS device in the subcircuit')
    return ports, devices


def largest_device_voltage(waves, devices):
    """Largest voltage between any two terminals of any device over the waveforms given."""
    worst, name = None, None
    for device, nets in devices:
        try:
            values = [np.asarray(waves[net], dtype=float) for net in nets]
        except KeyError as error:
            raise ValueError(f'{device}: no waveform for net {error}') from None
        stack = np.vstack(values)
        if not np.all(np.isfinite(stack)):
            raise ValueError(f'{device}: waveform holds a non-finite value')
        span = float(np.max(stack.max(axis=0) - stack.min(axis=0)))
        if worst is None or span > worst:
            worst, name = span, device
    if worst is None:
        raise ValueError('no device to judge')
    return worst, name


def edges_mhz(edges, skip, periods):
    """Mean frequency over every whole period after the skipped edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < skip + periods + 1:
        raise TooFewEdges(f'{edges.size} rising edges, need {skip + periods + 1}')
    edges = edges[skip:]
    return (edges.size - 1) / (edges[-1] - edges[0]) / 1e6
