import os
import resource
import subprocess
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor

from meas import osc as meas

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STANDARD_CELLS = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'),
                              'sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice')
BANDS = range(32)
CODES = (0, 320, 700, 1023)
TARGET_MHZ = 1200
EXTREMES = ((1.71, -40), (1.71, 125), (1.89, -40), (1.89, 125))
FASTEST = (0, 700)
SLOWEST = (31, 320)
WORKERS = 2
SKIP = 1
PERIODS = 2
START = 3
STEPS_PER_PERIOD = 30

# A cycle's peak falls between time points. At ff the stress run read 1.9551 V at 25
# points a period, 1.9498 at 30 and 1.9554 at 50.
PEAK_STEPS_PER_PERIOD = 50
GROUP = 8

# Each run is sized from an estimate of its frequency. The window covers the estimate's
# error, and a band that still gets too few edges is repeated alone, three times as long.
# The first START edges of a run are dropped as well, because the ring starts from .ic.
WINDOW = (0.85, 1.2)
HOLD_SLOPE = 0.2
PROCESS_SPEED = {'tt': 1.0, 'ss': 0.77, 'ff': 1.3}

# dac step around mid-code at the band for 1200 MHz
STEP_PAIR = (511, 512)
STEP_TIME = 3e-9
SETTLE_DELAY = 5e-9
STEP_PERIODS = 4
EDGE_TIME = 50e-12

# The retime flop's clock input is left out and stands as a wire estimate, because
# ck load does not reach the ring and the flop would double the devices of a run.
LOADS = """xdiv vdd vss ck vss vss vss ck2 mod_out div23_cell
cwck2 ck2 vss 6f
xout vdd vss ck clk_out out_buf
cout clk_out vss 100f
cwretime ck vss 6f
"""

# A run visits its bands in turn from the given times, at one code or one code step.
Run = namedtuple('Run', 'name bands times start end vdd temp step stop')


def bits(value, width, prefix):
    return [(f'{prefix}{k}', value >> k & 1) for k in range(width - 1, -1, -1)]


def estimate_mhz(band, code, process):
    share = code / 1023
    return PROCESS_SPEED[process] * 1370 * (1 + 0.59 * share) / (1 + max(0.12, 0.18 - 0.125 * share) * band)


def sized(name, band, start, end, vdd, temp, mhz, length=START + SKIP + PERIODS + 1):
    step = 1 / (mhz * 1e6 * WINDOW[1]) / STEPS_PER_PERIOD
    stop = length / (mhz * 1e6 * WINDOW[0])
    return Run(name, (band,), (0.0,), start, end, vdd, temp, step, stop)


# The estimate runs high towards the top codes, most at ss (0.70 of it at code 1023,
# 1.71 V and 125 C), so the holds of a walk widen the window's lower end with the code.
def lowest_share(code):
    return WINDOW[0] * (1 - HOLD_SLOPE * code / (meas.DAC_CODES - 1))


def gray(bands):
    bands = list(bands)
    order = [bands[0] ^ (index ^ index >> 1) for index in range(len(bands))]
    if sorted(order) != sorted(bands):
        raise ValueError(f'bands {bands} are not an aligned power-of-two group')
    return order


# Consecutive bands differ in one bit, so one bank group switches at each change. A span
# of n periods may hold only n edges, so each band holds one period beyond the skipped
# and measured edges, and half a period to spare.
def walk(name, bands, code, vdd, temp, process):
    bands = gray(bands)
    estimates = [estimate_mhz(band, code, process) for band in bands]
    step = 1 / (max(estimates) * 1e6 * WINDOW[1]) / STEPS_PER_PERIOD
    floors = [mhz * 1e6 * lowest_share(code) for mhz in estimates]
    times = [START / floors[0]]
    for floor in floors:
        times.append(times[-1] + (SKIP + PERIODS + 1.5) / floor)
    times[0] = 0.0
    return Run(name, tuple(bands), tuple(times[:-1]), code, code, vdd, temp, step, times[-1])


# The band and dac bits come through kit buffers as the logic drives them. A dac bit
# either holds its level or steps at STEP_TIME with a real edge.
def deck(header, netlist, runs, prefix, probe=()):
    lines = [f'osc bench, {len(runs)} runs',
             f'.include {header}',
             f'.include {netlist}',
             f'.include {STANDARD_CELLS}',
             f'.include {ROOT}/spice/dco.spice',
             '.option method=trap klu',
             'vvdd vdd 0 1.8',
             'vvdco vdco 0 1.8',
             'vvss vss 0 0',
             'ven_in en_in 0 1.8',
             'xen en_in vss vss vdd vdd en sky130_fd_sc_hd__buf_2']
    for name, _ in bits(0, 5, 'band') + bits(0, 10, 'dac'):
        lines.append(f'v{name}_in {name}_in 0 dc 0 pwl(0 0 1 0)')
        lines.append(f'x{name} {name}_in vss vss vdd vdd {name} sky130_fd_sc_hd__buf_2')

    ports = ' '.join(name for name, _ in bits(0, 5, 'band') + bits(0, 10, 'dac'))
    lines += ['',
              'xbias vdd vss en ibias bias_core',
              f'xdco vdco vss en ibias {ports} ck dco',
              LOADS,
              '.ic v(xdco.xring.n1)=0 v(xdco.xring.n2)=1.8 v(xdco.osc)=0',
              '.control',
              'set num_threads=1',
              'save v(ck) i(vvdco) ' + ' '.join(f'v({node})' for node in probe)]
    for index, run in enumerate(runs):
        lines += [f'option temp={run.temp:g}',
                  f'alter vvdd dc={run.vdd}', f'alter vvdco dc={run.vdd}', f'alter ven_in dc={run.vdd}']
        for bit in range(4, -1, -1):
            levels = [run.vdd * (band >> bit & 1) for band in run.bands]
            points = [f'0 {levels[0]}']
            for time, before, after in zip(run.times[1:], levels, levels[1:]):
                points.append(f'{time:.6g} {before} {time + EDGE_TIME:.6g} {after}')
            points.append(f'{2 * run.stop:.4g} {levels[-1]}')
            lines.append(f'alter @vband{bit}_in[pwl] = [ {" ".join(points)} ]')
        for (name, first), (_, second) in zip(bits(run.start, 10, 'dac'), bits(run.end, 10, 'dac')):
            low, high = run.vdd * first, run.vdd * second
            lines.append(f'alter @v{name}_in[pwl] = [ 0 {low} {STEP_TIME:.4g} {low} '
                         f'{STEP_TIME + EDGE_TIME:.4g} {high} ]')
        lines.append(f'tran {run.step:.4g} {run.stop:.4g} 0 {run.step:.4g}')
        lines.append(f'wrdata {prefix}_{run.name}.txt v(ck) i(vvdco)')
        if probe and index == 0:
            lines.append(f'wrdata {prefix}_probe.txt ' + ' '.join(f'v({node})' for node in probe))
    lines += ['.endc', '.end', '']
    return '\n'.join(lines)


def run_ngspice(prefix, text, outputs):
    with open(prefix + '.sp', 'w') as handle:
        handle.write(text)
    for output in outputs:
        if os.path.exists(output):
            os.remove(output)
    done = subprocess.run(['ngspice', '-b', prefix + '.sp'], capture_output=True, text=True,
                          cwd=os.path.dirname(prefix))
    with open(prefix + '.log', 'w') as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0 or 'aborted' in done.stdout or 'too small' in done.stdout:
        raise RuntimeError(f'ngspice failed on {prefix}.sp, see {prefix}.log')


def simulate(prefix, header, netlist, runs, probe=()):
    """Rising edges of ck and the DCO's mean power in mW for each band of each run."""
    outputs = [f'{prefix}_{run.name}.txt' for run in runs] + ([prefix + '_probe.txt'] if probe else [])
    run_ngspice(prefix, deck(header, netlist, runs, prefix, probe), outputs)
    result = {}
    for run in runs:
        time, (ck, current) = meas.read_wrdata(f'{prefix}_{run.name}.txt', 2)
        ends = list(run.times[1:]) + [run.stop]
        for band, begin, end in zip(run.bands, run.times, ends):
            inside = (time >= begin) & (time <= end)
            edges = meas.rising_crossings(time[inside], ck[inside], run.vdd / 2)
            if begin == 0:
                edges = edges[START:]
            # a walk's bands read the same periods after their change, however long they hold
            if len(run.bands) > 1:
                edges = edges[:SKIP + PERIODS + 1]
            power = None
            if edges.size > SKIP + 1:
                power = -run.vdd * meas.mean_between(time, current, edges[SKIP], edges[-1]) * 1e3
            result[run.name, band] = (edges, power)
    return result


def frequencies(run_dir, tag, header, netlist, runs, process):
    """Frequency in MHz and power in mW of every band of static runs, by (band, code, vdd, temp)."""
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(simulate, os.path.join(run_dir, f'{tag}{worker}'), header, netlist,
                            runs[worker::WORKERS]) for worker in range(min(WORKERS, len(runs)))]
        edges = {}
        for job in jobs:
            edges.update(job.result())

    result, short = {}, []
    for run in runs:
        for band in run.bands:
            key = (band, run.start, run.vdd, run.temp)
            try:
                result[key] = (meas.edges_mhz(edges[run.name, band][0], SKIP, PERIODS), edges[run.name, band][1])
            except meas.TooFewEdges:
                retry = static_runs([(band, run.start)], run.vdd, run.temp, process)[0]
                short.append(retry._replace(stop=3 * retry.stop))
    if short:
        again = simulate(os.path.join(run_dir, tag + '_long'), header, netlist, short)
        for run in short:
            edges_long, power = again[run.name, run.bands[0]]
            result[run.bands[0], run.start, run.vdd, run.temp] = (meas.edges_mhz(edges_long, SKIP, PERIODS), power)
    return result


def static_runs(points, vdd, temp, process, estimates=None, spare=0):
    runs = []
    for band, code in points:
        mhz = estimates[band, code] if estimates else estimate_mhz(band, code, process)
        runs.append(sized(f'{band}_{code}_{vdd:g}v_{temp:g}c', band, code, code, vdd, temp, mhz,
                          START + SKIP + PERIODS + 1 + spare))
    return runs


def tuning(run_dir, header, netlist, band, codes, vdd=None, temp=None):
    vdd = float(os.environ['SIGNOFF_VDD']) if vdd is None else vdd
    temp = float(os.environ['SIGNOFF_TEMP']) if temp is None else temp
    process = os.environ['SIGNOFF_PROCESS']
    runs = static_runs([(band, code) for code in codes], vdd, temp, process)
    result = frequencies(run_dir, f'tuning{band}_', header, netlist, runs, process)
    return [result[band, code, vdd, temp][0] for code in codes]


def start_voltages(vdd, instance='xdco'):
    return {f'{instance}.xring.n1': 0.0, f'{instance}.xring.n2': vdd, f'{instance}.osc': 0.0}


def sweep(run_dir, header, netlist, vdd, temp, process):
    runs = [walk(f'walk{first}_{code}', range(first, first + GROUP), code, vdd, temp, process)
            for code in CODES for first in range(BANDS[0], BANDS[-1] + 1, GROUP)]
    result = frequencies(run_dir, 'table', header, netlist, runs, process)
    table = {band: {code: result[band, code, vdd, temp][0] for code in CODES} for band in BANDS}
    power = {band: {code: result[band, code, vdd, temp][1] for code in CODES} for band in BANDS}
    return table, power


def dco_devices():
    """Every MOS device of the DCO as (name, nets), with nets named as the bench saves them."""
    with open(os.environ['SIGNOFF_NETLIST']) as handle:
        text = handle.read()
    leaves = {}
    for cell in ('dco_ring', 'dco_dac', 'dco_buf'):
        start = text.lower().find(f'.subckt {cell} ')
        if start < 0:
            raise RuntimeError(f'{cell} missing from the netlist')
        leaves[cell] = meas.subckt_devices(text[start:])

    # ports of the dco subcircuit as the bench connects them
    outer = {'vdd': 'vdco', 'vss': 'vss', 'en': 'en', 'ibias': 'ibias', 'ck': 'ck'}
    outer.update({f'band{bit}': f'band{bit}' for bit in range(5)})
    outer.update({f'dac{bit}': f'dac{bit}' for bit in range(10)})
    devices = []
    with open(os.path.join(ROOT, 'spice/dco.spice')) as handle:
        for line in meas.joined_lines(handle.read()):
            fields = line.split()
            if not fields or fields[0][0] not in 'xX' or fields[-1] not in leaves:
                continue
            instance, nets, cell = fields[0], fields[1:-1], fields[-1]
            ports, inner = leaves[cell]
            if len(ports) != len(nets):
                raise RuntimeError(f'{instance}: {len(nets)} nets for {len(ports)} ports of {cell}')
            upper = {port: outer.get(net, f'xdco.{net}') for port, net in zip(ports, nets)}
            for name, terminals in inner:
                devices.append((f'xdco.{instance}.{name}',
                                [upper.get(net, f'xdco.{instance}.{net}') for net in terminals]))
    if not devices:
        raise RuntimeError('no DCO device found')
    return devices


def corner_runs(band, code, temp, process, table):
    """Drift and reach at the four extremes, the stress run, and the dac step runs."""
    estimates = {(band, code): TARGET_MHZ, FASTEST: estimate_mhz(*FASTEST, process),
                 SLOWEST: estimate_mhz(*SLOWEST, process)}
    points = list(dict.fromkeys([(band, code), FASTEST, SLOWEST]))
    # The extremes have no second chance, so they run three periods longer.
    extremes = [static_runs(points, vdd, level, process, estimates, 3) for vdd, level in EXTREMES]

    # All bank plates are off in the fastest band, and the highest supply gives the largest swing.
    stress = sized('stress', *FASTEST, FASTEST[1], max(vdd for vdd, _ in EXTREMES), temp,
                   estimates[FASTEST])
    stress = stress._replace(step=stress.step * STEPS_PER_PERIOD / PEAK_STEPS_PER_PERIOD)

    low, high = STEP_PAIR
    mhz = meas.interpolate(table, (low + high) / 2)
    length = (STEP_TIME + SETTLE_DELAY) * mhz * 1e6 * WINDOW[1] + STEP_PERIODS + 2
    vdd = float(os.environ['SIGNOFF_VDD'])
    steps = [sized(f'step_{start}_{end}', band, start, end, vdd, temp, mhz, length)
             for start, end in ((low, low), (high, high), (low, high), (high, low))]
    # the probe is written from the first run of its deck
    return [stress] + extremes[0] + extremes[1] + extremes[2], extremes[3] + steps


def run_corners(run_dir, header, netlist, band, code, temp, process, table):
    first, second = corner_runs(band, code, temp, process, table)
    devices = dco_devices()
    probe = sorted({net for _, nets in devices for net in nets} - {'vss'})
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(simulate, os.path.join(run_dir, 'corners0'), header, netlist, first, probe),
                pool.submit(simulate, os.path.join(run_dir, 'corners1'), header, netlist, second)]
        edges = {}
        for job in jobs:
            edges.update(job.result())

    reach = {}
    for run in [run for run in first + second if not run.name.startswith(('step', 'stress'))]:
        reach[run.vdd, run.temp, run.bands[0], run.start] = meas.edges_mhz(edges[run.name, run.bands[0]][0],
                                                                           SKIP, PERIODS)

    # device voltage over the first whole cycle after the skipped edges
    stress = first[0]
    prefix = os.path.join(run_dir, 'corners0')
    time, values = meas.read_wrdata(prefix + '_probe.txt', len(probe))
    ck_edges = edges[stress.name, stress.bands[0]][0]
    if ck_edges.size < SKIP + 2:
        raise RuntimeError('too few cycles for the device voltage')
    cycle = (time >= ck_edges[SKIP]) & (time <= ck_edges[SKIP + 1])
    waves = {node: value[cycle] for node, value in zip(probe, values)}
    waves['vss'] = [0.0] * int(cycle.sum())
    stress_v, stressed = meas.largest_device_voltage(waves, devices)

    low, high = STEP_PAIR
    settle, overshoot = [], []
    for start, end in ((low, high), (high, low)):
        stepped, held, old = (edges[f'step_{start}_{end}', band][0], edges[f'step_{end}_{end}', band][0],
                              edges[f'step_{start}_{start}', band][0])
        settle.append(meas.settle_pct(stepped, held, STEP_TIME + SETTLE_DELAY, STEP_PERIODS))
        overshoot.append(meas.overshoot_ratio(stepped, held, old, STEP_TIME, STEP_TIME + SETTLE_DELAY, 2))
    return reach, (stress_v, stressed), settle, overshoot


def cpu_s():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    run_dir = os.environ['SIGNOFF_DIR']
    header = os.environ['SIGNOFF_HEADER']
    netlist = os.environ['SIGNOFF_NETLIST']
    vdd = float(os.environ['SIGNOFF_VDD'])
    temp = float(os.environ['SIGNOFF_TEMP'])
    process = os.environ['SIGNOFF_PROCESS']

    table, power = sweep(run_dir, header, netlist, vdd, temp, process)
    table_cpu = cpu_s()
    f_low, f_high, overlap = meas.plan_figures(table)
    cal = meas.plan_figures(table, meas.CAL_LOW, meas.CAL_HIGH)

    band = meas.choose_band(table, TARGET_MHZ)
    code = meas.predicted_code(table[band], TARGET_MHZ)
    kdco = meas.kdco_khz_per_code(table[band], TARGET_MHZ)
    dco_power = meas.interpolate(power[band], code)
    fixed = min(max(round(code), 0), meas.DAC_CODES - 1)

    reach, (stress, stressed), settle, overshoot = run_corners(run_dir, header, netlist, band, fixed, temp,
                                                               process, table[band])
    drift = [reach[level, heat, band, fixed] for level, heat in EXTREMES]
    f_low_cal = max([cal[0]] + [reach[level, heat, *SLOWEST] for level, heat in EXTREMES])
    f_high_cal = min([cal[1]] + [reach[level, heat, *FASTEST] for level, heat in EXTREMES])

    with open(os.path.join(run_dir, 'tuning.csv'), 'w') as handle:
        handle.write('band,' + ','.join(f'code{code}_mhz' for code in CODES) + '\n')
        for row in BANDS:
            handle.write(f'{row},' + ','.join(f'{table[row][code]:.2f}' for code in CODES) + '\n')
    with open(os.path.join(run_dir, 'stress.txt'), 'w') as handle:
        handle.write(f'largest device voltage {stress:.4f} V across {stressed}\n')

    cpu = cpu_s()

    figures = [('f_low_mhz', f_low), ('f_high_mhz', f_high), ('overlap_pct', overlap),
               ('f_low_cal_mhz', f_low_cal), ('f_high_cal_mhz', f_high_cal), ('overlap_cal_pct', cal[2]),
               ('band_1200', band), ('code_1200', code), ('kdco_khz_per_code', kdco),
               ('dco_power_mw', dco_power)]
    for (level, heat), mhz in zip(EXTREMES, drift):
        tag = f'{level:.2f}'.replace('.', 'v') + ('_m' if heat < 0 else '_') + f'{abs(heat):g}c'
        figures.append((f'drift_mhz_{tag}', mhz))
    figures += [('drift_pct', meas.drift_pct(drift)),
                ('room_up_pct', meas.room_up_pct(table[band])),
                ('room_down_pct', meas.room_down_pct(table[band])),
                ('dac_range', table[band][meas.DAC_CODES - 1] / table[band][0]),
                ('device_v_max', stress),
                ('dac_step_settle_pct', meas.largest_magnitude(settle)),
                ('dac_step_overshoot_ratio', max(overshoot)),
                ('cpu_table_s', table_cpu),
                ('cpu_corners_s', cpu - table_cpu),
                ('cpu_s', cpu)]
    for name, value in figures:
        print(f'{name} = {value:.6g}')


if __name__ == '__main__':
    try:
        main()
    except Exception as error:
        print(f'osc bench failed: {error}', file=sys.stderr)
        sys.exit(1)
