import os
import resource
import subprocess
import sys
import time as clock

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from meas import tdc as meas  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'),
                     'sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice')

# A source edge of 50 ps let the steps after one corner add up to the next corner
# within rounding, and ngspice then failed with a time step too small.
EDGE = 45e-12
TIME_STEP = '5p'
MAX_STEP = '20p'
RAMP = 0.5e-9
CLEAR_STOP = 0.8e-9
FIRST_START = 3.5e-9
GAP = 3.5e-9
SETTLE = 0.7e-9
DITHER_INTERVAL = 1.3e-9
DITHER_WORD = 7
LONG_INTERVAL = 3.0e-9
LONG_OFFSETS = (0.0, 6e-12, 12e-12)
RESOLUTION = 0.25
PASSES = 6
QUICK_PASSES = 8
CHECKED = (0, 11, 12, 23)
OUTPUT_LOAD = '2f'

FINE = ['fine%d' % k for k in range(11, -1, -1)]
COARSE_A = ['coarse_a%d' % k for k in range(4, -1, -1)]
COARSE_B = ['coarse_b%d' % k for k in range(4, -1, -1)]
OUTPUTS = FINE + COARSE_A + COARSE_B + ['done']
NODES = ['xdut.node%d' % k for k in range(24)]
COMPARATORS = ['xdut.sfine%d' % k for k in range(12)]
PROBES = ['start', 'stop', 'xdut.sclk', 'xdut.en', 'xdut.clear'] + OUTPUTS + NODES + COMPARATORS
SOURCES = ('vst', 'vsp', 'vbk', 'vd2', 'vd1', 'vd0')


class SimulationFailed(RuntimeError):
    pass


def pwl(edges, vdd, level=0):
    points = [(0.0, level)]
    for at, new in sorted(edges):
        if at < points[-1][0] + EDGE:
            raise ValueError('edges closer than %g s' % EDGE)
        points.append((at, level))
        points.append((at + EDGE, new))
        level = new
    points.append((1e-6, level))
    return ' '.join('%.6fn %g' % (at * 1e9, vdd if value else 0) for at, value in points)


def standard_cell(name):
    lines, inside = [], False
    with open(CELLS) as handle:
        for line in handle:
            if line.startswith('.subckt %s ' % name):
                inside = True
            if inside:
                lines.append(line.rstrip('\n'))
                if line.startswith('.ends'):
                    return lines
    raise SimulationFailed('%s not found in %s' % (name, CELLS))


def deck(header, netlist, vdd):
    lines = ['* tdc bench',
             '.include %s' % header,
             '.include %s' % netlist,
             '.include %s' % os.path.join(ROOT, 'spice/tdc.spice')]
    lines += standard_cell('sky130_fd_sc_hd__buf_2')

    # Device bypass cuts the run time by 40 %, and moved the line's crossings by
    # 0.3 ps against a run without it (tt).
    lines += ['.option method=trap klu bypass=1']

    # supplies ramp from zero, every transient starts with uic
    ramp = 'pwl(0 0 %.4fn %g)' % (RAMP * 1e9, vdd)
    lines += ['vtdc vdd 0 %s' % ramp, 'vbuf vdb 0 %s' % ramp, 'vss vss 0 0']
    for source in SOURCES:
        lines.append('%s %s_in 0 pwl(0 0 1n 0)' % (source, source[1:]))
    lines += ['xref vdb vss st_in start ref_buf',
              'xsp sp_in vss vss vdb vdb stop sky130_fd_sc_hd__buf_2',
              'xbk bk_in vss vss vdb vdb bank sky130_fd_sc_hd__buf_2',
              'xd2 d2_in vss vss vdb vdb dith2 sky130_fd_sc_hd__buf_2',
              'xd1 d1_in vss vss vdb vdb dith1 sky130_fd_sc_hd__buf_2',
              'xd0 d0_in vss vss vdb vdb dith0 sky130_fd_sc_hd__buf_2',
              'xdut vdd vss start stop dith2 dith1 dith0 bank %s tdc' % ' '.join(OUTPUTS)]

    # logic inputs as the next stage
    for name in OUTPUTS:
        lines.append('cl_%s %s 0 %s' % (name, name, OUTPUT_LOAD))
    lines.append('.end')
    return '\n'.join(lines) + '\n'


class Spice:
    def __init__(self, path, workdir):
        self.process = subprocess.Popen(['ngspice', '-p', path], cwd=workdir, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.marks = 0
        self.log = []
        self.run('set num_threads=1')

    def run(self, *commands):
        self.marks += 1
        mark = 'bench_mark_%d' % self.marks
        self.process.stdin.write('\n'.join(commands + ('echo %s' % mark,)) + '\n')
        self.process.stdin.flush()
        text = []
        for line in self.process.stdout:
            if line.strip() == mark:
                break
            text.append(line)
        else:
            raise SimulationFailed('ngspice ended early:\n' + ''.join(text[-20:]))
        self.log += text
        bad = [line for line in text if 'rror' in line or 'aborted' in line or 'too small' in line]
        if bad:
            raise SimulationFailed(''.join(bad[:10]))
        return text

    def cpu(self):
        with open('/proc/%d/stat' % self.process.pid) as handle:
            fields = handle.read().rsplit(')', 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf('SC_CLK_TCK')

    def close(self):
        try:
            self.process.stdin.write('quit\n')
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.process.wait(timeout=60)


class Program:
    """Source edges of one transient, which starts from power-up."""

    def __init__(self):
        self.edges = {source: [] for source in SOURCES}
        self.levels = {source: 0 for source in SOURCES}
        self.add('vsp', CLEAR_STOP, 0.4e-9)

    def add(self, source, at, width=None):
        self.edges[source].append((at, 1))
        if width is not None:
            self.edges[source].append((at + width, 0))

    def commands(self, vdd):
        return ['alter @%s[pwl] = [ %s ]' % (source, pwl(self.edges[source], vdd, self.levels[source]))
                for source in SOURCES]


def conversions(program, first, items, gap=GAP):
    """Conversions of (interval, dither word), each started a gap after the last stop."""
    spans, at, word = [], first, 0
    program.levels.update({'vd2': (items[0][1] >> 2) & 1, 'vd1': (items[0][1] >> 1) & 1, 'vd0': items[0][1] & 1})
    for index, (interval, dither) in enumerate(items):
        if index and dither != word:
            for bit, source in ((2, 'vd2'), (1, 'vd1'), (0, 'vd0')):
                if (dither >> bit) & 1 != (word >> bit) & 1:
                    program.edges[source].append((spans[-1][0] + 0.5e-9, (dither >> bit) & 1))
        word = dither
        program.add('vst', at, interval + 0.3e-9)
        program.add('vsp', at + interval, 1e-9)
        program.edges['vbk'].append((at + 0.3e-9, (index + 1) % 2))
        spans.append((at, at + interval + gap))
        at += interval + gap
    return spans


def transient(spice, program, stop, path, vdd):
    spice.run(*program.commands(vdd))
    spice.run('tran %s %.6fn 0 %s uic' % (TIME_STEP, stop * 1e9, MAX_STEP),
              'wrdata %s %s i(vtdc)' % (path, ' '.join('v(%s)' % name for name in PROBES)))
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * (len(PROBES) + 1) or data.shape[0] < 100:
        raise SimulationFailed('%s: unexpected shape %s' % (path, data.shape))
    wave = {'time': data[:, 0]}
    for k, name in enumerate(PROBES + ['supply']):
        wave[name] = data[:, 2 * k + 1]
    if data[-1, 0] < 0.99 * stop:
        raise SimulationFailed('%s ends at %.4g s' % (path, data[-1, 0]))
    wave['vdd'] = vdd
    return wave


def edges_of(wave, name, direction=1, level=0.5):
    return meas.crossings(wave['time'], wave[name] - level * wave['vdd'], direction)


def edge_after(wave, name, after, direction=1):
    found = edges_of(wave, name, direction)
    found = found[found > after]
    if len(found) == 0:
        raise SimulationFailed('no edge on %s after %.4g s' % (name, after))
    return found[0]


def sample(wave, name, at):
    return float(np.interp(at, wave['time'], wave[name]))


def logic(wave, name, at, undecided=False):
    value = sample(wave, name, at) / wave['vdd']
    if 0.2 < value < 0.8:
        if undecided:
            return None
        raise SimulationFailed('%s at %.1f %% of vdd at %.4g s' % (name, 100 * value, at))
    return int(value > 0.5)


def read_code(wave, at):
    bits = {name: logic(wave, name, at) for name in OUTPUTS}
    fine = [bits['fine%d' % k] for k in range(12)]
    coarse_a = sum(bits['coarse_a%d' % k] << k for k in range(5))
    coarse_b = sum(bits['coarse_b%d' % k] << k for k in range(5))
    return meas.decode(fine, coarse_a, coarse_b), meas.is_thermometer(fine), bits['done']


def pairs(wave, inside=None):
    inside = slice(None) if inside is None else inside
    return [wave['xdut.node%d' % k][inside] - wave['xdut.node%d' % (k + 12)][inside] for k in range(12)]


def conversion(wave, span):
    """Port edges, lap starts and code of the conversion started at span[0]."""
    at, end = span
    port_start = edge_after(wave, 'start', at - 0.1e-9)
    port_stop = edge_after(wave, 'stop', port_start)
    enable = edge_after(wave, 'xdut.en', port_start)
    cleared = edge_after(wave, 'xdut.clear', port_stop, -1)
    if cleared > end - 0.2e-9:
        raise SimulationFailed('clear ends %.3g s after the stop, too late for the next start' % (cleared - port_stop))
    inside = wave['time'] <= end
    time = wave['time'][inside]
    laps = meas.lap_starts(time, pairs(wave, inside), enable)
    if len(laps) == 0:
        raise SimulationFailed('ring did not start after %.4g s' % enable)
    code, clean, done = read_code(wave, end - 0.1e-9)
    return dict(source=at, start=port_start, stop=port_stop, interval=port_stop - port_start, enable=enable,
                settle=cleared - port_stop,
                laps=laps, time=time, pairs=pairs(wave, inside), code=code, clean=clean, done=done, end=end)


def energy(wave, begin, end):
    inside = (wave['time'] >= begin) & (wave['time'] <= end)
    time, current = wave['time'][inside], -wave['supply'][inside]
    return wave['vdd'] * float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(time)))


def characterise(spice, folder, vdd):
    """Line and ports of plain conversions: ring shape, buffer delays, dither step and power."""
    program = Program()
    items = [(DITHER_INTERVAL, DITHER_WORD)] + [(LONG_INTERVAL + offset, 0) for offset in LONG_OFFSETS]
    spans = conversions(program, FIRST_START, items)
    wave = transient(spice, program, spans[-1][1], os.path.join(folder, 'tdc_plain.txt'), vdd)
    runs = [conversion(wave, span) for span in spans]
    dithered, plain = runs[0], runs[1]

    # ring shape of lap 1, and the comparators' sampling delay from the
    # positions that three conversions a third of a step apart read
    shape = meas.transitions(plain['time'], plain['pairs'], 1, plain['enable'])
    ring = shape[-1] - shape[0]
    windows = []
    for run in runs[1:]:
        if not run['clean'] or not run['done']:
            raise SimulationFailed('3 ns conversion read code %d clean %d done %d'
                                   % (run['code'], run['clean'], run['done']))
        times, places = meas.line_events(run['time'], run['pairs'])
        p = run['code'] % meas.POSITIONS
        reached = times[(places == p) & (times > run['stop'])]
        left = times[(places == (p + 1) % meas.POSITIONS) & (times > run['stop'])]
        if len(reached) == 0 or not np.any(left > reached[0]):
            raise SimulationFailed('the line never shows position %d after the stop' % p)
        windows.append((reached[0] - run['stop'], left[left > reached[0]][0] - run['stop']))
    # The bounds come from different comparators, so they may cross by a
    # comparator's own offset. The middle serves either way.
    window = (max(low for low, _ in windows), min(high for _, high in windows))
    delay = 0.5 * (window[0] + window[1])

    first = [run['laps'][0] - run['start'] for run in (dithered, plain)]
    idle = vdd * np.mean(-wave['supply'][(wave['time'] > plain['end'] - 0.3e-9) & (wave['time'] <= plain['end'])])
    used = energy(wave, plain['source'], plain['end'])
    power = (used + idle * (10e-9 - (plain['end'] - plain['source']))) / 10e-9
    print('plain: ring %.2f ps, comparators sample %.1f to %.1f ps after the stop port, first lap %.2f %.2f ps'
          % (ring * 1e12, window[0] * 1e12, window[1] * 1e12, first[0] * 1e12, first[1] * 1e12), file=sys.stderr)
    return dict(shape=shape - plain['start'], ring=ring, lap0=plain['laps'][0] - plain['start'],
                predicted=shape[:meas.POSITIONS] - plain['start'] - delay, delay=delay,
                start_buffer=plain['start'] - plain['source'],
                stop_buffer=plain['stop'] - (plain['source'] + LONG_INTERVAL),
                dither_step=(first[0] - first[1]) / DITHER_WORD, power=power,
                gap=max(run['settle'] for run in runs) + SETTLE)


def readings(spice, folder, vdd, found, targets, tag):
    """Plain conversions at the target intervals, each read at its own comparators."""
    items = [(target + found['start_buffer'] - found['stop_buffer'], 0) for target in targets]
    program = Program()
    spans = conversions(program, FIRST_START, items, found['gap'])
    wave = transient(spice, program, spans[-1][1], os.path.join(folder, 'tdc_pass%s.txt' % tag), vdd)
    reads = []
    for span in spans:
        run = conversion(wave, span)
        fine = [logic(wave, name, span[1] - 0.1e-9, True) for name in COMPARATORS]
        reads.append((run['interval'], fine))
    return reads


def converter(header, netlist, folder, vdd):
    """Step, latency, dither step and the 24 edges of one ring period of the converter, comparators included."""
    spice, began = session(folder, header, netlist, vdd)
    try:
        found = characterise(spice, folder, vdd)
        result = locate(spice, folder, vdd, found)
    finally:
        spice.close()
        with open(os.path.join(folder, 'tdc_spice.log'), 'w') as handle:
            handle.write(''.join(spice.log))
    result['cpu_s'] = cpu() - began
    return result


def quick(header, netlist, folder, vdd):
    """Step, latency, dither step and ring period from one plain run and edge 0 alone."""
    spice, began = session(folder, header, netlist, vdd)
    try:
        found = characterise(spice, folder, vdd)
        low, high, count = bisect_edge(spice, folder, vdd, found, 0)
    finally:
        spice.close()
        with open(os.path.join(folder, 'tdc_spice.log'), 'w') as handle:
            handle.write(''.join(spice.log))
    result = meas.summary(found['ring'], 0.5 * (low + high), found['shape'][0] - found['lap0'], found['dither_step'])
    result['uncertainty'] = (high - low) / result['step_s']
    result['conversions'] = count
    result['power_w'] = found['power']
    result['cpu_s'] = cpu() - began
    return result


def bisect_edge(spice, folder, vdd, found, p):
    """Bracket of edge p to RESOLUTION steps, from four plain conversions within a step of its prediction."""
    ring = found['ring']
    step = ring / meas.POSITIONS
    predicted = np.array(found['predicted'])
    targets = list(predicted[p] + step * np.array([-0.75, -0.25, 0.25, 0.75]))
    reads, walk = [], 0
    for number in range(QUICK_PASSES):
        reads += readings(spice, folder, vdd, found, targets, 'q%d' % number)
        before, after = meas.brackets(reads, predicted, ring)
        low, high = before[p], after[p]
        walk += np.isfinite(low) != np.isfinite(high)
        target = meas.bisect_target(low, high, step, RESOLUTION, step * 2 ** walk)
        if target is None:
            return float(low), float(high), len(reads)
        targets = [target]
    raise SimulationFailed('edge %d not bracketed to %g steps after %d passes' % (p, RESOLUTION, QUICK_PASSES))


def locate(spice, folder, vdd, found):
    ring = found['ring']
    step = ring / meas.POSITIONS
    predicted = np.array(found['predicted'])
    walks = np.zeros(meas.POSITIONS, dtype=int)
    reads = []

    # Every pass converts once at each edge not yet located, which halves its
    # bracket. The first pass aims at the line's crossings less the common
    # sampling delay, and later passes move unlocated edges by the median
    # offset of those already bracketed.
    for number in range(PASSES):
        before, after = meas.brackets(reads, predicted, ring)
        targets = meas.probes(before, after, predicted, step, RESOLUTION, walks)
        if all(target is None for target in targets):
            break
        walks += np.isfinite(before) != np.isfinite(after)
        print('pass %d: %d conversions, ngspice at %.0f CPU-s' % (number, sum(x is not None for x in targets),
                                                                 spice.cpu()), file=sys.stderr)
        reads += readings(spice, folder, vdd, found, [x for x in targets if x is not None], str(number))
        before, after = meas.brackets(reads, predicted, ring)
        both = np.isfinite(before) & np.isfinite(after)
        if np.any(both):
            predicted = predicted + np.median(0.5 * (before + after)[both] - predicted[both])

    before, after = meas.brackets(reads, predicted, ring)
    edges, widths = meas.located(before, after)
    step, dnl, missing = meas.linearity(edges, ring)
    code0 = edges[0] - (found['shape'][0] - found['lap0'])
    return dict(step_s=step, ring_period_s=ring, transitions_s=[float(edge) for edge in edges],
                code0_interval_s=code0, latency_s=-code0, dither_step_s=found['dither_step'],
                dnl=dnl, missing=missing, uncertainty=float(np.max(np.abs(widths)) / step),
                conversions=len(reads), power_w=found['power'])


def confirm(spice, folder, vdd, found, result):
    """Conversions at code centres, read from the banks as the logic reads them, against the edges found."""
    ring, edges = result['ring_period_s'], np.array(result['transitions_s'])
    targets = [meas.centre(p, edges, ring) for p in CHECKED]
    long_code = meas.code_at(LONG_INTERVAL, edges, ring, 1)
    laps, p = divmod(long_code, meas.POSITIONS)
    targets.append(meas.centre(p, edges, ring) + (laps - 1) * ring)

    items = [(target + found['start_buffer'] - found['stop_buffer'], 0) for target in targets]
    program = Program()
    spans = conversions(program, FIRST_START, items, found['gap'])
    wave = transient(spice, program, spans[-1][1], os.path.join(folder, 'tdc_confirm.txt'), vdd)
    errors, margins = 0, []
    step = result['step_s']
    for span in spans:
        run = conversion(wave, span)
        want = meas.code_at(run['interval'], edges, ring, 1)
        local = meas.nearest(run['interval'], edges, ring)
        margins.append(float(np.min(np.abs(local - edges))) / step)
        if run['code'] != want or not run['clean'] or not run['done']:
            errors += 1
            print('confirm: interval %.2f ps expected %d, read %d clean %d done %d'
                  % (run['interval'] * 1e12, want, run['code'], run['clean'], run['done']), file=sys.stderr)
    return errors, min(margins)


def session(folder, header, netlist, vdd):
    began = cpu()
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, 'tdc.sp')
    with open(path, 'w') as handle:
        handle.write(deck(header, netlist, vdd))
    return Spice(path, folder), began


def cpu():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime + clock.process_time()


def tdc_step(run_dir, header, netlist):
    """Older form of converter() for the loop bench."""
    found = converter(header, netlist, run_dir, float(os.environ.get('SIGNOFF_VDD', '1.8')))
    return dict(step_ps=found['step_s'] * 1e12, ring_period_ps=found['ring_period_s'] * 1e12,
                dither_step_ps=found['dither_step_s'] * 1e12, latency_codes=found['latency_s'] / found['step_s'])


def main():
    began = cpu()
    folder = os.environ.get('SIGNOFF_DIR', os.getcwd())
    header = os.environ['SIGNOFF_HEADER']
    netlist = os.environ['SIGNOFF_NETLIST']
    vdd = float(os.environ['SIGNOFF_VDD'])
    spice, _ = session(folder, header, netlist, vdd)
    try:
        found = characterise(spice, folder, vdd)
        result = locate(spice, folder, vdd, found)
        errors, margin = confirm(spice, folder, vdd, found, result)
    finally:
        spice.close()
        with open(os.path.join(folder, 'tdc_spice.log'), 'w') as handle:
            handle.write(''.join(spice.log))
    figures = dict(step_ps=result['step_s'] * 1e12,
                   dnl_lsb=meas.worst(result['dnl']),
                   missing_codes=result['missing'],
                   confirm_errors=errors,
                   confirm_margin_lsb=margin,
                   edge_uncertainty_lsb=result['uncertainty'],
                   edge_conversions=result['conversions'],
                   ring_period_ps=result['ring_period_s'] * 1e12,
                   dither_step_ps=result['dither_step_s'] * 1e12,
                   latency_ps=result['latency_s'] * 1e12,
                   tdc_power_mw=result['power_w'] * 1e3,
                   cpu_s=cpu() - began)
    print('edges (ps): ' + ' '.join('%.2f' % (edge * 1e12) for edge in result['transitions_s']), file=sys.stderr)
    print('dnl by code: ' + ' '.join('%.3f' % value for value in result['dnl']), file=sys.stderr)
    for name, value in figures.items():
        print('%s = %.6g' % (name, value))


if __name__ == '__main__':
    try:
        main()
    except (SimulationFailed, ValueError, OSError, KeyError) as error:
        print('tdc bench failed: %s' % error, file=sys.stderr)
        sys.exit(1)
