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

EDGE = 0.05e-9
WARM_STOP = 0.3e-9
FIRST_START = 3.0e-9
GAP = 2.8e-9
DITHER_STOP = 1.6e-9
CROSSING_STOP = 3.2e-9
LAP = 2
DITHER_WORD = 7
OUTPUT_LOAD = '2f'

FINE = ['fine%d' % k for k in range(11, -1, -1)]
COARSE_A = ['coarse_a%d' % k for k in range(4, -1, -1)]
COARSE_B = ['coarse_b%d' % k for k in range(4, -1, -1)]
OUTPUTS = FINE + COARSE_A + COARSE_B + ['done']
NODES = ['xdut.node%d' % k for k in range(24)]
PROBES = ['start', 'stop', 'xdut.sclk', 'xdut.en'] + OUTPUTS + NODES
SOURCES = ['vst', 'vsp', 'vbk', 'vd2', 'vd1', 'vd0']


class SimulationFailed(RuntimeError):
    pass


def pwl(edges, level=0):
    points = [(0.0, level)]
    for at, new in sorted(edges):
        points.append((at, level))
        points.append((at + EDGE, new))
        level = new
    points.append((1e-6, level))
    return ' '.join('%.5gn %s' % (at * 1e9, 'vhigh' if value else 0) for at, value in points)


def alter(source, edges, vdd, level=0):
    values = []
    for token in pwl(edges, level).split():
        values.append(str(vdd) if token == 'vhigh' else token)
    return 'alter @%s[pwl] = [ %s ]' % (source, ' '.join(values))


def deck(header, netlist):
    lines = ['* tdc bench',
             '.include %s' % header,
             '.include %s' % netlist,
             '.include %s' % os.path.join(ROOT, 'spice/tdc.spice'),
             '.include %s' % CELLS,
             '.option method=trap klu',
             '.param vhigh={vdd}',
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

    def close(self):
        try:
            self.process.stdin.write('quit\n')
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.process.wait(timeout=60)


def transient(spice, stop, path, vdd):
    spice.run('tran 5p %.5gn 0 20p' % (stop * 1e9),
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


def first_crossing(wave, after):
    found = meas.crossings(wave['time'], wave['xdut.node0'] - wave['xdut.node12'], 1)
    found = found[found > after]
    if len(found) == 0:
        raise SimulationFailed('ring did not start after %.4g s' % after)
    return found[0]


def pairs(wave):
    return [wave['xdut.node%d' % k] - wave['xdut.node%d' % (k + 12)] for k in range(12)]


def characterise(spice, workdir, vdd):
    start_a = FIRST_START
    start_b = start_a + DITHER_STOP + GAP
    end = start_b + CROSSING_STOP + GAP
    dither_bits = [(DITHER_WORD >> bit) & 1 for bit in (2, 1, 0)]
    spice.run(alter('vst', [(start_a, 1), (start_a + DITHER_STOP + 0.4e-9, 0), (start_b, 1),
                            (start_b + CROSSING_STOP + 0.2e-9, 0)], vdd),
              alter('vsp', [(WARM_STOP, 1), (WARM_STOP + 0.5e-9, 0), (start_a + DITHER_STOP, 1),
                            (start_a + DITHER_STOP + 1e-9, 0), (start_b + CROSSING_STOP, 1),
                            (start_b + CROSSING_STOP + 1e-9, 0)], vdd),
              alter('vbk', [(start_a + 0.3e-9, 1), (start_b + 0.3e-9, 0)], vdd),
              *[alter(source, [(start_a + 0.5e-9, 0)], vdd, bit) for source, bit in
                zip(('vd2', 'vd1', 'vd0'), dither_bits)])
    wave = transient(spice, end, os.path.join(workdir, 'tdc_crossing.txt'), vdd)

    # start port edges and first node 0 crossing of each conversion
    port_a = edge_after(wave, 'start', start_a - 0.1e-9)
    port_b = edge_after(wave, 'start', start_b - 0.1e-9)

    # the unpowered line crosses at random, so laps count from the enable
    run_a = edge_after(wave, 'xdut.en', port_a)
    run_b = edge_after(wave, 'xdut.en', port_b)
    first_a = first_crossing(wave, run_a)
    edges = meas.transitions(wave['time'], pairs(wave), LAP, run_b)
    first_b = first_crossing(wave, run_b)
    step, dnl, missing = meas.linearity(edges)

    # the comparators decide well after the clock edge, so the sampling instant is
    # placed from the code that the crossing run itself reads
    stop_pwl = start_b + CROSSING_STOP
    sclk = edge_after(wave, 'xdut.sclk', start_b)
    code, clean, done = read_code(wave, end - 0.1e-9)
    if not clean or not done:
        raise SimulationFailed('crossing run read code %d clean %d done %d' % (code, clean, done))
    lap, p = divmod(code, meas.POSITIONS)
    bounds = meas.transitions(wave['time'], pairs(wave), lap, run_b)
    sample = 0.5 * (bounds[p] + bounds[p + 1])
    return dict(step=step, dnl=dnl, missing=missing, edges=edges - start_b, sample_delay=sample - stop_pwl,
                aperture=sample - sclk,
                dither_step=((first_a - port_a) - (first_b - port_b)) / DITHER_WORD,
                latency=((sample - edge_after(wave, 'stop', start_b)) - (first_b - port_b)) / step)


def confirm(spice, workdir, vdd, found):
    targets = list(meas.centres(found['edges'])) + [found['edges'][-1] + found['step'] / 2]
    expected = [meas.POSITIONS * LAP + p for p in range(meas.POSITIONS)] + [meas.POSITIONS * (LAP + 1)]
    start, stop, bank, reads, spans = [], [], [], [], []
    at = FIRST_START
    for index, target in enumerate(targets):
        interval = target - found['sample_delay']
        start += [(at, 1), (at + interval + 0.3e-9, 0)]
        stop += [(at + interval, 1), (at + interval + 1e-9, 0)]
        bank.append((at + 0.3e-9, (index + 1) % 2))
        spans.append((at, at + interval + GAP))
        at += interval + GAP
        reads.append(at + 0.1e-9)
    reads[-1] = at - 0.1e-9
    spice.run(alter('vst', start, vdd),
              alter('vsp', [(WARM_STOP, 1), (WARM_STOP + 0.5e-9, 0)] + stop, vdd),
              alter('vbk', bank, vdd),
              *[alter(source, [(0.5e-6, 0)], vdd) for source in ('vd2', 'vd1', 'vd0')])
    wave = transient(spice, at, os.path.join(workdir, 'tdc_confirm.txt'), vdd)
    errors = 0
    for when, want in zip(reads, expected):
        code, clean, done = read_code(wave, when)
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
        tail = (time >= end - 0.4e-9) & (time <= end)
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
        found = characterise(spice, run_dir, vdd)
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
    try:
        found = characterise(spice, run_dir, vdd)
        print('comparator aperture %.1f ps' % (found['aperture'] * 1e12), file=sys.stderr)
        errors, power = confirm(spice, run_dir, vdd, found)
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
    for name, value in figures.items():
        print('%s = %.6g' % (name, value))


if __name__ == '__main__':
    try:
        main()
    except (SimulationFailed, ValueError, OSError, KeyError) as error:
        print('tdc bench failed: %s' % error, file=sys.stderr)
        sys.exit(1)
