import numpy as np
import pytest

import tdc_crossing as bench

VDD = 1.8


def corners(program, source):
    text = bench.pwl(program.edges[source], VDD, program.levels[source])
    values = [float(word.rstrip('n')) for word in text.split()]
    return list(zip(values[0::2], values[1::2]))


def test_second_stage_keeps_the_first_up_to_its_hinge():
    program = bench.Program()
    spans = program.add(3.2e-9, [1.6e-9, 3e-9], 3e-9, [7, 0])
    hinge = program.hinge
    assert hinge == pytest.approx(spans[-1][1] + bench.HINGE)
    before = {source: corners(program, source) for source in bench.SOURCES}
    program.add(hinge + bench.HINGE, [1e-9, 1.2e-9], 2.5e-9, [0, 0])
    for source in bench.SOURCES:
        after = corners(program, source)
        kept = [point for point in before[source] if point[0] <= hinge * 1e9 + 1e-6]
        assert after[:len(kept)] == kept
        assert any(abs(at - hinge * 1e9) < 1e-6 for at, _ in kept)


def test_edges_of_a_conversion():
    program = bench.Program()
    spans = program.add(3.2e-9, [1.6e-9, 3e-9], 3e-9, [7, 0])
    assert spans == [pytest.approx((3.2e-9, 7.8e-9)), pytest.approx((7.8e-9, 13.8e-9))]
    starts = [at for at, level in program.edges['vst'] if level == 1]
    stops = [at for at, level in program.edges['vsp'] if level == 1]
    assert starts == pytest.approx([3.2e-9, 7.8e-9])
    assert stops == pytest.approx([bench.WARM_STOP, 4.8e-9, 10.8e-9])
    assert [program.levels[source] for source in ('vd2', 'vd1', 'vd0')] == [1, 1, 1]
    assert program.edges['vd0'][0] == pytest.approx((3.7e-9, 0))


def test_bank_alternates_across_stages():
    program = bench.Program()
    program.add(3.2e-9, [1e-9, 1e-9, 1e-9], 3e-9, [0, 0, 0])
    hinges = [program.hinge]
    program.add(program.hinge + bench.HINGE, [1e-9, 1e-9], 3e-9, [0, 0])
    hinges.append(program.hinge)
    banks = [level for at, level in sorted(program.edges['vbk']) if min(abs(at - h) for h in hinges) > 1e-15]
    assert banks[:5] == [1, 0, 1, 0, 1]


def test_a_stage_cannot_start_before_the_hinge_or_change_the_word():
    program = bench.Program()
    program.add(3.2e-9, [1e-9], 3e-9, [5])
    with pytest.raises(ValueError):
        program.add(program.hinge, [1e-9], 3e-9, [5])
    with pytest.raises(ValueError):
        program.add(program.hinge + bench.HINGE, [1e-9], 3e-9, [0])


class FakeSpice:
    """Stands in for ngspice: wrdata writes a table that ends at a given time."""

    def __init__(self, ends, columns=None):
        self.ends = ends
        self.columns = columns or 2 * (len(bench.PROBES) + 1)
        self.started = False
        self.commands = []

    def run(self, *commands):
        self.commands += commands
        for command in commands:
            if command.startswith('wrdata'):
                path = command.split()[1]
                time = np.linspace(0.0, self.ends, 200)
                table = np.zeros((time.size, self.columns))
                table[:, 0::2] = time[:, None]
                np.savetxt(path, table)
        return []


def test_transient_starts_once_then_resumes(tmp_path):
    spice = FakeSpice(30e-9)
    bench.transient(spice, 25e-9, str(tmp_path / 'a.txt'), VDD)
    bench.transient(spice, 28e-9, str(tmp_path / 'b.txt'), VDD)
    runs = [command.split()[0] for command in spice.commands if command.split()[0] in ('tran', 'resume')]
    assert runs == ['tran', 'resume']
    assert 'stop when time > 28.000000n' in spice.commands


def test_transient_fails_short_or_garbled(tmp_path):
    with pytest.raises(bench.SimulationFailed):
        bench.transient(FakeSpice(20e-9), 25e-9, str(tmp_path / 'short.txt'), VDD)
    with pytest.raises(bench.SimulationFailed):
        bench.transient(FakeSpice(30e-9, columns=10), 25e-9, str(tmp_path / 'narrow.txt'), VDD)


def test_stage_past_the_transient_fails():
    program = bench.Program()
    with pytest.raises(bench.SimulationFailed):
        bench.run_stage(FakeSpice(1e-6), program, 'unused', VDD, 3.2e-9, [3e-9] * 100, 3e-9, [0] * 100)
