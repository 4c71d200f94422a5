import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from meas import osc as meas

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STANDARD_CELLS = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'),
                              'sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice')
BANDS = range(32)
CODES = (0, 128, 512, 895, 1023)
TARGET_MHZ = 1200
DRIFT_CORNERS = ((1.89, -40), (1.71, 125))
WORKERS = 2
SKIP = 2
PERIODS = 4
STEPS_PER_PERIOD = 50

# dac steps around mid-code at the band for 1200 MHz
STEP_SIZES = (1, 5, 64, 512)
STEP_TIME = 3e-9
SETTLE_DELAY = 5e-9
STEP_PERIODS = 4
EDGE_TIME = 50e-12

# first pass spans every corner, later passes the fit of the first
WIDE_WINDOW = (0.6, 1.5)
NARROW_WINDOW = (0.93, 1.07)
DRIFT_WINDOW = (0.7, 1.4)

# The retime flop's clock input is left out and stands as a wire estimate, because
# ck load does not reach the ring and the flop would double the devices of a run.
LOADS = """xdiv vdd vss ck vss vss vss ck2 mod_out div23_cell
cwck2 ck2 vss 6f
xout vdd vss ck clk_out out_buf
cout clk_out vss 100f
cwretime ck vss 6f
"""


def bits(value, width, prefix):
    return [(f'{prefix}{k}', value >> k & 1) for k in range(width - 1, -1, -1)]


def estimate_mhz(band, code):
    return 1700 / (1 + 0.125 * band) * (0.85 + 0.3 * code / 1023)


def deck(header, netlist, runs, prefix, vdd, temp, loads):
    lines = [f'osc bench, {len(runs)} runs',
             f'.include {header}',
             f'.include {netlist}',
             f'.include {STANDARD_CELLS}',
             f'.include {ROOT}/spice/dco.spice',
             '.option method=trap',
             f'vvdd vdd 0 {vdd}',
             f'vvdco vdco 0 {vdd}',
             'vvss vss 0 0',
             '',
             '* enable and band through the logic buffer',
             f'ven_in en_in 0 {vdd}',
             'xen en_in vss vss vdd vdd en sky130_fd_sc_hd__buf_2']
    for name, _ in bits(0, 5, 'band'):
        lines.append(f'v{name}_in {name}_in 0 0')
        lines.append(f'x{name} {name}_in vss vss vdd vdd {name} sky130_fd_sc_hd__buf_2')

    # The dac bits stay static through a run, so a kit inverter with the same output
    # stage stands in for each buffer to save two thirds of the driver devices.
    lines.append('* dac bits, inverted drive')
    for name, _ in bits(0, 10, 'dac'):
        lines.append(f'v{name}_in {name}_in 0 {vdd}')
        lines.append(f'x{name} {name}_in vss vss vdd vdd {name} sky130_fd_sc_hd__inv_1')

    ports = ' '.join(name for name, _ in bits(0, 5, 'band') + bits(0, 10, 'dac'))
    lines += ['',
              'xbias vdd vss en ibias bias_core',
              f'xdco vdco vss en ibias {ports} ck dco',
              loads,
              f'.ic v(xdco.xring.n1)=0 v(xdco.xring.n2)={vdd} v(xdco.osc)=0',
              '.control',
              'set num_threads=1',
              'save v(ck) i(vvdco)']
    if temp is not None:
        lines.append(f'option temp={temp}')
    for band, code, step, stop in runs:
        for name, level in bits(band, 5, 'band'):
            lines.append(f'alter v{name}_in dc={vdd * level}')
        for name, level in bits(code, 10, 'dac'):
            lines.append(f'alter v{name}_in dc={vdd * (1 - level)}')
        lines.append(f'tran {step:.4g} {stop:.4g} 0 {step:.4g}')
        lines.append(f'wrdata {prefix}_{band}_{code}.txt v(ck) i(vvdco)')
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


def simulate(prefix, header, netlist, runs, vdd, temp, loads):
    run_ngspice(prefix, deck(header, netlist, runs, prefix, vdd, temp, loads),
                [f'{prefix}_{band}_{code}.txt' for band, code, _, _ in runs])

    result, short = {}, []
    for band, code, _, _ in runs:
        time, (ck, current) = meas.read_wrdata(f'{prefix}_{band}_{code}.txt', 2)
        try:
            mhz = meas.frequency_mhz(time, ck, vdd / 2, SKIP, PERIODS)
        except meas.TooFewEdges:
            short.append((band, code))
            continue
        power = -vdd * meas.mean_over_periods(time, ck, vdd / 2, current, SKIP) * 1e3
        result[band, code] = (mhz, power)
    return result, short


def run_set(run_dir, tag, header, netlist, points, vdd, temp, loads, estimates=None, window=NARROW_WINDOW):
    vdd = float(os.environ['SIGNOFF_VDD']) if vdd is None else vdd
    low, high = window if estimates else WIDE_WINDOW
    estimates = estimates or {point: estimate_mhz(*point) for point in points}
    runs = []
    for band, code in points:
        mhz = estimates[band, code]
        step = 1 / (mhz * 1e6 * high) / STEPS_PER_PERIOD
        stop = (SKIP + PERIODS + 1) / (mhz * 1e6 * low)
        runs.append((band, code, step, stop))
    result, short = simulate(os.path.join(run_dir, tag), header, netlist, runs, vdd, temp, loads)

    # a run that ended before enough edges is repeated once, three times as long
    if short:
        runs = [(band, code, step, 3 * stop) for band, code, step, stop in runs if (band, code) in short]
        again, short = simulate(os.path.join(run_dir, tag + '_long'), header, netlist, runs, vdd, temp, loads)
        if short:
            raise RuntimeError(f'{tag}: too few edges at band and code {short}')
        result.update(again)
    return result


# The dac bits come through kit buffers from a PWL with real edges, as the loop's
# logic drives them, and each run holds one code or makes one step at STEP_TIME.
def step_deck(header, netlist, runs, prefix, vdd, band, loads):
    lines = [f'osc bench dac steps, {len(runs)} runs',
             f'.include {header}',
             f'.include {netlist}',
             f'.include {STANDARD_CELLS}',
             f'.include {ROOT}/spice/dco.spice',
             '.option method=trap',
             f'vvdd vdd 0 {vdd}',
             f'vvdco vdco 0 {vdd}',
             'vvss vss 0 0',
             f'ven_in en_in 0 {vdd}',
             'xen en_in vss vss vdd vdd en sky130_fd_sc_hd__buf_2']
    for name, level in bits(band, 5, 'band'):
        lines.append(f'v{name}_in {name}_in 0 {vdd * level}')
        lines.append(f'x{name} {name}_in vss vss vdd vdd {name} sky130_fd_sc_hd__buf_2')
    for name, _ in bits(0, 10, 'dac'):
        lines.append(f'v{name}_in {name}_in 0 dc 0 pwl(0 0 1 0)')
        lines.append(f'x{name} {name}_in vss vss vdd vdd {name} sky130_fd_sc_hd__buf_2')

    ports = ' '.join(name for name, _ in bits(0, 5, 'band') + bits(0, 10, 'dac'))
    lines += ['',
              'xbias vdd vss en ibias bias_core',
              f'xdco vdco vss en ibias {ports} ck dco',
              loads,
              f'.ic v(xdco.xring.n1)=0 v(xdco.xring.n2)={vdd} v(xdco.osc)=0',
              '.control',
              'set num_threads=1',
              'save v(ck)']
    for start, end, step, stop in runs:
        for (name, first), (_, second) in zip(bits(start, 10, 'dac'), bits(end, 10, 'dac')):
            lines.append(f'alter v{name}_in dc={vdd * first}')
            lines.append(f'alter @v{name}_in[pwl] = [ 0 {vdd * first} {STEP_TIME:.4g} {vdd * first} '
                         f'{STEP_TIME + EDGE_TIME:.4g} {vdd * second} ]')
        lines.append(f'tran {step:.4g} {stop:.4g} 0 {step:.4g}')
        lines.append(f'wrdata {prefix}_{start}_{end}.txt v(ck)')
    lines += ['.endc', '.end', '']
    return '\n'.join(lines)


def step_edges(prefix, header, netlist, runs, vdd, band, loads):
    run_ngspice(prefix, step_deck(header, netlist, runs, prefix, vdd, band, loads),
                [f'{prefix}_{start}_{end}.txt' for start, end, _, _ in runs])

    edges = {}
    for start, end, _, _ in runs:
        time, (ck,) = meas.read_wrdata(f'{prefix}_{start}_{end}.txt', 1)
        edges[start, end] = meas.rising_crossings(time, ck, vdd / 2)
    return edges


def dac_steps(run_dir, header, netlist, points, band, vdd, loads):
    pairs = [meas.step_codes(size) for size in STEP_SIZES]
    codes = sorted({code for pair in pairs for code in pair})
    runs = [(code, code) for code in codes] + [pair for low, high in pairs for pair in ((low, high), (high, low))]

    fastest = max(meas.interpolate(points, code) for code in codes) * 1e6 * NARROW_WINDOW[1]
    slowest = min(meas.interpolate(points, code) for code in codes) * 1e6 * NARROW_WINDOW[0]
    step = 1 / fastest / STEPS_PER_PERIOD
    stop = STEP_TIME + SETTLE_DELAY + (STEP_PERIODS + 2) / slowest
    timed = [(start, end, step, stop) for start, end in runs]

    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(step_edges, os.path.join(run_dir, f'steps{worker}'), header, netlist,
                            timed[worker::WORKERS], vdd, band, loads)
                for worker in range(WORKERS)]
        edges = {}
        for job in jobs:
            edges.update(job.result())

    settle, overshoot = [], []
    for low, high in pairs:
        for start, end in ((low, high), (high, low)):
            settle.append(meas.settle_pct(edges[start, end], edges[end, end],
                                          STEP_TIME + SETTLE_DELAY, STEP_PERIODS))
            overshoot.append(meas.overshoot_ratio(edges[start, end], edges[end, end], edges[start, start],
                                                  STEP_TIME, STEP_TIME + SETTLE_DELAY, 2))
    return settle, overshoot


def tuning(run_dir, header, netlist, band, codes, vdd=None, temp=None):
    tag = f'tuning{band}' if temp is None else f'tuning{band}_{temp:g}c'
    result = run_set(run_dir, tag, header, netlist, [(band, code) for code in codes], vdd, temp, LOADS)
    return [result[band, code][0] for code in codes]


def start_voltages(vdd, instance='xdco'):
    return {f'{instance}.xring.n1': 0.0, f'{instance}.xring.n2': vdd, f'{instance}.osc': 0.0}


def fitted(ends, band, code):
    # f = f0 / (1 + a band) through the end bands at each code
    first, last = ends[BANDS[0], code][0], ends[BANDS[-1], code][0]
    a = (first / last - 1) / BANDS[-1]
    return first / (1 + a * band)


def sweep(run_dir, header, netlist, vdd, loads):
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(run_set, run_dir, f'band{band}', header, netlist,
                            [(band, code) for code in CODES], vdd, None, loads)
                for band in (BANDS[0], BANDS[-1])]
        results = {}
        for job in jobs:
            results.update(job.result())

        # the middle bands in as many decks as workers, to pay the start-up of ngspice once each
        middle = [band for band in BANDS if band not in (BANDS[0], BANDS[-1])]
        jobs = []
        for worker in range(WORKERS):
            points = [(band, code) for band in middle[worker::WORKERS] for code in CODES]
            estimates = {(band, code): fitted(results, band, code) for band, code in points}
            jobs.append(pool.submit(run_set, run_dir, f'bands{worker}', header, netlist,
                                    points, vdd, None, loads, estimates))
        for job in jobs:
            results.update(job.result())
    table = {band: {code: results[band, code][0] for code in CODES} for band in BANDS}
    power = {band: {code: results[band, code][1] for code in CODES} for band in BANDS}
    return table, power


def drift(run_dir, header, netlist, band, code, loads):
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(run_set, run_dir, f'drift_{vdd:g}v_{temp:g}c', header, netlist,
                            [(band, code)], vdd, temp, loads, {(band, code): TARGET_MHZ}, DRIFT_WINDOW)
                for vdd, temp in DRIFT_CORNERS]
        first, second = (job.result()[band, code][0] for job in jobs)
    return first, second


def main():
    run_dir = os.environ['SIGNOFF_DIR']
    header = os.environ['SIGNOFF_HEADER']
    netlist = os.environ['SIGNOFF_NETLIST']
    vdd = float(os.environ['SIGNOFF_VDD'])

    table, power = sweep(run_dir, header, netlist, vdd, LOADS)
    f_low, f_high, overlap = meas.plan_figures(table)
    cal = meas.plan_figures(table, meas.CAL_LOW, meas.CAL_HIGH)

    band = meas.choose_band(table, TARGET_MHZ)
    code = meas.predicted_code(table[band], TARGET_MHZ)
    kdco = meas.kdco_khz_per_code(table[band], TARGET_MHZ)
    dco_power = meas.interpolate(power[band], code)

    fixed = min(max(round(code), 0), meas.DAC_CODES - 1)
    cold, hot = drift(run_dir, header, netlist, band, fixed, LOADS)
    settle, overshoot = dac_steps(run_dir, header, netlist, table[band], band, vdd, LOADS)
    drift_pct = meas.drift_pct(cold, hot)
    room = meas.drift_room_pct(table[band], drift_pct)

    with open(os.path.join(run_dir, 'tuning.csv'), 'w') as handle:
        handle.write('band,' + ','.join(f'code{code}_mhz' for code in CODES) + '\n')
        for row in BANDS:
            handle.write(f'{row},' + ','.join(f'{table[row][code]:.2f}' for code in CODES) + '\n')

    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

    figures = [('f_low_mhz', f_low), ('f_high_mhz', f_high), ('overlap_pct', overlap),
               ('f_low_cal_mhz', cal[0]), ('f_high_cal_mhz', cal[1]), ('overlap_cal_pct', cal[2]),
               ('band_1200', band), ('code_1200', code), ('kdco_khz_per_code', kdco),
               ('dco_power_mw', dco_power), ('drift_cold_mhz', cold), ('drift_hot_mhz', hot),
               ('drift_pct', drift_pct), ('drift_room_pct', room),
               ('dac_step_settle_pct', meas.largest_magnitude(settle)),
               ('dac_step_overshoot_ratio', max(overshoot)),
               ('cpu_s', cpu)]
    for name, value in figures:
        print(f'{name} = {value:.6g}')


if __name__ == '__main__':
    try:
        main()
    except Exception as error:
        print(f'osc bench failed: {error}', file=sys.stderr)
        sys.exit(1)
