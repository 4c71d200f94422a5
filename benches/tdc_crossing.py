import os
import resource
import sys
import time as clock

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from meas import tdc_crossing as meas  # noqa: E402
from tdc import (  # noqa: E402
    DITHER_WORD, EDGE, MAX_STEP, NODES, OUTPUT_LOAD, OUTPUTS, SOURCES, TIME_STEP,
    SimulationFailed, pwl, standard_cell)
from tdc import Spice as LineSpice  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WARM_STOP = 0.2e-9
GAP = 3.0e-9
FIRST_START = WARM_STOP + GAP
MARGIN = 0.25e-9
DITHER_STOP = 1.6e-9
CROSSING_STOP = 3.0e-9
APERTURE_OFFSETS = (0.0, 8e-12, 16e-12)
LAP = 1
HINGE = 0.1e-9
LENGTH = 400e-9
PROBES = ['start', 'stop', 'xdut.sclk', 'xdut.en', 'xdut.clear'] + OUTPUTS + NODES


def alter(source, edges, vdd, level=0):
    return 'alter @%s[pwl] = [ %s ]' % (source, pwl(edges, vdd, level))


def deck(header, netlist):
    lines = ['* tdc bench',
             '.include %s' % header,
             '.include %s' % netlist,
             '.include %s' % os.path.join(ROOT, 'spice/tdc.spice')]
    lines += standard_cell('sky130_fd_sc_hd__buf_2')
    # device bypass moved the line's crossings by 0.05 ps (tt, ss)
    lines += ['.option method=trap klu bypass=1',
              'vtdc vdd 0 {vdd}',
              'vbuf vdb 0 {vdd}',
              'vss vss 0 0']
    inputs = [('vst', 'st_in'), ('vsp', 'sp_in'), ('vbk', 'bk_in'), ('vd2', 'd2_in'), ('vd1', 'd1_in'),
              ('vd0', 'd0_in')]
    for source, net in inputs:
        lines.append('%s %s 0 pwl(0 0 1n 0)' % (source, net))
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


class Spice(LineSpice):
    def __init__(self, path, workdir):
        super().__init__(path, workdir)
        self.stages = []
        self.started = False

    def mark(self, stage):
        self.stages.append((stage, self.cpu()))


def transient(spice, stop, path, vdd):
    """Run or resume the transient to just past stop and read every probe from time 0."""
    spice.run('delete all', 'stop when time > %.6fn' % (stop * 1e9))
    if spice.started:
        spice.run('resume')
    else:
        spice.run('save %s vtdc#branch' % ' '.join('v(%s)' % name for name in PROBES),
                  'tran %s %.6fn 0 %s' % (TIME_STEP, LENGTH * 1e9, MAX_STEP))
        spice.started = True
    spice.run('wrdata %s %s i(vtdc)' % (path, ' '.join('v(%s)' % name for name in PROBES)))
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * (len(PROBES) + 1) or data.shape[0] < 100:
        raise SimulationFailed('%s: unexpected shape %s' % (path, data.shape))
    wave = {'time': data[:, 0]}
    for k, name in enumerate(PROBES + ['supply']):
        wave[name] = data[:, 2 * k + 1]
    if data[-1, 0] < stop:
        raise SimulationFailed('%s ends at %.4g s' % (path, data[-1, 0]))
    wave['vdd'] = vdd
    return wave


def edge_after(wave, name, after, direction=1):
    found = meas.crossings(wave['time'], wave[name] - wave['vdd'] / 2, direction)
    found = found[found > after]
    if len(found) == 0:
        raise SimulationFailed('no edge on %s after %.4g s' % (name, after))
    return found[0]


def read_code(wave, at):
    index = int(np.searchsorted(wave['time'], at))
    bits = {name: int(wave[name][index] > wave['vdd'] / 2) for name in OUTPUTS}
    fine = [bits['fine%d' % k] for k in range(12)]
    coarse_a = sum(bits['coarse_a%d' % k] << k for k in range(5))
    coarse_b = sum(bits['coarse_b%d' % k] << k for k in range(5))
    return meas.decode(fine, coarse_a, coarse_b), meas.is_thermometer(fine), bits['done']


def pairs(wave):
    return [wave['xdut.node%d' % k] - wave['xdut.node%d' % (k + 12)] for k in range(12)]


class Program:
    """Source edges of the one transient of a run, added a stage at a time."""

    def __init__(self):
        self.edges = {source: [] for source in SOURCES}
        self.levels = {source: 0 for source in SOURCES}
        self.edges['vsp'] += [(WARM_STOP, 1), (WARM_STOP + 0.5e-9, 0)]
        self.count = 0
        self.word = None
        self.hinge = 0.0

    def level(self, source):
        level = self.levels[source]
        for _, new in sorted(self.edges[source]):
            level = new
        return level

    def add(self, first, intervals, gap, words):
        """Conversions from first, one every interval plus gap, with their dither words."""
        if first < self.hinge + EDGE:
            raise ValueError('stage starts at %.4g s, before its hinge at %.4g s' % (first, self.hinge))
        if self.word is None:
            self.levels.update({'vd2': (words[0] >> 2) & 1, 'vd1': (words[0] >> 1) & 1, 'vd0': words[0] & 1})
        elif words[0] != self.word:
            raise ValueError('a stage must start with the dither word that the last one ended with')
        spans, at = [], first
        for index, (interval, word) in enumerate(zip(intervals, words)):
            self.count += 1
            if index and word != words[index - 1]:
                for bit, source in ((2, 'vd2'), (1, 'vd1'), (0, 'vd0')):
                    if (word >> bit) & 1 != (words[index - 1] >> bit) & 1:
                        self.edges[source].append((spans[-1][0] + 0.5e-9, (word >> bit) & 1))
            self.edges['vst'] += [(at, 1), (at + interval + 0.3e-9, 0)]
            self.edges['vsp'] += [(at + interval, 1), (at + interval + 1e-9, 0)]
            self.edges['vbk'].append((at + 0.3e-9, self.count % 2))
            spans.append((at, at + interval + gap))
            at += interval + gap
        self.word = words[-1]

        # ngspice sets the next breakpoint of a pwl source only on one of its
        # own corners, so every source holds a corner after the pause at which
        # the next stage's edges take over.
        self.hinge = spans[-1][1] + HINGE
        for source in SOURCES:
            self.edges[source].append((self.hinge, self.level(source)))
        return spans

    def commands(self, vdd):
        return [alter(source, self.edges[source], vdd, self.levels[source]) for source in SOURCES]


def run_stage(spice, program, path, vdd, first, intervals, gap, words):
    spans = program.add(first, intervals, gap, words)
    if spans[-1][1] > LENGTH - HINGE:
        raise SimulationFailed('conversions run to %.4g s, past the transient' % spans[-1][1])
    spice.run(*program.commands(vdd))
    return transient(spice, spans[-1][1], path, vdd), spans


def conversion(wave, span, interval):
    """Port edges, ring start and code of the conversion started at span[0]."""
    at, end = span
    port_start = edge_after(wave, 'start', at - 0.1e-9)
    port_stop = edge_after(wave, 'stop', at + interval - 0.1e-9)
    enable = edge_after(wave, 'xdut.en', port_start)
    inside = wave['time'] <= end
    window = {name: wave[name][inside] for name in ['time'] + NODES}
    laps = meas.lap_starts(window['time'], pairs(window), enable)
    if len(laps) == 0:
        raise SimulationFailed('ring did not start after %.4g s' % enable)
    code, clean, done = read_code(wave, end - 0.1e-9)
    return dict(at=at, stop=at + interval, port_start=port_start, port_stop=port_stop, enable=enable,
                laps=laps, wave=window, code=code, clean=clean, done=done,
                sclk=edge_after(wave, 'xdut.sclk', port_stop),
                cleared=edge_after(wave, 'xdut.clear', port_stop, -1))


def characterise(spice, program, workdir, vdd):
    intervals = [DITHER_STOP] + [CROSSING_STOP + offset for offset in APERTURE_OFFSETS]
    words = [DITHER_WORD] + [0] * len(APERTURE_OFFSETS)
    wave, spans = run_stage(spice, program, os.path.join(workdir, 'tdc_crossing.txt'), vdd, FIRST_START,
                            intervals, GAP, words)
    runs = [conversion(wave, span, interval) for span, interval in zip(spans, intervals)]
    crossing = runs[1]

    # transitions from the line's crossings with everything in place
    edges = meas.transitions(crossing['wave']['time'], pairs(crossing['wave']), LAP, crossing['enable'])
    step, dnl, missing = meas.linearity(edges)
    ring = step * meas.POSITIONS

    # The comparators sample several codes after sclk, so the sampling instant is
    # bounded by the codes that the crossing runs read, their stops a fraction of a code apart.
    windows = []
    for run in runs[1:]:
        if not run['clean'] or not run['done']:
            raise SimulationFailed('crossing run read code %d clean %d done %d'
                                   % (run['code'], run['clean'], run['done']))
        low, high = meas.code_window(run['wave']['time'], pairs(run['wave']), run['code'], run['enable'], ring)
        windows.append((low - run['stop'], high - run['stop']))
    low, high = meas.intersect(windows)
    sample_delay = 0.5 * (low + high)

    first = [run['laps'][0] - run['port_start'] for run in runs]
    latency = ((crossing['stop'] + sample_delay - crossing['port_stop']) - first[1]) / step
    settle = max(run['cleared'] - run['stop'] for run in runs)
    return dict(step=step, dnl=dnl, missing=missing, edges=edges - crossing['at'],
                sample_delay=sample_delay, sample_window=high - low,
                aperture=crossing['stop'] + sample_delay - crossing['sclk'],
                dither_step=(first[0] - first[1]) / DITHER_WORD, latency=latency, settle=settle)


def confirm(spice, program, workdir, vdd, found):
    targets = list(meas.centres(found['edges'])) + [found['edges'][-1] + found['step'] / 2]
    expected = [meas.POSITIONS * LAP + p for p in range(meas.POSITIONS)] + [meas.POSITIONS * (LAP + 1)]
    intervals = [target - found['sample_delay'] for target in targets]
    gap = found['settle'] + MARGIN

    # the crossing runs lead, so the ring starts as it does in the loop
    wave, spans = run_stage(spice, program, os.path.join(workdir, 'tdc_confirm.txt'), vdd, program.hinge + HINGE,
                            intervals, gap, [0] * len(intervals))
    errors = 0
    for (at, end), want in zip(spans, expected):
        code, clean, done = read_code(wave, end - 0.1e-9)
        if code != want or not clean or not done:
            errors += 1
            print('confirm: expected %d, read %d clean %d done %d' % (want, code, clean, done),
                  file=sys.stderr)

    # energy of one conversion, with the idle floor spread over 10 ns
    time, current = wave['time'], -wave['supply']
    energies, idles = [], []
    for begin, end in spans:
        inside = (time >= begin) & (time <= end)
        chunk, span = current[inside], time[inside]
        energies.append(vdd * float(np.sum(0.5 * (chunk[1:] + chunk[:-1]) * np.diff(span))))
        tail = (time >= end - 0.2e-9) & (time <= end)
        idles.append(vdd * np.mean(current[tail]))
    idle = float(np.median(idles))
    cycle = float(np.median([end - begin for begin, end in spans]))
    power = (float(np.median(energies)) + idle * (10e-9 - cycle)) / 10e-9
    return errors, power


def session(run_dir, header, netlist):
    os.makedirs(run_dir, exist_ok=True)
    vdd = float(os.environ.get('SIGNOFF_VDD', '1.8'))
    path = os.path.join(run_dir, 'tdc.sp')
    with open(path, 'w') as handle:
        handle.write(deck(header, netlist))
    return Spice(path, run_dir), vdd


def tdc_step(run_dir, header, netlist):
    spice, vdd = session(run_dir, header, netlist)
    try:
        found = characterise(spice, Program(), run_dir, vdd)
    finally:
        spice.close()
    return dict(step_ps=found['step'] * 1e12, ring_period_ps=found['step'] * 24e12,
                dither_step_ps=found['dither_step'] * 1e12, latency_codes=found['latency'])


def main():
    began = clock.process_time()
    run_dir = os.environ.get('SIGNOFF_DIR', os.getcwd())
    header = os.environ['SIGNOFF_HEADER']
    netlist = os.environ['SIGNOFF_NETLIST']
    spice, vdd = session(run_dir, header, netlist)
    program = Program()
    try:
        spice.mark('load')
        found = characterise(spice, program, run_dir, vdd)
        spice.mark('crossings')
        print('sampling instant %.1f ps after sclk, window %.1f ps, settle %.2f ns'
              % (found['aperture'] * 1e12, found['sample_window'] * 1e12, found['settle'] * 1e9), file=sys.stderr)
        errors, power = confirm(spice, program, run_dir, vdd, found)
        spice.mark('confirm')
        spice.run('rusage all')
    finally:
        spice.close()
        with open(os.path.join(run_dir, 'tdc_spice.log'), 'w') as handle:
            handle.write(''.join(spice.log))
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = dict(step_ps=found['step'] * 1e12,
                   dnl_lsb=meas.worst(found['dnl']),
                   missing_codes=found['missing'],
                   dither_step_ps=found['dither_step'] * 1e12,
                   ring_period_ps=found['step'] * 24e12,
                   latency_codes=found['latency'],
                   confirm_errors=errors,
                   tdc_power_mw=power * 1e3,
                   cpu_s=children.ru_utime + children.ru_stime + clock.process_time() - began)
    print('dnl by code: ' + ' '.join('%.3f' % value for value in found['dnl']), file=sys.stderr)
    print('edges (ps): ' + ' '.join('%.2f' % (edge * 1e12) for edge in found['edges']), file=sys.stderr)
    print('ngspice CPU-s: ' + ' '.join('%s %.1f' % (stage, used) for stage, used in spice.stages), file=sys.stderr)
    for name, value in figures.items():
        print('%s = %.6g' % (name, value))


if __name__ == '__main__':
    try:
        main()
    except (SimulationFailed, ValueError, OSError, KeyError) as error:
        print('tdc bench failed: %s' % error, file=sys.stderr)
        sys.exit(1)
