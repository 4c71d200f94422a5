import math

import numpy as np

BOLTZMANN = 1.380649e-23
BAND_BITS = 5


class MeasurementError(ValueError):
    pass


def _positive(value, name):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise MeasurementError(f'{name} must be positive and finite, got {value!r}')
    return value


def _vector(values, name, length=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError(f'{name} must be a non-empty vector of finite numbers')
    if length is not None and values.size != length:
        raise MeasurementError(f'{name} needs {length} values, got {values.size}')
    return values


# band bank

def bit_bands(bits=BAND_BITS):
    return [1 << k for k in range(bits)]


def bank_weights(shares):
    """Interaction r and bit capacitances c (adding up to one) of a bank whose
    period step is (1 - r) C + r C^2 of the full bank's, for C the sum of the
    switched bits' c. shares are the single bits' measured steps."""
    shares = _vector(shares, 'bit shares')
    if np.any(shares <= 0) or np.any(shares >= 1):
        raise MeasurementError(f'bit shares {shares.round(4).tolist()} must lie between 0 and 1')

    def capacitances(r):
        return 2 * shares / ((1 - r) + np.sqrt((1 - r) ** 2 + 4 * r * shares))

    low, high = -0.5, 0.5
    if not capacitances(low).sum() <= 1 <= capacitances(high).sum():
        raise MeasurementError(f'bit shares adding up to {shares.sum():.3f} are too far from additive')
    for _ in range(60):
        middle = 0.5 * (low + high)
        if capacitances(middle).sum() > 1:
            high = middle
        else:
            low = middle
    r = 0.5 * (low + high)
    return r, capacitances(r)


def fit_bank(simulated, codes, bits=BAND_BITS):
    """Every band at the given codes from the empty bank, the full bank and each
    bit alone.

    simulated maps (band, code) to Hz. The empty and full banks are needed at
    every code, and each bit alone at the same two or more codes. The period
    step of a band from the empty bank is (1 - r) C + r C^2 times the full
    bank's, C being the sum of its bits' capacitances (bank_weights). r and the
    capacitances are interpolated linearly in code between the codes where the
    bits were run, and held beyond them.
    """
    full = (1 << bits) - 1
    codes = sorted(int(code) for code in codes)
    if len(codes) < 2 or len(set(codes)) != len(codes):
        raise MeasurementError(f'need two or more distinct codes, got {codes}')
    for key, hz in simulated.items():
        _positive(hz, f'frequency at band and code {key}')
    for band in (0, full):
        missing = [code for code in codes if (band, code) not in simulated]
        if missing:
            raise MeasurementError(f'band {band} not simulated at codes {missing}')

    base = np.array([1 / simulated[0, code] for code in codes])
    span = np.array([1 / simulated[full, code] for code in codes]) - base
    if np.any(span <= 0):
        raise MeasurementError('the full bank does not slow the ring at every code')

    runs = sorted(code for band, code in simulated if band == 1)
    for bit in bit_bands(bits):
        found = sorted(code for band, code in simulated if band == bit)
        if found != runs or len(runs) < 2:
            raise MeasurementError(f'band {bit} run at codes {found}, the bits need the same two or more')
    interaction, capacitance = [], []
    for code in runs:
        step = 1 / simulated[full, code] - 1 / simulated[0, code]
        shares = [(1 / simulated[bit, code] - 1 / simulated[0, code]) / step for bit in bit_bands(bits)]
        r, c = bank_weights(shares)
        interaction.append(r)
        capacitance.append(c)
    interaction = np.interp(codes, runs, interaction)
    capacitance = np.array([np.interp(codes, runs, [c[k] for c in capacitance]) for k in range(bits)])

    table, fitted = [], []
    for band in range(full + 1):
        switched = sum((capacitance[k] for k in range(bits) if band >> k & 1), np.zeros(len(codes)))
        weight = (1 - interaction) * switched + interaction * switched ** 2
        row = []
        for index, code in enumerate(codes):
            if (band, code) in simulated:
                row.append(float(simulated[band, code]))
            else:
                row.append(float(1 / (base[index] + span[index] * weight[index])))
                fitted.append([band, code])
        table.append(row)
    return table, fitted


def fit_error_pct(table, codes, checks):
    """Largest error of the fitted table against held-out runs, in percent."""
    if not checks:
        raise MeasurementError('no held-out point to check the fit against')
    errors = []
    for (band, code), hz in checks.items():
        if code not in codes:
            raise MeasurementError(f'held-out code {code} is not a table code')
        fitted = table[band][list(codes).index(code)]
        errors.append(100 * (fitted / _positive(hz, 'held-out frequency') - 1))
    return max(errors, key=abs)


def held_row(row, codes, checks):
    """The held-out band's row with its runs in place and every fitted point divided by the fit's
    error at the runs, taken linearly in code between them and held beyond. The fit misses a band
    by about the same share at neighbouring codes, so runs dropped into a fitted row alone would
    put kinks into its slope where the two meet.

    checks maps each held-out code of the band to its run in Hz."""
    row = _vector(row, 'fitted row', len(codes))
    if not checks:
        raise MeasurementError('no held-out run to correct the row with')
    held = sorted(checks)
    for code in held:
        if code not in codes:
            raise MeasurementError(f'held-out code {code} is not a table code')
    errors = [row[list(codes).index(code)] / _positive(checks[code], 'held-out frequency') - 1 for code in held]
    corrected = row / (1 + np.interp(codes, held, errors))
    for code in held:
        corrected[list(codes).index(code)] = checks[code]
    return [float(value) for value in corrected]


def band_for(table, codes, target_hz, low=320, high=700):
    """Band whose linear prediction of the target code lies nearest mid-code
    within the accepted codes, and that code."""
    middle = 0.5 * (low + high)
    best = None
    for band, row in enumerate(table):
        row = np.asarray(row, dtype=float)
        if np.any(np.diff(row) <= 0):
            raise MeasurementError(f'band {band}: frequency does not rise with code')
        if not row[0] <= target_hz <= row[-1]:
            continue
        code = float(np.interp(target_hz, row, codes))
        if low <= code <= high and (best is None or abs(code - middle) < abs(best[1] - middle)):
            best = (band, code)
    if best is None:
        raise MeasurementError(f'no band reaches {target_hz:.4g} Hz within codes {low} to {high}')
    return best


def slope_hz_per_code(row, codes, code, span=128):
    """Secant of the table over the codes span either side, as calibration takes it."""
    low, high = max(code - span, codes[0]), min(code + span, codes[-1])
    return float((np.interp(high, codes, row) - np.interp(low, codes, row)) / (high - low))


# dac gain in lock

def local_gain_ratio(current, code, span=128, local=16):
    """Median one-code step of the DAC within local codes either side of code, over the
    secant across span codes either side, the slope that calibration takes.

    current maps each code to the DAC's output current. The median passes over a
    segment carry or two, so a DAC whose segments are too weak shows the slope
    of its binary LSBs against its smaller secant.
    """
    low, high = max(code - span, 0), min(code + span, 1023)
    missing = [k for k in [low, high] + list(range(code - local, code + local + 1)) if k not in current]
    if missing:
        raise MeasurementError(f'DAC current missing at codes {missing[:4]}')
    secant = (current[high] - current[low]) / (high - low)
    if not secant > 0:
        raise MeasurementError(f'the DAC current does not rise from code {low} to {high}')
    steps = [current[k + 1] - current[k] for k in range(code - local, code + local)]
    return float(np.median(steps) / secant)


# dac step

def step_tau(edges, step_time, before, after):
    """First-order time constant of a frequency step from rising-edge times.

    A line through the edges within before = (start, end) and another through
    those within after give the old and new frequency and phase. The lag of
    the new phase behind a step at step_time, divided by the change of
    frequency, is the time constant, any pure delay included.
    """
    edges = _vector(edges, 'edges')
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError('edge times do not increase')
    lines = []
    for start, end in (before, after):
        inside = np.nonzero((edges >= start) & (edges <= end))[0]
        if inside.size < 3:
            raise MeasurementError(f'{inside.size} edges between {start:.4g} and {end:.4g} s, need 3')
        lines.append(np.polyfit(edges[inside], inside.astype(float), 1))
    (old, old_phase), (new, new_phase) = lines
    if not before[1] <= step_time <= after[0]:
        raise MeasurementError('the step must lie between the two windows')
    if abs(new / old - 1) < 1e-3:
        raise MeasurementError('the step does not change the frequency')
    return float((new_phase - old_phase) / (old - new) - step_time)


def settle_time(time, value, start, tolerance):
    """Time from start until value stays within tolerance of its last value,
    as a share of that value. The run must end well after it settles."""
    time = _vector(time, 'time')
    value = _vector(value, 'value', time.size)
    if np.any(np.diff(time) <= 0):
        raise MeasurementError('time does not increase')
    final = value[-1]
    if final == 0:
        raise MeasurementError('the value settles at zero')
    outside = np.nonzero((np.abs(value - final) > tolerance * abs(final)) & (time >= start))[0]
    if outside.size == 0:
        raise MeasurementError('the value never leaves its final band after the start')
    settled = time[min(outside[-1] + 1, time.size - 1)]
    if settled - start > 0.8 * (time[-1] - start):
        raise MeasurementError('the run ends before the value has stayed settled')
    return float(settled - start)


# impulse sensitivity

def kick_shifts(reference, kicked, kicks, settle=2):
    """Time shift of the kicked run's edges caused by each kick.

    reference and kicked hold rising-edge times of the same node in runs
    without and with kicks. A kick's shift is the change of the edge offset
    from the last edge before the kick to the edge settle periods after it.
    Returns the phase of each kick within its reference period (0 to 1) and
    its shift in seconds (positive delays the edges).
    """
    reference = _vector(reference, 'reference edges')
    kicked = _vector(kicked, 'kicked edges')
    kicks = _vector(kicks, 'kick times')
    count = min(reference.size, kicked.size)
    offset = kicked[:count] - reference[:count]
    period = float(np.median(np.diff(reference)))
    if np.any(np.abs(offset) > 0.25 * period):
        raise MeasurementError('the kicked run slipped a period against the reference')
    phases, shifts = [], []
    for previous, kick in zip(np.concatenate(([-np.inf], kicks[:-1])), kicks):
        index = int(np.searchsorted(reference, kick)) - 1
        later = index + 1 + settle
        if index < 1 or later >= count:
            raise MeasurementError(f'kick at {kick:.4g} s has no edges around it')
        if reference[index - 1] < previous:
            raise MeasurementError(f'kick at {kick:.4g} s follows the last one too closely')
        phases.append((kick - reference[index]) / (reference[index + 1] - reference[index]))
        shifts.append(offset[later] - offset[index])
    return np.array(phases), np.array(shifts)


def periodic(phases, values, grid):
    """Linear interpolation of samples over one period (phases 0 to 1)."""
    phases = _vector(phases, 'phases')
    values = _vector(values, 'values', phases.size)
    if np.any((phases < 0) | (phases >= 1)):
        raise MeasurementError('phases must lie in [0, 1)')
    order = np.argsort(phases)
    return np.interp(grid, phases[order], values[order], period=1.0)


def fit_white_flicker(frequency, psd):
    """White level W and flicker coefficient K of psd = W + K / f, by least
    squares on the relative error."""
    frequency = _vector(frequency, 'frequency')
    psd = _vector(psd, 'psd', frequency.size)
    if frequency.size < 3 or np.any(frequency <= 0) or np.any(psd <= 0):
        raise MeasurementError('need three or more positive frequencies and densities')
    design = np.column_stack([np.ones_like(frequency), 1 / frequency]) / psd[:, None]
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones_like(psd), rcond=None)
    if white <= 0:
        raise MeasurementError(f'no white floor in the noise (W = {white:.3g})')
    return float(white), float(max(flicker, 0.0))


def ring_noise(isf_phases, isf, noise_phases, white, flicker, period, stages=3):
    """Period jitter and flicker corner of a ring from one stage's sensitivity.

    isf is the time shift per charge (s/C) injected at one ring node, at phases
    0 to 1 of the period. white (A^2/Hz) and flicker (A^2, the K of K / f) are
    the one-sided current noise into that node at the bias points at
    noise_phases. The other stages are taken as equal and uncorrelated.

    Each node adds the variance integral of isf^2 white / 2 over one period.
    The flicker corner is where the frequency noise that flicker gives through
    the mean of isf sqrt(flicker) meets the white part.
    """
    period = _positive(period, 'period')
    noise_phases = _vector(noise_phases, 'noise phases')
    white = _vector(white, 'white noise', noise_phases.size)
    flicker = _vector(flicker, 'flicker noise', noise_phases.size)
    if np.any(white < 0) or np.any(flicker < 0):
        raise MeasurementError('noise densities must not be negative')
    grid = (np.arange(720) + 0.5) / 720
    sensitivity = periodic(isf_phases, isf, grid)
    density = periodic(noise_phases, white, grid)
    coefficient = periodic(noise_phases, flicker, grid)

    white_rate = np.mean(sensitivity ** 2 * density)
    variance = stages * 0.5 * white_rate * period
    flicker_rate = np.mean(sensitivity * np.sqrt(coefficient)) ** 2
    if white_rate <= 0:
        raise MeasurementError('the ring shows no white noise')
    return float(math.sqrt(variance)), float(flicker_rate / white_rate)


def dac_frequency_noise(code_noise, kdco):
    """One-sided frequency noise (Hz^2/Hz) from DAC noise in codes^2/Hz."""
    return _positive(kdco, 'Kdco') ** 2 * _positive(code_noise, 'code noise')


# tdc

def comparator_noise(node_capacitance, vdd, step, temperature_c):
    """Time noise of one comparator decision, estimated from the kT/C noise
    of both interpolated nodes, doubled in power for the comparator's own
    input pair, over the slope of the node pair."""
    capacitance = _positive(node_capacitance, 'node capacitance')
    kelvin = _positive(temperature_c + 273.15, 'temperature')
    voltage = math.sqrt(2 * 2 * BOLTZMANN * kelvin / capacitance)
    slope = _positive(vdd, 'vdd') / (4 * _positive(step, 'step'))
    return voltage / slope


# parameter file

SCALARS = {'dco': ('step_tau_s', 'period_jitter_s', 'flicker_corner_hz', 'dac_freq_noise_hz2_per_hz'),
           'divider': ('delay_s',),
           'tdc': ('step_s', 'latency_s', 'dither_step_s', 'noise_s', 'range_s'),
           'bias': ('settle_s',)}
SIGNED = {('tdc', 'latency_s'), ('tdc', 'dither_step_s')}


def check_params(params):
    """Raise on any value of the model parameter file that is missing, null,
    not finite, of the wrong sign or of the wrong shape."""
    def number(value, name, signed=False):
        if value is None or isinstance(value, bool) or not isinstance(value, (int, float)):
            raise MeasurementError(f'{name} missing or not a number ({value!r})')
        if not math.isfinite(value) or (not signed and value <= 0):
            raise MeasurementError(f'{name} = {value} is not allowed')

    for key in ('corner', 'netlist'):
        if not isinstance(params.get(key), str):
            raise MeasurementError(f'{key} missing')
    number(params.get('vdd'), 'vdd')
    number(params.get('temp'), 'temp', signed=True)
    for group, names in SCALARS.items():
        if not isinstance(params.get(group), dict):
            raise MeasurementError(f'group {group} missing')
        for name in names:
            number(params[group].get(name), f'{group}.{name}', (group, name) in SIGNED)

    dco = params['dco']
    bands, codes, table = dco.get('bands'), dco.get('codes'), dco.get('f_hz')
    if not isinstance(bands, list) or not bands or sorted(set(bands)) != bands or not 0 <= bands[0] <= bands[-1] <= 31:
        raise MeasurementError('dco.bands must rise within 0 to 31')
    if not isinstance(codes, list) or len(codes) < 2 or sorted(set(codes)) != codes or not 0 <= codes[0] <= codes[-1] <= 1023:
        raise MeasurementError('dco.codes must rise within 0 to 1023')
    if not isinstance(table, list) or len(table) != len(bands) or any(
            not isinstance(row, list) or len(row) != len(codes) for row in table):
        raise MeasurementError('dco.f_hz must hold a row of codes for each band')
    for row in table:
        for value in row:
            number(value, 'dco.f_hz')
    fitted = dco.get('fitted')
    if not isinstance(fitted, list) or any(
            not isinstance(point, list) or len(point) != 2 or point[0] not in bands or point[1] not in codes
            for point in fitted):
        raise MeasurementError('dco.fitted must list [band, code] points of the table')

    transitions = params['tdc'].get('transitions_s')
    if not isinstance(transitions, list) or len(transitions) != 24:
        raise MeasurementError('tdc.transitions_s needs 24 values')
    for value in transitions:
        number(value, 'tdc.transitions_s', signed=True)
    if any(b <= a for a, b in zip(transitions, transitions[1:])):
        raise MeasurementError('tdc.transitions_s must rise')
