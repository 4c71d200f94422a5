import os
import re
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

SOURCE_OHMS = 50
EDGE = 100e-12
OUTPUT_LOAD = '2f'
TAP_LOAD = '3f'
STEPS_A_RING = 28
PLAIN_STEPS_A_RING = 24
PROBE_LENGTH = 5e-9
PROBE_STEP = '15p'

# comb
ENABLE_AT = 0.2e-9
FIRST_LAPS = 3
SPACING_LAPS = 1.8
WIDTH_LAPS = 0.7
SWEEP = 16
CHUNK = 12
RESOLUTION = 0.125
FILL_PASSES = 3
QUICK_FILL_PASSES = 1
QUIET = 30e-12
RING_AGREEMENT = 0.02

# plain conversions
FIRST_START = 1.0e-9
SETTLE = 1.6e-9
READ_BEFORE = 0.1e-9
STOP_LOW = 0.3e-9
PLAIN_INTERVAL = 3.0e-9
DITHER_WORD = 7
DITHER_INTERVAL = 2.0e-9
CYCLE = 10e-9
HINGE = 0.1e-9
DITHER_SETUP = 0.5e-9
NARROWEST_NEAR = 2.5e-9
CONFIRM = ((2.0e-9, (23, 24)), (3.5e-9, (11, 12)), (5.5e-9, (5,)))

FINE = ['fine%d' % k for k in range(11, -1, -1)]
COARSE_A = ['coarse_a%d' % k for k in range(4, -1, -1)]
COARSE_B = ['coarse_b%d' % k for k in range(4, -1, -1)]
OUTPUTS = FINE + COARSE_A + COARSE_B + ['done']
NODES = ['node%d' % k for k in range(24)]
COMPARATORS = ['fine%d' % k for k in range(12)]
COMB_CLOCK = 'sclk0'
COMB_PROBES = ['v(%s)' % name for name in NODES + COMPARATORS + ['stop', COMB_CLOCK]]


class SimulationFailed(RuntimeError):
    pass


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


def pwl(edges, vdd, level=0):
    """Corners of a pwl source from (time, level) pairs, each edge EDGE long."""
    points = [(0.0, level)]
    for at, new in sorted(edges):
        if at < points[-1][0] + EDGE / 2:
            raise ValueError('edges closer than %g s' % (EDGE / 2))
        if new == 'hold':
            points.append((at, level))
            continue
        points.append((at, level))
        points.append((at + EDGE, new))
        level = new
    points.append((1e-6, level))
    return ' '.join('%.6fn %g' % (at * 1e9, vdd if value else 0) for at, value in points)


class Spice:
    """One ngspice session on a deck, driven through its standard input."""

    def __init__(self, path, workdir):
        self.workdir = workdir
        self.process = subprocess.Popen(['ngspice', '-p', path], cwd=workdir, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.marks = 0
        self.log = []
        self.started = False
        self.run('set num_threads=1', 'set filetype=binary')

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

    def transient(self, step, until, probes, name):
        """Run or resume the transient to until and read every probe from time 0."""
        self.run('delete all', 'stop when time > %.6fn' % (until * 1e9))
        if self.started:
            self.run('resume')
        else:
            self.run('save %s' % ' '.join(probes), 'tran %s 1u 0 %s' % (step, step))
            self.started = True
        path = os.path.join(self.workdir, name)
        self.run('write %s %s' % (path, ' '.join(probes)))
        wave = read_raw(path, probes)
        if wave['time'][-1] < until:
            raise SimulationFailed('%s ends at %.4g s, before %.4g s' % (name, wave['time'][-1], until))
        return wave

    def cpu(self):
        with open('/proc/%d/stat' % self.process.pid) as handle:
            fields = handle.read().rsplit(')', 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf('SC_CLK_TCK')

    def close(self, folder, name):
        try:
            self.process.stdin.write('quit\n')
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.process.wait(timeout=60)
        with open(os.path.join(folder, name), 'w') as handle:
            handle.write(''.join(self.log))


def read_raw(path, probes):
    """Vectors of an ngspice binary raw file, by the names they were written under."""
    with open(path, 'rb') as handle:
        data = handle.read()
    marker = data.find(b'Binary:\n')
    if marker < 0:
        raise SimulationFailed('%s is not a binary raw file' % path)
    header = data[:marker].decode('ascii', 'replace').splitlines()
    count = points = None
    names = []
    for number, line in enumerate(header):
        if line.startswith('No. Variables:'):
            count = int(line.split(':')[1])
        elif line.startswith('No. Points:'):
            points = int(line.split(':')[1])
        elif line.startswith('Variables:'):
            names = [row.split()[1].lower() for row in header[number + 1:number + 1 + count]]
    values = np.frombuffer(data, dtype='<f8', offset=marker + len(b'Binary:\n'))
    if count is None or points is None or values.size != count * points:
        raise SimulationFailed('%s holds %d values, not %s by %s' % (path, values.size, points, count))
    values = values.reshape(points, count)
    wave = {'time': values[:, 0]}
    for probe in probes:
        key = probe.lower()
        if key not in names:
            raise SimulationFailed('%s lacks %s' % (path, probe))
        wave[probe] = values[:, names.index(key)]
    if points < 100 or np.any(np.diff(wave['time']) <= 0):
        raise SimulationFailed('%s holds %d points or a time that does not rise' % (path, points))
    return wave


def edges_of(wave, name, vdd, direction=1):
    return meas.crossings(wave['time'], wave[name] - 0.5 * vdd, direction)


def edge_after(wave, name, vdd, after, direction=1):
    found = edges_of(wave, name, vdd, direction)
    found = found[found > after]
    if len(found) == 0:
        raise SimulationFailed('no edge on %s after %.4g s' % (name, after))
    return float(found[0])


def cpu():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime + clock.process_time()


# comb of stops

def fet(name, drain, gate, source, kind, width):
    """A kit transistor with its junction areas, as xschem writes it."""
    body = 'vdd' if kind == 'pfet' else 'vss'
    return ("%s %s %s %s %s sky130_fd_pr__%s_01v8 L=0.15 W=%g nf=1 ad='int((nf+1)/2) * W/nf * 0.29' "
            "as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
            "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1"
            % (name, drain, gate, source, body, kind, width))


def drivers(start_in, start, dither_in, dither):
    """Reference buffer and dither buffers, the instances that come before the TDC in both decks.

    The kit draws each device's mismatch in the order of instances, so both
    decks place these first and the line, comparators and clock tree next,
    which gives those the same draws in a mismatch sample.
    """
    lines = ['xref vdb vss %s %s ref_buf' % (start_in, start)]
    for bit in (2, 1, 0):
        lines.append('xd%d %s vss vss vdb vdb %s sky130_fd_sc_hd__buf_2' % (bit, dither_in[bit], dither[bit]))
    return lines


def comb_cell(path=os.path.join(ROOT, 'spice/tdc.spice')):
    """Line, comparators and clock tree as the top level instantiates them, in its order."""
    with open(path) as handle:
        text = handle.read().replace('\n+', ' ')
    body = text[text.index('.subckt tdc '):text.index('.ends')].split('\n')[1:]
    instances = [line.split() for line in body if line[:1].lower() == 'x']
    kept = [words for words in instances if re.fullmatch(r'x(line|saff\d+|clock)', words[0].lower())]
    if len(kept) != 14 or instances[:len(kept)] != kept:
        raise SimulationFailed('%s does not begin with its line, twelve comparators and clock tree' % path)
    ports = ['vdd', 'vss', 'en', 'enb', 'stop', 'stop_n'] + NODES + COMPARATORS + ['tap0', 'tap12', COMB_CLOCK]
    return ['.subckt tdc_comb %s' % ' '.join(ports)] + [' '.join(words) for words in kept] + ['.ends tdc_comb']


def comb_deck(header, netlist, vdd):
    lines = ['* tdc comb of stops in one ring run',
             '.include %s' % header,
             '.include %s' % netlist]
    lines += standard_cell('sky130_fd_sc_hd__buf_2') + comb_cell()
    lines += ['.option method=trap klu',
              'vtdc vdd 0 %g' % vdd,
              'vbuf vdb 0 %g' % vdd,
              'vss vss 0 0']
    lines += drivers('vss', 'ref_idle', {bit: 'vss' for bit in (2, 1, 0)},
                     {bit: 'dith%d_idle' % bit for bit in (2, 1, 0)})
    lines.append('xdut vdd vss en enb stop stop_n %s %s tap0 tap12 %s tdc_comb'
                 % (' '.join(NODES), ' '.join(COMPARATORS), COMB_CLOCK))

    # enable through a copy of the control's output stage, from its source resistance
    lines += ['ven en_src 0 pwl(0 0 1n 0)', 'ren en_src go %d' % SOURCE_OHMS,
              fet('xmxp', 'x_n', 'go', 'vdd', 'pfet', 2), fet('xmxn', 'x_n', 'go', 'vss', 'nfet', 1),
              fet('xmtgn', 'tg', 'vdd', 'go', 'nfet', 0.5), fet('xmtgp', 'tg', 'vss', 'go', 'pfet', 1),
              fet('xmdep', 'en', 'x_n', 'vdd', 'pfet', 8), fet('xmden', 'en', 'x_n', 'vss', 'nfet', 4),
              fet('xmdbp', 'enb', 'tg', 'vdd', 'pfet', 2), fet('xmdbn', 'enb', 'tg', 'vss', 'nfet', 1),
              fet('xmk3p', 'enb', 'en', 'vdd', 'pfet', 0.84), fet('xmk3n', 'enb', 'en', 'vss', 'nfet', 0.42),
              fet('xmk4p', 'en', 'enb', 'vdd', 'pfet', 0.84), fet('xmk4n', 'en', 'enb', 'vss', 'nfet', 0.42),
              'cwx_n x_n vss 1f', 'cwtg tg vss 1f', 'cw_enb enb vss 4f', 'cw_en en vss 4f']

    # the counters stand in as loads on the taps, the control as one on stop_n
    lines += ['ctap0 tap0 vss %s' % TAP_LOAD, 'ctap12 tap12 vss %s' % TAP_LOAD,
              'cw_stop_n stop_n vss 4f', 'cstop_n stop_n vss %s' % OUTPUT_LOAD]

    # stop through its source resistance into the clock tree
    lines += ['vsp stop_src 0 pwl(0 0 1n 0)', 'rsp stop_src stop %d' % SOURCE_OHMS]
    for name in COMPARATORS:
        lines.append('cl_%s %s vss %s' % (name, name, OUTPUT_LOAD))
    lines.append('.end')
    return '\n'.join(lines) + '\n'


def pairs_of(wave):
    return [wave['v(node%d)' % k] - wave['v(node%d)' % (k + 12)] for k in range(12)]


class Comb:
    """Stops into a ring that was started once, each placed at a ring phase, in chunks."""

    def __init__(self, spice, vdd, ring):
        self.spice, self.vdd, self.ring = spice, vdd, ring
        self.stops = []
        self.hinge = 0.0
        self.drift = (0.0, 0.0)
        self.delay = None
        self.reads = []
        self.step_limit = '%.3gp' % (ring / STEPS_A_RING * 1e12)

        # The comparators need longer to decide and to precharge when cold, and
        # the tree holds the clock high about 0.2 ns past the stop, so the
        # stop's width and spacing follow the ring.
        self.width, self.spacing = WIDTH_LAPS * ring, SPACING_LAPS * ring

    def start(self):
        """Ring started and run for its first laps with no stop."""
        edges = [(ENABLE_AT, 1)]
        self.spice.run('alter @ven[pwl] = [ %s ]' % pwl(edges, self.vdd))
        until = ENABLE_AT + (FIRST_LAPS + 1.5) * self.ring
        self.run(until)

    def run(self, until):
        self.wave = self.spice.transient(self.step_limit, until, COMB_PROBES, 'tdc_comb.raw')
        self.hinge = until
        wave = self.wave
        self.times, self.places = meas.line_events(wave['time'], pairs_of(wave))
        laps = meas.lap_starts(wave['time'], pairs_of(wave), ENABLE_AT)
        first = self.stops[0] if self.stops else until
        clean = laps[laps < first]
        if len(clean) < FIRST_LAPS:
            raise SimulationFailed('ring shows %d laps before the first stop' % len(clean))
        self.phases = meas.lap_phases(self.times, self.places, clean[-2], clean[-1])
        self.clean = clean[-1] - clean[-2]
        self.read()

    def read(self):
        """Ring phase at each stop's clock edge and the comparators' levels just before the next."""
        wave, vdd = self.wave, self.vdd
        rising = edges_of(wave, 'v(%s)' % COMB_CLOCK, vdd, 1)
        falling = edges_of(wave, 'v(%s)' % COMB_CLOCK, vdd, -1)
        if len(rising) != len(self.stops):
            raise SimulationFailed('%d stops gave %d clock edges' % (len(self.stops), len(rising)))
        self.reads, self.clocks = [], rising
        for number, edge in enumerate(rising):
            until = rising[number + 1] if number + 1 < len(rising) else wave['time'][-1]
            earlier = falling[falling < edge]
            quiet = earlier[-1] + QUIET if len(earlier) else ENABLE_AT
            phase = meas.clock_phase(self.times, self.places, self.phases, edge, quiet)
            fine = [meas.level(float(np.interp(until - 5e-12, wave['time'], wave['v(%s)' % name])), vdd)
                    for name in COMPARATORS]
            self.reads.append((phase, fine))
        if len(rising):
            delays = rising - np.array(self.stops)
            self.delay = float(np.median(delays))
            if len(rising) > 2:
                self.drift = drift_fit(rising, [phase for phase, _ in self.reads], self.clean)

    def place(self, targets):
        """Stops whose clock edges fall at the target phases, each soonest after the last."""
        last = self.stops[-1] if self.stops else None
        if self.reads:
            origin, phase = self.clocks[-1], self.reads[-1][0]
            delay = self.delay
        else:
            laps = meas.lap_starts(self.wave['time'], pairs_of(self.wave), ENABLE_AT)
            origin, phase, delay = laps[-1], 0.0, 0.0
        earliest = max(self.hinge + HINGE + EDGE, (last + self.spacing) if last is not None else 0.0)
        placed, order, left = [], [], list(targets)
        while left:
            edges = []
            for target in left:
                late = self.drift[0] + self.drift[1] * (earliest + delay - origin)
                clock_edge = origin + late + (target - phase) % self.clean
                clock_edge += self.clean * max(0, np.ceil((earliest + delay - clock_edge) / self.clean))
                clock_edge += self.drift[1] * (clock_edge - earliest - delay)
                edges.append(clock_edge)
            pick = int(np.argmin(edges))
            stop = edges[pick] - delay
            placed.append(stop)
            order.append(left.pop(pick))
            earliest = stop + self.spacing
            origin, phase = edges[pick], order[-1]
        self.stops += placed

        # ngspice takes the next breakpoint of a pwl source only from its own
        # corners, so the source holds a corner just after every pause, and
        # the stops of earlier chunks are left out to keep the line short.
        edges = [(self.hinge + HINGE / 2, 'hold')] if self.hinge else []
        for stop in placed:
            edges += [(stop - EDGE / 2, 1), (stop - EDGE / 2 + self.width, 0)]
        until = self.stops[-1] + self.spacing
        self.spice.run('alter @vsp[pwl] = [ %s ]' % pwl(edges + [(until + HINGE / 2, 'hold')], self.vdd))
        self.run(until)

    def edges(self, predicted=None):
        predicted = meas.guesses(self.reads, self.clean) if predicted is None else predicted
        before, after = meas.brackets(self.reads, predicted, self.clean)
        return before, after


def drift_fit(clocks, phases, ring):
    """Delay that a stop leaves in the ring, as a straight line in the time to the next stop."""
    walk = np.diff(clocks) - np.diff(phases)
    late = walk - ring * np.round(walk / ring)
    if len(late) < 4 or np.ptp(np.diff(clocks)) < 0.05 * ring:
        return float(np.median(late)), 0.0
    slope, offset = np.polyfit(np.diff(clocks), late, 1)
    return float(offset), float(slope)


def gaps(phases, ring, widest):
    """Targets that split every gap between read phases wider than widest into even parts."""
    ordered = np.sort(np.asarray(phases, dtype=float) % ring)
    ends = np.append(ordered[1:], ordered[0] + ring)
    targets = []
    for low, high in zip(ordered, ends):
        parts = int(np.ceil((high - low) / widest - 1e-9))
        targets += [low + (high - low) * k / parts for k in range(1, parts)]
    return sorted(target % ring for target in targets)


def place_all(comb, targets):
    for first in range(0, len(targets), CHUNK):
        comb.place(targets[first:first + CHUNK])


def sweep(comb, count):
    """Stops until no two neighbouring phases lie more than a ring period over count apart."""
    comb.place(list(np.arange(CHUNK) * comb.clean / CHUNK))
    for _ in range(5):
        targets = gaps([phase for phase, _ in comb.reads], comb.clean, comb.clean / count)
        if not targets:
            return
        place_all(comb, targets)
    raise SimulationFailed('the sweep leaves gaps wider than %d of a ring period' % count)


def fill(comb, passes, wanted=range(meas.POSITIONS)):
    """Stops inside every bracket of the wanted edges wider than the resolution, one for each edge that it holds."""
    step = comb.clean / meas.POSITIONS
    predicted = None
    for _ in range(passes):
        before, after = comb.edges(predicted)
        middle, width = meas.located(before, after)
        shared = {}
        for p in wanted:
            if width[p] > RESOLUTION * step:
                shared.setdefault((before[p], after[p]), []).append(p)
        if not shared:
            break
        targets = []
        for (low, high), held in shared.items():
            targets += [(low + (high - low) * k / (len(held) + 1)) % comb.clean for k in range(1, len(held) + 1)]
        place_all(comb, sorted(targets))
        predicted = middle
    before, after = comb.edges(predicted)
    return meas.located(before, after)


def comb_edges(header, netlist, folder, vdd, passes):
    """Comparator edges as ring phases at the clock edge, from one ring run."""
    path = os.path.join(folder, 'tdc_comb.sp')
    with open(path, 'w') as handle:
        handle.write(comb_deck(header, netlist, vdd))
    spice = Spice(path, folder)
    try:
        ring = probe_ring(spice, vdd)
        spice.run('destroy all')
        spice.started = False
        comb = Comb(spice, vdd, ring)
        comb.start()
        sweep(comb, SWEEP)
        edges, widths = fill(comb, passes)

        # the latency rests on edge 0 alone
        if passes < FILL_PASSES:
            edges, widths = fill(comb, FILL_PASSES, [0])
        spice.run('rusage all')
        used = spice.cpu()
    finally:
        spice.close(folder, 'tdc_comb.log')
    print('comb: %d stops, ring %.2f ps free and %.2f ps probed, drift %.2f ps a stop, clock %.1f ps after the stop, '
          'ngspice %.1f CPU-s' % (len(comb.stops), comb.clean * 1e12, ring * 1e12, comb.drift[0] * 1e12,
                                  comb.delay * 1e12, used), file=sys.stderr)
    return dict(edges=edges, widths=widths, ring=comb.clean, stops=len(comb.stops))


def probe_ring(spice, vdd):
    """Ring period of a short free run, which sets the time step of the runs that follow."""
    spice.run('alter @ven[pwl] = [ %s ]' % pwl([(ENABLE_AT, 1)], vdd))
    wave = spice.transient(PROBE_STEP, PROBE_LENGTH, COMB_PROBES, 'tdc_probe.raw')
    laps = meas.lap_starts(wave['time'], pairs_of(wave), ENABLE_AT)
    if len(laps) < 5:
        raise SimulationFailed('the ring shows %d laps in %.3g s' % (len(laps), PROBE_LENGTH))
    periods = np.diff(laps[-5:])
    if np.ptp(periods) > 0.02 * np.median(periods):
        raise SimulationFailed('the ring does not run steadily, its last laps take %s ps'
                               % ' '.join('%.1f' % (period * 1e12) for period in periods))
    return float(np.median(periods))


# plain conversions through the whole converter

PLAIN_CLOCK = 'v(xdut.sclk0)'
PLAIN_PROBES = (['v(start)', 'v(stop)', 'v(xdut.node0)', 'v(xdut.node12)', 'v(xdut.en)', PLAIN_CLOCK]
                + ['v(%s)' % name for name in OUTPUTS] + ['i(vtdc)'])
SOURCES = ('vst', 'vsp', 'vd2', 'vd1', 'vd0')


def plain_deck(header, netlist, vdd):
    lines = ['* tdc plain conversions',
             '.include %s' % header,
             '.include %s' % netlist,
             '.include %s' % os.path.join(ROOT, 'spice/tdc.spice')]
    lines += standard_cell('sky130_fd_sc_hd__buf_2')
    lines += ['.option method=trap klu',
              'vtdc vdd 0 %g' % vdd,
              'vbuf vdb 0 %g' % vdd,
              'vss vss 0 0']

    # reference through ref_buf, stop and dither word, each from its source
    lines += ['vst st_src 0 pwl(0 0 1n 0)', 'rst st_src st_in %d' % SOURCE_OHMS,
              'vsp sp_src 0 pwl(0 0 1n 0)', 'rsp sp_src stop %d' % SOURCE_OHMS]
    lines += ['vd%d d%d_in 0 pwl(0 0 1n 0)' % (bit, bit) for bit in (2, 1, 0)]
    lines += drivers('st_in', 'start', {bit: 'd%d_in' % bit for bit in (2, 1, 0)},
                     {bit: 'dith%d' % bit for bit in (2, 1, 0)})
    lines.append('xdut vdd vss start stop dith2 dith1 dith0 %s tdc' % ' '.join(OUTPUTS))

    # logic inputs as the next stage
    for name in OUTPUTS:
        lines.append('cl_%s %s vss %s' % (name, name, OUTPUT_LOAD))
    lines.append('.end')
    return '\n'.join(lines) + '\n'


class Plain:
    """Conversions through the whole TDC in one transient, added a group at a time."""

    def __init__(self, spice, vdd, ring):
        self.spice, self.vdd = spice, vdd
        self.step_limit = '%.3gp' % (ring / PLAIN_STEPS_A_RING * 1e12)
        self.hinge = 0.0
        self.word = 0
        self.start = FIRST_START
        self.levels = {source: 0 for source in SOURCES}

    def convert(self, items, name):
        """Conversions of (interval at the sources, dither word), each read just before the next start."""
        edges = {source: ([(self.hinge + HINGE / 2, 'hold')] if self.hinge else []) for source in SOURCES}
        spans, at = [], max(self.start, self.hinge + HINGE + DITHER_SETUP)
        for interval, word in items:
            if word != self.word:
                for bit in (2, 1, 0):
                    if (word >> bit) & 1 != (self.word >> bit) & 1:
                        change = (spans[-1][0] + 0.3e-9) if spans else (self.hinge + HINGE)
                        edges['vd%d' % bit].append((change, (word >> bit) & 1))
                self.word = word
            end = at + interval + SETTLE
            edges['vst'] += [(at - EDGE / 2, 1), (at - EDGE / 2 + (end - at) / 2, 0)]

            # The stop stays high until shortly before the next start, as the
            # divider's edge does in the loop, because a comparator near its
            # edge can take most of a nanosecond to decide when cold.
            edges['vsp'] += [(at + interval - EDGE / 2, 1), (end - STOP_LOW, 0)]
            spans.append((at, at + interval, end))
            at = end
        until = spans[-1][2]
        levels = self.levels
        for source in SOURCES:
            corners = sorted(edges[source]) + [(until + HINGE / 2, 'hold')]
            self.spice.run('alter @%s[pwl] = [ %s ]' % (source, pwl(corners, self.vdd, levels[source])))
            for _, level in corners:
                if level != 'hold':
                    levels[source] = level
        self.hinge, self.start = until, until
        wave = self.spice.transient(self.step_limit, until, PLAIN_PROBES, name)
        return wave, spans


def record(wave, span, vdd):
    """Port edges, clock edge, lap starts and code of the conversion of one span."""
    at, stop, end = span
    start = edge_after(wave, 'v(start)', vdd, at - 0.2e-9)
    stop = edge_after(wave, 'v(stop)', vdd, start)
    clock_edge = edge_after(wave, PLAIN_CLOCK, vdd, stop - 0.1e-9)
    inside = (wave['time'] > start) & (wave['time'] < clock_edge)
    pair = wave['v(xdut.node0)'][inside] - wave['v(xdut.node12)'][inside]
    laps = meas.crossings(wave['time'][inside], pair, 1)
    read = end - READ_BEFORE
    inside = (wave['time'] > stop) & (wave['time'] < read)
    settled = stop
    bits = {}
    for name in OUTPUTS:
        value = wave['v(%s)' % name]
        changes = np.concatenate([meas.crossings(wave['time'][inside], value[inside] - 0.5 * vdd, direction)
                                  for direction in (1, -1)])
        settled = max([settled] + list(changes))
        bits[name] = meas.level(float(np.interp(read, wave['time'], value)), vdd)
    decided = max([stop] + [float(edge) for name in FINE for direction in (1, -1)
                            for edge in meas.crossings(wave['time'][inside], wave['v(%s)' % name][inside] - 0.5 * vdd,
                                                       direction)])
    found = dict(source=at, start=start, stop=stop, interval=stop - start, clock=clock_edge, laps=laps,
                 end=end, read=read, settle=settled - stop, done=bits['done'], decided=decided - stop,
                 halt=edge_after(wave, 'v(xdut.en)', vdd, stop, -1) - stop)
    if None in bits.values():
        print('conversion at %.3f ns: %s undecided %.3g s after the stop'
              % (at * 1e9, ' '.join(name for name in OUTPUTS if bits[name] is None), read - stop), file=sys.stderr)
        return dict(found, code=None, clean=False)
    fine = [bits['fine%d' % k] for k in range(12)]
    coarse_a = sum(bits['coarse_a%d' % k] << k for k in range(5))
    coarse_b = sum(bits['coarse_b%d' % k] << k for k in range(5))
    return dict(found, code=meas.decode(fine, coarse_a, coarse_b), clean=meas.is_thermometer(fine))


def steady_ring(laps):
    if len(laps) < 4:
        raise SimulationFailed('a plain conversion shows %d laps' % len(laps))
    return float(np.median(np.diff(laps[2:])))


def power(wave, run, vdd):
    """Power of one conversion every CYCLE, from its start to the next start and idle after that.

    The idle current is taken before the stop falls, when the line is at rest
    and the comparators hold their code.
    """
    begin, end = run['start'] - 0.05e-9, run['end'] - 0.05e-9
    quiet = run['end'] - STOP_LOW
    used = vdd * meas.energy(wave['time'], -wave['i(vtdc)'], begin, end)
    idle = vdd * meas.energy(wave['time'], -wave['i(vtdc)'], quiet - 0.2e-9, quiet) / 0.2e-9
    return (used + idle * (CYCLE - (end - begin))) / CYCLE


def confirm_codes(edges, ring):
    """Codes across a wrap, the half change and the counter hand-overs, and the narrowest code of the comb.

    Positions given together are taken as neighbouring codes, the first of
    them at the centre nearest its interval.
    """
    widths = np.diff(np.append(edges, edges[0] + ring))
    groups = list(CONFIRM) + [(NARROWEST_NEAR, (int(np.argmin(widths)),))]
    codes = []
    for near, places in groups:
        base = meas.POSITIONS + places[0]
        first = base + meas.POSITIONS * int(np.floor((near - meas.centre(base, edges, ring)) / ring + 0.5))
        for code in (first + p - places[0] for p in places):
            if code not in codes:
                codes.append(code)
    return codes


def measure(header, netlist, folder, vdd, passes, confirming):
    began = cpu()
    os.makedirs(folder, exist_ok=True)
    comb = comb_edges(header, netlist, folder, vdd, passes)

    path = os.path.join(folder, 'tdc_plain.sp')
    with open(path, 'w') as handle:
        handle.write(plain_deck(header, netlist, vdd))
    spice = Spice(path, folder)
    try:
        plain = Plain(spice, vdd, comb['ring'])
        wave, spans = plain.convert([(DITHER_INTERVAL, DITHER_WORD), (PLAIN_INTERVAL, 0)], 'tdc_plain.raw')
        dithered, run = [record(wave, span, vdd) for span in spans]
        settles = [dithered['settle'], run['settle']]
        used = power(wave, run, vdd)

        # A conversion that ends on a comparator's edge reads no clean code, so
        # the comb is then placed by one half a step later.
        placing = run
        if run['code'] is None or not run['clean']:
            wave, spans = plain.convert([(PLAIN_INTERVAL + 0.5 * comb['ring'] / meas.POSITIONS, 0)], 'tdc_place.raw')
            placing = record(wave, spans[0], vdd)
            settles.append(placing['settle'])
            if placing['code'] is None or not placing['clean']:
                raise SimulationFailed('neither conversion near 3 ns read a clean code')

        # The comb's phases are scaled to the converter's own ring, which its
        # control and counters load a little differently, so that the edges
        # hold over the laps between the 3 ns conversion and the confirming ones.
        ring = steady_ring(run['laps'])
        if abs(ring / comb['ring'] - 1) > RING_AGREEMENT:
            raise SimulationFailed('the ring runs %.2f ps in the converter and %.2f ps in the comb'
                                   % (ring * 1e12, comb['ring'] * 1e12))
        scale = ring / comb['ring']
        step = ring / meas.POSITIONS
        try:
            edges = meas.interval_edges(comb['edges'] * scale, ring, placing['clock'] - placing['laps'][-1],
                                        placing['interval'], placing['code'])
        except ValueError as error:
            raise SimulationFailed('the conversion near 3 ns does not fit the comb: %s' % error) from None
        late = meas.nearest((dithered['laps'][-1] - dithered['start']) - (run['laps'][-1] - run['start']), 0.0, ring)
        result = dict(step_s=step, ring_period_s=ring, transitions_s=[float(edge) for edge in edges],
                      code0_interval_s=float(edges[0] - ring), latency_s=float(ring - edges[0]),
                      dither_step_s=float(late) / DITHER_WORD, power_w=used,
                      uncertainty=float(np.max(np.abs(comb['widths'] * scale)) / step),
                      widths=comb['widths'] * scale / step, conversions=comb['stops'],
                      comb_ring_s=comb['ring'], clock_delay_s=placing['clock'] - placing['stop'])
        result['step_s'], result['dnl'], result['missing'] = meas.linearity(edges, ring)
        print('plain: ring %.2f ps, placing conversion of %.2f ps read %d (clean %d, done %d), clock %.1f ps after '
              'the stop port' % (ring * 1e12, placing['interval'] * 1e12, placing['code'], placing['clean'],
                                 placing['done'], result['clock_delay_s'] * 1e12),
              file=sys.stderr)

        if confirming:
            start_buffer = run['start'] - run['source']
            stop_buffer = run['stop'] - (run['source'] + PLAIN_INTERVAL)
            codes = confirm_codes(edges, ring)
            items = [(meas.centre(code, edges, ring) + start_buffer - stop_buffer, 0) for code in codes]
            wave, spans = plain.convert(items, 'tdc_confirm.raw')
            errors, margins = 0, []
            for code, span in zip(codes, spans):
                check = record(wave, span, vdd)
                settles.append(check['settle'])
                want = meas.code_at(check['interval'], edges, ring, 1)
                local = meas.nearest(check['interval'], edges, ring)
                margins.append(float(np.min(np.abs(local - edges))) / step)
                wrong = check['code'] != want or not check['clean'] or check['done'] != 1
                errors += wrong
                print('confirm: aimed at %d, interval %.2f ps gives %d, read %s clean %d done %s, last comparator '
                      'decided %.0f ps and en fell %.0f ps after the stop%s'
                      % (code, check['interval'] * 1e12, want, check['code'], check['clean'], check['done'],
                         check['decided'] * 1e12, check['halt'] * 1e12, '  (wrong)' if wrong else ''), file=sys.stderr)
            result.update(confirm_errors=errors, confirm_margin=min(margins), confirms=len(codes))
        result['settle_s'] = max(settles)
        spice.run('rusage all')
    finally:
        spice.close(folder, 'tdc_plain.log')
    result['cpu_s'] = cpu() - began
    return result


def converter(header, netlist, folder, vdd):
    """Step, latency, dither step and the 24 edges of one ring period of the converter, comparators included."""
    return measure(header, netlist, folder, vdd, FILL_PASSES, False)


def quick(header, netlist, folder, vdd):
    """Step, latency, dither step and ring period from a coarser comb."""
    return measure(header, netlist, folder, vdd, QUICK_FILL_PASSES, False)


def main():
    folder = os.environ.get('SIGNOFF_DIR', os.getcwd())
    result = measure(os.environ['SIGNOFF_HEADER'], os.environ['SIGNOFF_NETLIST'], folder,
                     float(os.environ['SIGNOFF_VDD']), FILL_PASSES, True)
    step = result['step_s']
    figures = dict(step_ps=step * 1e12,
                   dnl_lsb=meas.worst(result['dnl']),
                   missing_codes=result['missing'],
                   confirm_errors=result['confirm_errors'],
                   confirm_conversions=result['confirms'],
                   confirm_margin_lsb=result['confirm_margin'],
                   edge_uncertainty_lsb=result['uncertainty'],
                   comb_stops=result['conversions'],
                   ring_period_ps=result['ring_period_s'] * 1e12,
                   dither_step_ps=result['dither_step_s'] * 1e12,
                   latency_ps=result['latency_s'] * 1e12,
                   tdc_power_mw=result['power_w'] * 1e3,
                   output_settle_ps=result['settle_s'] * 1e12,
                   cpu_s=result['cpu_s'])
    print('edges (ps): ' + ' '.join('%.2f' % (edge * 1e12) for edge in result['transitions_s']), file=sys.stderr)
    print('dnl by code: ' + ' '.join('%.3f' % value for value in result['dnl']), file=sys.stderr)
    print('brackets (steps): ' + ' '.join('%.2f' % value for value in result['widths']), file=sys.stderr)
    for name, value in figures.items():
        print('%s = %.6g' % (name, value))


if __name__ == '__main__':
    try:
        main()
    except (SimulationFailed, ValueError, OSError, KeyError) as error:
        print('tdc bench failed: %s' % error, file=sys.stderr)
        sys.exit(1)
