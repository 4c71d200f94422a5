import re

from schematic import Schematic, output_folder

MIN_LENGTH = 0.15

# line
MAIN_NMOS = 8
MAIN_PMOS = 28
MAIN_FINGERS = 4
CROSS_NMOS = 2
CROSS_PMOS = 7
TAP_NMOS = 1
TAP_PMOS = 0.84
SEGMENT_WIDTH = 2.85
SEGMENT_LENGTH = 0.5
PHASE_CAP = 5
HEADER_WIDTH = 60

# comparator
TAIL_WIDTH = 6
INPUT_WIDTH = 2
LATCH_NMOS = 1
LATCH_PMOS = 1
PRECHARGE_WIDTH = 0.5
SR_WIDTH = 0.84

# counter
COUNT_NMOS = 0.84
COUNT_PMOS = 1.26

# control
DITHER_UNIT = 1.0
DITHER_DRIVER = 0.84
DELAY_LENGTH = 0.4


def number(value):
    return f"{value:g}"


class Sheet(Schematic):
    def __init__(self):
        super().__init__(__file__, pitch=300, first_port=-2000, pin_order=("drain", "gate", "source", "body"))
        self.note = None
        self.wired = set()
        self.count = 0

    def unique(self, prefix):
        self.count += 1
        return f"{prefix}{self.count}"

    def nmos(self, name, drain, gate, source, width, note=None, length=MIN_LENGTH, nf=1, lvt=False):
        self.mos("nl" if lvt else "n", name, number(width), number(length), drain, gate, source, "vss",
                 note or self.note, nf=nf)

    def pmos(self, name, drain, gate, source, width, note=None, length=MIN_LENGTH, nf=1):
        self.mos("p", name, number(width), number(length), drain, gate, source, "vdd", note or self.note, nf=nf)

    def inverter(self, name, node_in, node_out, nmos, pmos, note=None, length=MIN_LENGTH, nf=1, supply="vdd"):
        self.nmos(name + "n", node_out, node_in, "vss", nmos, note, length, nf)
        self.mos("p", name + "p", number(pmos), number(length), node_out, node_in, supply, "vdd",
                 note or self.note, nf=nf)

    def wire(self, net, value="1f", ground="vss"):
        self.wired.add(net)
        super().wire(net, value, ground)

    def wire_rest(self, value):
        nets = set()
        for line in self.lines:
            if line.startswith("C {lab_pin.sym}"):
                nets.add(re.search(r"lab=(\S+)\}", line).group(1))
        for net in sorted(nets - self.wired - {"vdd", "vss"}):
            self.wire(net, value)


def line(folder):
    sheet = Sheet()
    sheet.port("io", "vdd", "vss")
    sheet.port("in", "power_n", "en", "enb")
    sheet.port("out", *[f"node{k}" for k in range(24)], "tap0_n", "tap12_n")

    def main(name, drain, gate, source, width, note, kind="n", supply="vline"):
        if kind == "n":
            sheet.nmos(name, drain, gate, source, width, note, nf=MAIN_FINGERS)
        else:
            sheet.mos("p", name, number(width), number(MIN_LENGTH), drain, gate, source, "vdd", note,
                      nf=MAIN_FINGERS)

    # stage 0, nand on rail a and nor on rail b
    main("Ma0p1", "node12", "node20", "vline", MAIN_PMOS, "main pull-up", "p")
    main("Ma0p2", "node12", "en", "vline", MAIN_PMOS, "enable, forces the rest state", "p")
    main("Ma0n1", "node12", "node20", "a0s", 2 * MAIN_NMOS, "2x, series stack")
    main("Ma0n2", "a0s", "en", "vss", 2 * MAIN_NMOS, "2x, series stack")
    sheet.wire("a0s", "0.5f")
    main("Mb0n1", "node0", "node8", "vss", MAIN_NMOS, "main pull-down")
    main("Mb0n2", "node0", "enb", "vss", MAIN_NMOS, "enable, forces the rest state")
    main("Mb0p1", "node0", "node8", "b0s", 2 * MAIN_PMOS, "2x, series stack", "p")
    main("Mb0p2", "b0s", "enb", "vline", 2 * MAIN_PMOS, "2x, series stack", "p")
    sheet.wire("b0s", "0.5f")

    # stages 1 and 2
    for name, node_in, node_out in [("Ma1", "node12", "node4"), ("Ma2", "node4", "node20"),
                                    ("Mb1", "node0", "node16"), ("Mb2", "node16", "node8")]:
        sheet.inverter(name, node_in, node_out, MAIN_NMOS, MAIN_PMOS, "sets td near 80 ps at tt",
                       nf=MAIN_FINGERS, supply="vline")

    # cross-coupled pairs between the rails
    for a, b in [("node12", "node0"), ("node4", "node16"), ("node20", "node8")]:
        for node_in, node_out in [(a, b), (b, a)]:
            sheet.inverter(f"Mx{node_in[4:]}", node_in, node_out, CROSS_NMOS, CROSS_PMOS,
                           "quarter width, aligns rails", supply="vline")

    # interpolating loop
    for k in range(24):
        sheet.resistor(f"R{k}", number(SEGMENT_WIDTH), number(SEGMENT_LENGTH), f"node{k}",
                       f"node{(k + 1) % 24}", "vss", "200 ohm, wide for matching")

    # phase loads
    for k in range(0, 24, 4):
        sheet.mim(f"Cp{k}", PHASE_CAP, PHASE_CAP, f"node{k}", "vss", "sets td, ring alone is too fast")

    # supply header, off between conversions
    sheet.pmos("Mh", "vline", "power_n", "vdd", HEADER_WIDTH, "wide, small drop at full current", nf=12)
    sheet.wire("vline", "5f")

    # counter taps, dummies load the other phases equally
    for k in range(0, 24, 4):
        node_out = {0: "tap0_n", 12: "tap12_n"}.get(k, f"dummy{k}")
        sheet.inverter(f"Mt{k}", f"node{k}", node_out, TAP_NMOS, TAP_PMOS, "small tap, light load")
        sheet.wire(node_out, "1f")

    for k in range(24):
        sheet.wire(f"node{k}", "2f" if k % 4 == 0 else "1.5f")
    sheet.write(folder, "tdc_line")


def saff(folder):
    sheet = Sheet()
    sheet.note = "latch, min size"
    sheet.port("io", "vdd", "vss")
    sheet.port("in", "clk", "inp", "inn")
    sheet.port("out", "q")

    # strongarm
    sheet.nmos("Mt", "tail", "clk", "vss", TAIL_WIDTH, "wide tail, sharp decision", nf=2)
    sheet.nmos("Mip", "dp", "inp", "tail", INPUT_WIDTH, "low vt pair, input near mid rail", lvt=True)
    sheet.nmos("Min", "dn", "inn", "tail", INPUT_WIDTH, "low vt pair, input near mid rail", lvt=True)
    sheet.nmos("Mlp", "outp", "outn", "dp", LATCH_NMOS, "regeneration")
    sheet.nmos("Mln", "outn", "outp", "dn", LATCH_NMOS, "regeneration")
    sheet.pmos("Mkp", "outp", "outn", "vdd", LATCH_PMOS, "regeneration")
    sheet.pmos("Mkn", "outn", "outp", "vdd", LATCH_PMOS, "regeneration")

    # precharge
    for net in ["outp", "outn", "dp", "dn"]:
        sheet.pmos(f"Mr{net}", net, "clk", "vdd", PRECHARGE_WIDTH, "precharge, small clock load")

    # set-reset latch, q high when inp wins
    sheet.nmos("Ms1", "q", "outp", "s1", SR_WIDTH, "nand latch")
    sheet.nmos("Ms2", "s1", "qb", "vss", SR_WIDTH)
    sheet.pmos("Ms3", "q", "outp", "vdd", SR_WIDTH)
    sheet.pmos("Ms4", "q", "qb", "vdd", SR_WIDTH)
    sheet.nmos("Ms5", "qb", "outn", "s2", SR_WIDTH, "nand latch")
    sheet.nmos("Ms6", "s2", "q", "vss", SR_WIDTH)
    sheet.pmos("Ms7", "qb", "outn", "vdd", SR_WIDTH)
    sheet.pmos("Ms8", "qb", "q", "vdd", SR_WIDTH)

    for net, value in [("tail", "0.5f"), ("dp", "0.5f"), ("dn", "0.5f"), ("outp", "1f"), ("outn", "1f"),
                       ("s1", "0.2f"), ("s2", "0.2f"), ("qb", "0.5f"), ("q", "1f")]:
        sheet.wire(net, value)
    sheet.write(folder, "tdc_saff")


def count(folder):
    sheet = Sheet()
    sheet.note = "min size tspc"
    sheet.port("io", "vdd", "vss")
    sheet.port("in", "tap_n", "hold", "rst", "rst_n")
    sheet.port("out", *[f"q{bit}" for bit in range(4, -1, -1)])
    wn, wp = COUNT_NMOS, COUNT_PMOS

    # clock gate
    sheet.nmos("Mg1", "ck0", "tap_n", "vss", wn, "nor gate, stops the count")
    sheet.nmos("Mg2", "ck0", "hold", "vss", wn)
    sheet.pmos("Mg3", "g1", "hold", "vdd", 2 * wp, "2x, series stack")
    sheet.pmos("Mg4", "ck0", "tap_n", "g1", 2 * wp, "2x, series stack")
    sheet.wire("g1", "0.3f")
    sheet.wire("ck0", "1f")

    # ripple of tspc toggle stages
    for bit in range(5):
        clock = "ck0" if bit == 0 else f"ob{bit - 1}"
        x, y, o, ob = f"x{bit}", f"y{bit}", f"o{bit}", f"ob{bit}"
        first = bit == 0
        sheet.pmos(f"M{bit}a", f"xs{bit}", o, "vdd", wp, "tspc, min size" if first else None)
        sheet.pmos(f"M{bit}b", x, clock, f"xs{bit}", wp)
        sheet.nmos(f"M{bit}c", x, o, "vss", wn)
        sheet.pmos(f"M{bit}d", y, clock, "vdd", wp)
        sheet.nmos(f"M{bit}e", y, x, f"ys{bit}", wn)
        sheet.nmos(f"M{bit}f", f"ys{bit}", clock, "vss", wn)
        sheet.pmos(f"M{bit}g", o, y, "vdd", wp)
        sheet.nmos(f"M{bit}h", o, clock, f"os{bit}", wn)
        sheet.nmos(f"M{bit}i", f"os{bit}", y, "vss", wn)
        sheet.nmos(f"M{bit}r", o, "rst", "vss", 0.84, "reset, no fight once y is high" if first else None)
        sheet.pmos(f"M{bit}s", y, "rst_n", "vdd", 0.84)
        sheet.nmos(f"M{bit}t", x, "rst", "vss", 0.84, "reset, outdrives the stage 1 stack" if first else None)
        sheet.inverter(f"M{bit}u", o, ob, wn, wp)
        sheet.inverter(f"M{bit}v", ob, f"q{bit}", 0.42, 0.63, "output buffer" if first else None)
        for net, value in [(f"xs{bit}", "0.2f"), (x, "0.5f"), (y, "0.5f"), (f"ys{bit}", "0.2f"),
                           (o, "0.5f"), (f"os{bit}", "0.2f"), (ob, "1f")]:
            sheet.wire(net, value)
    sheet.write(folder, "tdc_count")


def ctrl(folder):
    sheet = Sheet()
    fine = [f"fine{k}" for k in range(11, -1, -1)]
    coarse = [f"coarse_{name}{k}" for name in "ab" for k in range(4, -1, -1)]
    outputs = fine + coarse
    inputs = [f"s{net}" for net in fine] + [f"count_{name}{k}" for name in "ab" for k in range(4, -1, -1)]
    sheet.port("io", "vdd", "vss")
    sheet.port("in", "start", "stop", "dith2", "dith1", "dith0", "bank", *inputs)
    sheet.port("out", *outputs, "done", "sclk", "power_n", "en", "enb", "hold", "clear", "clear_n")

    def inv(node_in, node_out, nmos=0.42, pmos=0.84, length=MIN_LENGTH, note=None):
        sheet.inverter(sheet.unique("Mi"), node_in, node_out, nmos, pmos, note, length)

    def nand(a, b, node_out, nmos=0.84, pmos=0.84, note=None):
        name = sheet.unique("Mna")
        sheet.nmos(name + "a", node_out, a, name + "s", nmos, note)
        sheet.nmos(name + "b", name + "s", b, "vss", nmos, note)
        sheet.pmos(name + "c", node_out, a, "vdd", pmos, note)
        sheet.pmos(name + "d", node_out, b, "vdd", pmos, note)

    def nor(a, b, node_out, nmos=0.42, pmos=1.68, note=None):
        name = sheet.unique("Mno")
        sheet.pmos(name + "a", node_out, a, name + "s", pmos, note)
        sheet.pmos(name + "b", name + "s", b, "vdd", pmos, note)
        sheet.nmos(name + "c", node_out, a, "vss", nmos, note)
        sheet.nmos(name + "d", node_out, b, "vss", nmos, note)

    def gate(node_a, node_b, on_high, on_low):
        name = sheet.unique("Mtg")
        sheet.nmos(name + "n", node_b, on_high, node_a, 0.42)
        sheet.pmos(name + "p", node_b, on_low, node_a, 0.84)

    # transparent while clock is high, stores the inverse
    def latch(data, clock, clock_n, stored_n):
        held = sheet.unique("lx")
        gate(data, held, clock, clock_n)
        inv(held, stored_n)
        feedback = sheet.unique("lf")
        inv(stored_n, feedback)
        gate(feedback, held, clock_n, clock)

    # master clears too, so q stays low when reset ends inside a high clock
    def flop(data, clock, q, q_n, reset="vss", reset_n="vdd"):
        clock_n, clock_p, master, master_n, master_f, slave = [
            sheet.unique(prefix) for prefix in ("fckn", "fckp", "fm", "fmb", "fmf", "fs")]
        inv(clock, clock_n)
        inv(clock_n, clock_p)
        gate(data, master, clock_n, clock_p)
        nand(master, reset_n, master_n)
        inv(master_n, master_f)
        gate(master_f, master, clock_p, clock_n)
        gate(master_n, slave, clock_p, clock_n)
        nor(slave, reset, q)
        inv(q, q_n)
        gate(q_n, slave, clock_n, clock_p)

    def delay(node_in, node_out, stages):
        previous = node_in
        for stage in range(stages):
            following = node_out if stage == stages - 1 else sheet.unique("dl")
            inv(previous, following, 0.42, 0.84, DELAY_LENGTH, "long channel delay")
            previous = following

    sheet.note = "min size logic"

    # dither word, held while start is high
    sheet.inverter("Msn", "start", "start_n", 0.42, 0.84)
    for bit in range(3):
        latch(f"dith{bit}", "start_n", "start", f"dqn{bit}")
        inv(f"dqn{bit}", f"dq{bit}")

    # start dither delay
    sheet.inverter("Msd1", "start", "sd", DITHER_DRIVER, 2 * DITHER_DRIVER, "driver strength sets the dither step")
    sheet.inverter("Msd2", "sd", "start_d", 0.84, 1.68, "restores the edge")
    units = [(DITHER_UNIT, DITHER_UNIT), (DITHER_UNIT, 2 * DITHER_UNIT), (2 * DITHER_UNIT, 2 * DITHER_UNIT)]
    for bit, (width, length) in enumerate(units):
        sheet.mim(f"Cd{bit}", number(width), number(length), "sd", f"dc{bit}", f"{1 << bit}x dither unit")
        sheet.nmos(f"Md{bit}", f"dc{bit}", f"dq{bit}", "vss", 0.84 * (1 << bit), "switch, scaled with its cap")

    # An unused unit is shorted rather than left floating, because a floating plate
    # keeps charge from earlier conversions and moves the start by several ps.
    for bit in range(3):
        sheet.nmos(f"Mds{bit}n", f"dc{bit}", f"dqn{bit}", "sd", 0.42, "shorts an unused unit")
        sheet.pmos(f"Mds{bit}p", f"dc{bit}", f"dq{bit}", "sd", 0.84, "shorts an unused unit")

    # bank taken at the undelayed start edge
    flop("bank", "start", "bsel", "bsel_n")

    # run and halt, stop tree
    flop("vdd", "start_d", "run", "run_n", "clear", "clear_n")
    sheet.inverter("Mst1", "stop", "stop_n", 0.84, 1.68, "stop tree, first stage")
    sheet.inverter("Mst2", "stop_n", "sclk", 4, 8, "drives twelve comparators", nf=2)
    flop("vdd", "sclk", "halt", "halt_n", "clear", "clear_n")

    # line power, then enable once the line has settled at rest
    nand("run", "halt_n", "power_n", 1.68, 1.68, "drives the header")
    delay("run", "run_d", 2)
    nand("run_d", "halt_n", "go_n")
    sheet.inverter("Men1", "go_n", "en", 2, 4, "drives the gated stage")
    sheet.inverter("Men2", "en", "enb", 2, 4, "drives the gated stage")

    # counter hold, fast on the stop edge then kept by halt
    delay("sclk", "sclk_dn", 5)
    nand("sclk", "sclk_dn", "spulse_n")
    nand("en", "spulse_n", "hold", 1.68, 1.68, "two counter gates")

    # load pulse then clear, both end as soon as halt falls
    delay("halt", "halt_r1", 4)
    nand("halt", "halt_r1", "halt_d1_n")
    inv("halt_d1_n", "halt_d1")
    delay("halt_d1", "halt_r2", 2)
    nand("halt", "halt_r2", "clear_n", 1.68, 1.68)
    inv("clear_n", "clear", 1.68, 3.36, note="resets both counters")
    nand("halt_d1", "clear_n", "load_n")
    for bank, select in (("0", "bsel_n"), ("1", "bsel")):
        nor("load_n", select, "load" + bank, 0.84, 3.36, "drives a bank")
        inv("load" + bank, f"load{bank}_n", 1.68, 3.36, note="drives a bank")

    # done, cleared while a conversion into that bank runs
    for bank, select in (("0", "bsel_n"), ("1", "bsel")):
        nor("go_n", select, "dclr" + bank)
        nor("dclr" + bank, f"done{bank}_n", "done" + bank)
        nor("load" + bank, "done" + bank, f"done{bank}_n")

    # hold banks and output select
    sheet.inverter("Mbk", "bank", "bank_n", 1.68, 3.36, "drives the output select")
    for source, output in zip(inputs + [None], outputs + ["done"]):
        if source:
            latch(source, "load0", "load0_n", output + "_0n")
            latch(source, "load1", "load1_n", output + "_1n")
            bank0, bank1 = output + "_0n", output + "_1n"
        else:
            bank0, bank1 = "done0_n", "done1_n"
        gate(bank0, output + "_n", "bank_n", "bank")
        gate(bank1, output + "_n", "bank", "bank_n")
        inv(output + "_n", output, 0.84, 1.68, note="output driver")

    sheet.wire_rest("0.5f")
    sheet.write(folder, "tdc_ctrl")


if __name__ == "__main__":
    folder = output_folder()
    line(folder)
    saff(folder)
    count(folder)
    ctrl(folder)
