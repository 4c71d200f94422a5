import argparse
import json
import math
import os
import resource
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dac  # noqa: E402
import osc  # noqa: E402
import tdc  # noqa: E402
from meas import blocks  # noqa: E402
from meas import osc as osc_meas  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TARGET_HZ = 1.2e9
REFERENCE_HZ = 100e6

# dco table
CODES = [0, 128, 320, 512, 700, 895, 1023]
# The single bits at 512 as well cost five runs and moved no table entry by
# more than 0.75 % at tt, so the bits are run at the ends of the code range.
BIT_CODES = [0, 1023]
# The oscillator bench's guess runs about 15 % fast at code 1023, which left the
# first runs there too short and repeated them three times as long.
FIRST_GUESS = 0.8
EMPTY, FULL = 0, 31
HELD_CODES = (320, 700)

# impulse sensitivity
KICKS = 20
KICK_SPACING = 3
KICK_CHARGE = 1e-15
KICK_WIDTH = 20e-12
WARM_PERIODS = 8
ISF_STEPS = 100
KICK_NODE = 'xdco.xring.n1'
RING_NODES = ('xdco.xring.n1', 'xdco.xring.n2', 'xdco.osc')
BIAS_POINTS = 16
NOISE_SWEEP = 'dec 4 1k 100meg'

# dac step
STEP_SPAN = 64
STEP_AT = 5e-9
STEP_SETTLE = 4e-9
STEP_PERIODS = 8
STEP_EDGE = 50e-12
STEP_STEPS = 50

# divider and bias
DIVIDER_WORD = 12
DIVIDER_PERIODS = 3
BIAS_STOP = 6e-6
BIAS_EN_AT = 20e-9
BIAS_TOLERANCE = 0.01
STARVE_GATES = (560e-15, 140e-15)

# dac gain in lock, on the stored parameter file of the corner
DAC_LOOP_RATIO = 8.3
DAC_LOOP_SPAN = 128
DAC_LOOP_LOCAL = 16
STORED_PARAMS = os.path.join(ROOT, 'tests', 'cases', 'model', 'bench_{corner}.json')

# The revised line has no node capacitor. An interpolated node carries its wire
# estimate (3 fF), a comparator input (1.4 fF) and its string taps, about 5 fF.
TDC_NODE_CAPACITANCE = 5e-15


# KLU in every transient deck, which gave the same figures as the default solver at tt. Device
# bypass moved the ring's edges in the impulse sensitivity run, and KLU breaks .noise, so the
# noise decks keep the default solver (model note on KLU and bypass).
TRANSIENT = '.option method=trap klu'
NOISE = '.option method=trap'


class BenchError(RuntimeError):
    pass


def step(name):
    print(f'model bench: {name} ({cpu_seconds():.0f} CPU-s so far)', file=sys.stderr, flush=True)


# decks

def dco_netlist(header, netlist, band, code, vdd, extra='', sources=None, solver=None):
    lines = [f'.include {header}',
             f'.include {netlist}',
             f'.include {osc.STANDARD_CELLS}',
             f'.include {ROOT}/spice/dco.spice',
             solver or TRANSIENT,
             f'vvdd vdd 0 {vdd}',
             f'vvdco vdco 0 {vdd}',
             'vvss vss 0 0',
             f'ven_in en_in 0 {vdd}',
             'xen en_in vss vss vdd vdd en sky130_fd_sc_hd__buf_2']
    for name, level in osc.bits(band, 5, 'band'):
        lines.append(f'v{name}_in {name}_in 0 {vdd * level}')
        lines.append(f'x{name} {name}_in vss vss vdd vdd {name} sky130_fd_sc_hd__buf_2')
    for name, level in osc.bits(code, 10, 'dac'):
        source = (sources or {}).get(name, f'{vdd * (1 - level)}')
        lines.append(f'v{name}_in {name}_in 0 {source}')
        lines.append(f'x{name} {name}_in vss vss vdd vdd {name} sky130_fd_sc_hd__inv_1')
    ports = ' '.join(name for name, _ in osc.bits(0, 5, 'band') + osc.bits(0, 10, 'dac'))
    lines += ['vnoise_in noise_in 0 dc 0 ac 1',
              'rnoise_in noise_in 0 1k',
              'xbias vdd vss en ibias bias_core',
              f'xdco vdco vss en ibias {ports} ck dco',
              osc.LOADS,
              extra]
    return lines


def run_deck(path, lines, outputs=()):
    with open(path, 'w') as handle:
        handle.write('\n'.join(lines) + '\n')
    for output in outputs:
        if os.path.exists(output):
            os.remove(output)
    done = subprocess.run(['ngspice', '-b', path], capture_output=True, text=True, cwd=os.path.dirname(path))
    log = path.rsplit('.', 1)[0] + '.log'
    with open(log, 'w') as handle:
        handle.write(done.stdout + done.stderr)
    text = done.stdout + done.stderr
    if done.returncode != 0 or 'aborted' in text or 'too small' in text or 'rror' in text:
        raise BenchError(f'ngspice failed on {path}, see {log}')
    missing = [output for output in outputs if not os.path.exists(output)]
    if missing:
        raise BenchError(f'{path} wrote no {missing}')


def read_columns(path, count):
    time, values = osc_meas.read_wrdata(path, count)
    return time, values


# dco table

def estimate(results, band, code, process):
    """Frequency guess from the runs so far, for the time step of the next run."""
    if (band, code) in results:
        return results[band, code]
    known = sorted(c for b, c in results if b == EMPTY and (FULL, c) in results)
    if not known:
        return osc.estimate_mhz(band, code, process)
    fast = np.interp(code, known, [results[EMPTY, c] for c in known])
    slow = np.interp(code, known, [results[FULL, c] for c in known])
    return 1 / (1 / fast + (1 / slow - 1 / fast) * band / FULL)


def table_runs(folder, header, netlist, corner, points, results, tag, wide=False):
    vdd, temp, process = corner
    if wide:
        estimates = {point: FIRST_GUESS * osc.estimate_mhz(*point, process) for point in points}
    else:
        estimates = {point: estimate(results, *point, process) for point in points}
    runs = osc.static_runs(points, vdd, temp, process, estimates)

    # a run that ended before enough edges is repeated once, three times as long
    for attempt in ('', '_long'):
        found = osc.simulate(os.path.join(folder, tag + attempt), header, netlist, runs)
        short = []
        for run in runs:
            band = run.bands[0]
            point = (band, run.start)
            try:
                results[point] = osc.meas.edges_mhz(found[run.name, band][0], osc.SKIP, osc.PERIODS)
            except osc.meas.TooFewEdges:
                short.append(run._replace(stop=3 * run.stop))
        if not short:
            return
        runs = short
    raise BenchError(f'{tag}: too few edges at {[(run.bands[0], run.start) for run in runs]}')


def dco_table(folder, header, netlist, corner):
    results = {}
    table_runs(folder, header, netlist, corner, [(band, code) for band in (EMPTY, FULL) for code in BIT_CODES],
               results, 'ends', wide=True)
    points = [(band, code) for band in (EMPTY, FULL) for code in CODES if code not in BIT_CODES]
    points += [(bit, code) for bit in blocks.bit_bands() for code in BIT_CODES]
    table_runs(folder, header, netlist, corner, points, results, 'bits')
    simulated = {point: mhz * 1e6 for point, mhz in results.items()}
    table, fitted = blocks.fit_bank(simulated, CODES)

    # held-out check in the band for the target, or the nearest one not run
    band, _ = blocks.band_for(table, CODES, TARGET_HZ)
    run = [EMPTY, FULL] + blocks.bit_bands()
    check = min((b for b in range(FULL + 1) if b not in run), key=lambda b: (abs(b - band), b))
    held = [(check, code) for code in HELD_CODES]
    table_runs(folder, header, netlist, corner, held, results, 'held')
    checks = {point: results[point] * 1e6 for point in held}
    error = blocks.fit_error_pct(table, CODES, checks)
    table[check] = blocks.held_row(table[check], CODES, {code: hz for (_, code), hz in checks.items()})
    for point in held:
        fitted.remove(list(point))
    return table, fitted, error, len(results)


# dac step

def dac_step(folder, header, netlist, vdd, band, code, period):
    low, high = max(code - STEP_SPAN, 0), min(code + STEP_SPAN, 1023)
    toggled, sources = [], {}
    for (name, first), (_, second) in zip(osc.bits(low, 10, 'dac'), osc.bits(high, 10, 'dac')):
        if first != second:
            toggled.append(name)
            sources[name] = (f'pwl(0 {vdd * (1 - first)} {STEP_AT:.4g} {vdd * (1 - first)} '
                             f'{STEP_AT + STEP_EDGE:.4g} {vdd * (1 - second)})')
    lines = ['* model bench, dac step'] + dco_netlist(header, netlist, band, low, vdd, sources=sources)
    stop = STEP_AT + STEP_SETTLE + (STEP_PERIODS + 2) * period * 1.1
    max_step = period / 0.9 / STEP_STEPS
    data = os.path.join(folder, 'dac_step.txt')
    lines += [f'.ic ' + ' '.join(f'v({node})={value:.4g}' for node, value in osc.start_voltages(vdd).items()),
              '.control', 'set num_threads=1', f'save v(ck) ' + ' '.join(f'v({name})' for name in toggled),
              f'tran {max_step:.4g} {stop:.4g} 0 {max_step:.4g}',
              f'wrdata {data} v(ck) ' + ' '.join(f'v({name})' for name in toggled),
              '.endc', '.end']
    run_deck(os.path.join(folder, 'dac_step.sp'), lines, [data])
    time, (ck, *driven) = read_columns(data, 1 + len(toggled))
    edges = osc_meas.rising_crossings(time, ck, vdd / 2)
    crossings = []
    for wave in driven:
        found = np.concatenate([osc_meas.rising_crossings(time, wave, vdd / 2),
                                osc_meas.rising_crossings(time, -wave, -vdd / 2)])
        found = found[found > STEP_AT - 1e-9]
        if found.size != 1:
            raise BenchError(f'dac bit crosses {found.size} times in the step run')
        crossings.append(found[0])
    at = float(np.median(crossings))
    return blocks.step_tau(edges, at, (at - 5 * period, at), (at + STEP_SETTLE, time[-1]))


# impulse sensitivity and device noise of the ring

def kick_times(period):
    """One kick every KICK_SPACING periods, its phase advanced by the golden
    ratio each time so that the kicks spread over the period."""
    golden = (math.sqrt(5) - 1) / 2
    return [(WARM_PERIODS + KICK_SPACING * k + (k * golden) % 1) * period for k in range(KICKS)]


def kick_pwl(times, charge):
    peak = 2 * charge / KICK_WIDTH
    points = ['0 0']
    for at in times:
        points += [f'{at:.6e} 0', f'{at + KICK_WIDTH / 2:.6e} {peak:.6e}', f'{at + KICK_WIDTH:.6e} 0']
    return ' '.join(points)


def ring_isf(folder, header, netlist, vdd, band, code, period):
    kicks = kick_times(period)
    stop = kicks[-1] + (KICK_SPACING + 1) * period
    max_step = period / ISF_STEPS
    saves = ['ck'] + list(RING_NODES) + ['xdco.vbp', 'xdco.vbn']
    vectors = ' '.join(f'v({name})' for name in saves)
    reference = os.path.join(folder, 'isf_reference.txt')
    kicked = os.path.join(folder, 'isf_kicked.txt')
    extra = f'ikick 0 {KICK_NODE} pwl(0 0 1 0)'
    lines = ['* model bench, ring impulse sensitivity'] + dco_netlist(header, netlist, band, code, vdd, extra)
    lines += [f'.ic ' + ' '.join(f'v({node})={value:.4g}' for node, value in osc.start_voltages(vdd).items()),
              '.control', 'set num_threads=1', f'save {vectors}',
              f'tran {max_step:.4g} {stop:.4g} 0 {max_step:.4g}',
              f'wrdata {reference} {vectors}',
              f'alter @ikick[pwl] = [ {kick_pwl(kicks, KICK_CHARGE)} ]',
              f'tran {max_step:.4g} {stop:.4g} 0 {max_step:.4g}',
              f'wrdata {kicked} v(ck)',
              '.endc', '.end']
    run_deck(os.path.join(folder, 'isf.sp'), lines, [reference, kicked])

    time, waves = read_columns(reference, len(saves))
    edges = osc_meas.rising_crossings(time, waves[0], vdd / 2)
    kicked_time, (kicked_ck,) = read_columns(kicked, 1)
    kicked_edges = osc_meas.rising_crossings(kicked_time, kicked_ck, vdd / 2)
    phases, shifts = blocks.kick_shifts(edges, kicked_edges, kicks)

    # bias points over the last whole period before the first kick
    first = int(np.searchsorted(edges, kicks[0])) - 2
    start, end = edges[first], edges[first + 1]
    grid = (np.arange(BIAS_POINTS) + 0.5) / BIAS_POINTS
    instants = start + grid * (end - start)
    points = [{name: float(np.interp(at, time, wave)) for name, wave in zip(saves[1:], waves[1:])}
              for at in instants]
    measured = float(np.median(np.diff(edges[first:])))
    return phases, shifts / KICK_CHARGE, grid, points, measured


def ring_noise(folder, header, netlist, vdd, band, code, points):
    holds = {'vh1': RING_NODES[0], 'vh2': RING_NODES[1], 'vh3': RING_NODES[2],
             'vhp': 'xdco.vbp', 'vhn': 'xdco.vbn'}
    extra = '\n'.join([f'{source} {node} 0 0' for source, node in holds.items()] + ['hprobe probe 0 vh1 1'])
    lines = ['* model bench, ring device noise at the bias points of a period']
    lines += dco_netlist(header, netlist, band, code, vdd, extra, solver=NOISE)
    lines += ['.control', 'set num_threads=1']
    outputs = []
    for index, point in enumerate(points):
        output = os.path.join(folder, f'ring_noise{index}.txt')
        outputs.append(output)
        lines += [f'alter {source} dc={point[node]:.6g}' for source, node in holds.items()]
        lines += [f'noise v(probe) vnoise_in {NOISE_SWEEP}', 'setplot previous', f'wrdata {output} onoise_spectrum']
    lines += ['.endc', '.end']
    run_deck(os.path.join(folder, 'ring_noise.sp'), lines, outputs)
    white, flicker = [], []
    for output in outputs:
        frequency, (spectrum,) = read_columns(output, 1)
        found = blocks.fit_white_flicker(frequency, spectrum ** 2)
        white.append(found[0])
        flicker.append(found[1])
    return np.array(white), np.array(flicker)


def dac_noise(folder, header, netlist, vdd, band, code):
    """Noise of the starve biases referred to the DAC code, as the mean code
    that the PMOS and NMOS starve devices see."""
    low, high = max(code - 32, 0), min(code + 32, 1023)
    lines = ['* model bench, dac noise'] + dco_netlist(header, netlist, band, code, vdd, solver=NOISE)
    lines += ['.control', 'set num_threads=1']
    outputs = []
    for value in (low, high):
        path = os.path.join(folder, f'dac_bias_{value}.txt')
        outputs.append(path)
        lines += [f'alter v{name}_in dc={vdd * (1 - level)}' for name, level in osc.bits(value, 10, 'dac')]
        lines += ['op', f'wrdata {path} v(xdco.vbp) v(xdco.vbn)']
    lines += [f'alter v{name}_in dc={vdd * (1 - level)}' for name, level in osc.bits(code, 10, 'dac')]
    for name, output in (('p', 'v(xdco.vbp)'), ('n', 'v(xdco.vbn)'), ('d', 'v(xdco.vbp,xdco.vbn)')):
        path = os.path.join(folder, f'dac_noise_{name}.txt')
        outputs.append(path)
        lines += [f'noise {output} vnoise_in {NOISE_SWEEP}', 'setplot previous', f'wrdata {path} onoise_spectrum']
    lines += ['.endc', '.end']
    run_deck(os.path.join(folder, 'dac_noise.sp'), lines, outputs)

    biases = []
    for path in outputs[:2]:
        values = np.loadtxt(path, ndmin=2)
        if values.shape != (1, 4):
            raise BenchError(f'{path}: unexpected shape {values.shape}')
        biases.append(values[0, [1, 3]])
    gain_p, gain_n = (biases[1] - biases[0]) / (high - low)
    if not gain_p < 0 < gain_n:
        raise BenchError(f'starve biases move the wrong way with code ({gain_p:.3g}, {gain_n:.3g} V a code)')
    spectra = []
    for path in outputs[2:]:
        frequency, (spectrum,) = read_columns(path, 1)
        spectra.append(spectrum ** 2)
    positive, negative, difference = spectra
    cross = 0.5 * (positive + negative - difference)
    a, b = 0.5 / gain_p, 0.5 / gain_n
    code_noise = a * a * positive + b * b * negative + 2 * a * b * cross
    return blocks.fit_white_flicker(frequency, code_noise)


# divider

def divider_delay(folder, header, netlist, vdd):
    period = 1 / TARGET_HZ
    lines = ['* model bench, divider delay',
             f'.include {header}', f'.include {netlist}', f'.include {osc.STANDARD_CELLS}',
             f'.include {ROOT}/spice/divider.spice',
             f'vvdd vdd 0 {vdd}', 'vvss vss 0 0',
             f'vsource source 0 pulse(0 {vdd} 0.2n 30p 30p {period / 2 - 30e-12:.4e} {period:.4e})',
             'xclock source vss vss vdd vdd ck sky130_fd_sc_hd__clkbuf_4',
             'xdut vdd vss ck mod3 mod2 mod1 mod0 div divider']
    for bit in range(4):
        level = vdd * (DIVIDER_WORD >> bit & 1)
        lines += [f'vword{bit} word{bit} 0 {level}',
                  f'xword{bit} word{bit} vss vss vdd vdd mod{bit} sky130_fd_sc_hd__buf_2',
                  f'cwmod{bit} mod{bit} vss 5f']
    lines += ['* tdc stop and logic clock',
              'xload1 div vss vss vdd vdd div_n1 sky130_fd_sc_hd__inv_4',
              'xload2 div vss vss vdd vdd div_n2 sky130_fd_sc_hd__inv_4',
              'xload3 div vss vss vdd vdd div_n3 sky130_fd_sc_hd__buf_2',
              'cwire_div div vss 10f']
    stop = 0.5e-9 + (DIVIDER_PERIODS + 1) * DIVIDER_WORD * period
    data = os.path.join(folder, 'divider.txt')
    lines += [TRANSIENT, '.control', 'set num_threads=1',
              f'tran {period / 50:.4e} {stop:.4e}', f'wrdata {data} v(ck) v(div)', '.endc', '.end']
    run_deck(os.path.join(folder, 'divider.sp'), lines, [data])
    time, (ck, div) = read_columns(data, 2)
    clock_edges = osc_meas.rising_crossings(time, ck, vdd / 2)
    divided = osc_meas.rising_crossings(time, div, vdd / 2)[1:]
    if divided.size < DIVIDER_PERIODS - 1:
        raise BenchError(f'{divided.size} divided edges')
    counts = np.diff(np.searchsorted(clock_edges, divided))
    if np.any(counts != DIVIDER_WORD):
        raise BenchError(f'divider counted {counts.tolist()} with word {DIVIDER_WORD}')
    launched = clock_edges[np.searchsorted(clock_edges, divided) - 1]
    return float(np.median(divided - launched))


# bias

def bias_settle(folder, header, netlist, vdd, code):
    """Start-up of the bias and the DAC's starve biases."""
    ports = ' '.join(name for name, _ in osc.bits(0, 10, 'dac'))
    lines = ['* model bench, bias start-up',
             f'.include {header}', f'.include {netlist}', f'.include {osc.STANDARD_CELLS}',
             f'vvdd vdd 0 {vdd}', 'vvss vss 0 0',
             f'ven_in en_in 0 pwl(0 0 {BIAS_EN_AT:.4g} 0 {BIAS_EN_AT + 50e-12:.4g} {vdd})',
             'xen en_in vss vss vdd vdd en sky130_fd_sc_hd__buf_2']
    for name, level in osc.bits(code, 10, 'dac'):
        lines += [f'v{name}_in {name}_in 0 {vdd * (1 - level)}',
                  f'x{name} {name}_in vss vss vdd vdd {name} sky130_fd_sc_hd__inv_1']
    lines += ['xbias vdd vss en ibias_out bias_core',
              'vibias ibias_out ibias 0',
              f'xdac vdd vss en ibias {ports} vbp vbn dco_dac',
              '* The running ring would force steps of a few ps over microseconds, so the',
              '* gates of its starve devices stand in as capacitors (18 x 4/0.3 um PMOS and',
              '* 9 x 2/0.3 um NMOS in each of three stages) next to the wire estimates.',
              f'cgate_p vbp vss {STARVE_GATES[0]:.3g}', f'cgate_n vbn vss {STARVE_GATES[1]:.3g}',
              'cwbp vbp vss 10f', 'cwbn vbn vss 10f']
    data = os.path.join(folder, 'bias.txt')
    lines += [TRANSIENT, '.control', 'set num_threads=1',
              f'tran 1n {BIAS_STOP:.4e} 0 5n', f'wrdata {data} i(vibias) v(vbp) v(vbn)', '.endc', '.end']
    run_deck(os.path.join(folder, 'bias.sp'), lines, [data])
    time, (current, vbp, vbn) = read_columns(data, 3)
    settled = [blocks.settle_time(time, vdd - vbp, BIAS_EN_AT, BIAS_TOLERANCE),
               blocks.settle_time(time, vbn, BIAS_EN_AT, BIAS_TOLERANCE)]
    return max(settled)


# tdc

def tdc_parameters(folder, header, netlist, vdd, temp):
    os.makedirs(folder, exist_ok=True)
    found = tdc.converter(header, netlist, folder, vdd)
    step_s = float(found['step_s'])
    latency_s = float(found['latency_s'])
    return dict(step_s=step_s, latency_s=latency_s, transitions_s=[float(edge) for edge in found['transitions_s']],
                dither_step_s=float(found['dither_step_s']),
                noise_s=blocks.comparator_noise(TDC_NODE_CAPACITANCE, vdd, step_s, temp),
                range_s=tdc.meas.CODES * step_s - latency_s)


# dac gain in lock

def stored_params(corner):
    path = STORED_PARAMS.format(corner=corner)
    try:
        with open(path) as handle:
            params = json.load(handle)
    except (OSError, ValueError) as error:
        raise BenchError(f'stored parameter file for corner {corner} unreadable: {error}') from None
    blocks.check_params(params)
    if params['corner'] != corner:
        raise BenchError(f'{path} holds corner {params["corner"]}')
    return params


def dac_loop(folder, header, netlist, corner, vdd):
    """DAC slope at the operating code against the secant that calibration takes, on
    transistors, and the model's bandwidth with the DAC gain scaled by that ratio."""
    import modelrun
    params = stored_params(corner)
    code = modelrun.calibrate(params, DAC_LOOP_RATIO)['code']
    low, high = max(code - DAC_LOOP_SPAN, 0), min(code + DAC_LOOP_SPAN, 1023)
    codes = sorted({low, high} | set(range(code - DAC_LOOP_LOCAL, code + DAC_LOOP_LOCAL + 1)))
    prefix = os.path.join(folder, 'dac_sweep')
    run_deck(prefix + '.sp', dac.deck(header, netlist, vdd, prefix, codes).splitlines(), [prefix + '.txt'])
    ratio = blocks.local_gain_ratio(dac.meas.read_sweep(prefix + '.txt', codes), code, DAC_LOOP_SPAN,
                                    DAC_LOOP_LOCAL)
    step(f'dac sweep done: local gain {ratio:.3f} of the secant at code {code}')

    model_folder = os.path.join(folder, 'model')
    modelrun.build(model_folder)
    _, bandwidth, peaking, _ = modelrun.bandwidth(params, model_folder, DAC_LOOP_RATIO, ratio)
    return dict(dac_code=code, dac_local_gain_ratio=ratio, bandwidth_mhz=bandwidth / 1e6, peaking_db=peaking)


# bench

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def measure(folder, header, netlist, corner, vdd, temp, process):
    figures = {}
    # the tdc runs beside the rest, which takes one ngspice at a time
    with ThreadPoolExecutor(1) as side:
        step('tdc started (comb of stops of the tdc bench)')
        tdc_job = side.submit(tdc_parameters, os.path.join(folder, 'tdc'), header, netlist, vdd, temp)

        step('dco table started')
        table, fitted, error, runs = dco_table(folder, header, netlist, (vdd, temp, process))
        band, code = blocks.band_for(table, CODES, TARGET_HZ)
        kdco = blocks.slope_hz_per_code(table[band], CODES, round(code))
        figures.update(dco_fit_error_pct=error, dco_runs=runs, band_1200=band, code_1200=code,
                       kdco_khz_per_code=kdco / 1e3)
        step(f'dco table done: band {band}, code {code:.0f}, fit error {error:.2f} % on held-out runs')
        code = int(round(code))
        period = 1 / TARGET_HZ

        step('ring impulse sensitivity started')
        phases, isf, grid, points, measured = ring_isf(folder, header, netlist, vdd, band, code, period)
        step('ring impulse sensitivity done')

        step('ring device noise and dac noise started')
        white, flicker = ring_noise(folder, header, netlist, vdd, band, code, points)
        code_white, code_flicker = dac_noise(folder, header, netlist, vdd, band, code)
        jitter, corner_hz = blocks.ring_noise(phases, isf, grid, white, flicker, measured)
        dac_hz2 = blocks.dac_frequency_noise(code_white, kdco)
        dac_flicker_hz2 = kdco ** 2 * code_flicker
        figures.update(dco_period_jitter_fs=jitter * 1e15, dco_flicker_corner_mhz=corner_hz / 1e6,
                       dco_isf_peak_ps_per_fc=np.max(np.abs(isf)) * 1e-3,
                       dac_freq_noise_hz2_per_hz=dac_hz2, dac_freq_flicker_hz2=dac_flicker_hz2)
        step('ring device noise and dac noise done')

        step('dac step, divider and bias started')
        tau = dac_step(folder, header, netlist, vdd, band, code, measured)
        delay = divider_delay(folder, header, netlist, vdd)
        settle = bias_settle(folder, header, netlist, vdd, code)
        figures.update(dco_step_tau_ps=tau * 1e12, divider_delay_ps=delay * 1e12, bias_settle_us=settle * 1e6)
        step('dac step, divider and bias done')

        found = tdc_job.result()
        step('tdc done')
    figures.update(tdc_step_ps=found['step_s'] * 1e12, tdc_latency_ps=found['latency_s'] * 1e12)

    params = {
        'corner': corner, 'vdd': vdd, 'temp': temp,
        'netlist': 'schematic; tdc comparator noise estimated from kT/C',
        'source': f'written by benches/model.py at corner {corner}',
        'dco': {'bands': list(range(32)), 'codes': CODES, 'f_hz': table, 'fitted': fitted,
                'step_tau_s': tau, 'period_jitter_s': jitter, 'flicker_corner_hz': corner_hz,
                'dac_freq_noise_hz2_per_hz': dac_hz2, 'dac_freq_flicker_hz2': dac_flicker_hz2},
        'divider': {'delay_s': delay},
        'tdc': found,
        'bias': {'settle_s': settle},
    }
    blocks.check_params(params)
    return params, figures


def environment():
    names = ('SIGNOFF_HEADER', 'SIGNOFF_NETLIST', 'SIGNOFF_DIR', 'SIGNOFF_CORNER', 'SIGNOFF_PROCESS',
             'SIGNOFF_VDD', 'SIGNOFF_TEMP')
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f'{", ".join(missing)} not set')
    return {name: os.environ[name] for name in names}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument('--params', help='take the block parameters from this file instead of measuring them')
    parser.add_argument('--short', action='store_true', help='bandwidth, peaking and relock alone')
    parser.add_argument('--dac-loop', action='store_true',
                        help='DAC gain at the operating code and the bandwidth it gives, on the stored parameters')
    arguments = parser.parse_args()
    began = clock.time()
    env = environment()
    folder = os.path.abspath(env['SIGNOFF_DIR'])
    figures = {}

    if arguments.dac_loop:
        figures = dac_loop(folder, os.path.abspath(env['SIGNOFF_HEADER']), os.path.abspath(env['SIGNOFF_NETLIST']),
                           env['SIGNOFF_CORNER'], float(env['SIGNOFF_VDD']))
        figures['cpu_s'] = cpu_seconds()
        figures['wall_s'] = clock.time() - began
        report(figures)
        return

    if arguments.params:
        with open(arguments.params) as handle:
            params = json.load(handle)
        blocks.check_params(params)
    else:
        params, figures = measure(folder, os.path.abspath(env['SIGNOFF_HEADER']),
                                  os.path.abspath(env['SIGNOFF_NETLIST']), env['SIGNOFF_CORNER'],
                                  float(env['SIGNOFF_VDD']), float(env['SIGNOFF_TEMP']), env['SIGNOFF_PROCESS'])
    path = os.path.join(folder, f'model_params_{env["SIGNOFF_CORNER"]}.json')
    with open(path, 'w') as handle:
        json.dump(params, handle, indent=1)
    figures['measure_cpu_s'] = cpu_seconds()
    step(f'block parameters written to {path}')
    report(figures)

    step('model started')
    try:
        import modelrun
    except ImportError as error:
        raise BenchError(f'model runner missing: {error}') from None
    model_folder = os.path.join(folder, 'model')
    os.makedirs(model_folder, exist_ok=True)
    found = modelrun.short_figures(params, model_folder) if arguments.short else \
        modelrun.figures(params, model_folder)
    step('model done')

    figures = {name: value for name, value in found.items() if value is not None}
    figures['cpu_s'] = cpu_seconds()
    figures['wall_s'] = clock.time() - began
    report(figures)
    # A figure without a value is left unprinted, so its row fails as not measured while the
    # rows that did get a value are still judged. An exit status would void them all.
    missing = [name for name, value in found.items() if value is None]
    if missing:
        step(f'the model gave no value for {", ".join(missing)}')


def report(figures):
    for name, value in figures.items():
        print(f'{name} = {float(value):.6g}', flush=True)


if __name__ == '__main__':
    try:
        main()
    except Exception as error:
        print(f'model bench failed: {type(error).__name__}: {error}', file=sys.stderr)
        sys.exit(1)
