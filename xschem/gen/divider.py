from schematic import Schematic, output_folder

MIN_LENGTH = 0.15

# kind, name, width, drain, gate, source, body, size reason, optional nf and mult
DIV23_DEVICES = [
    # swallow enable
    ("p", "MPE1", 2, "e1", "prog", "vdd", "vdd", "in the word setup path"),
    ("p", "MPE2", 2, "e", "hold", "e1", "vdd", "in the word setup path"),
    ("nl", "MNE1", 1, "e", "prog", "vss", "vss", "lvt, word setup path"),
    ("n", "MNE2", 0.42, "e", "hold", "vss", "vss", "min, static input"),

    # state flop, stage 1
    ("p", "MPA1", 3, "xa", "ck_in", "a1", "vdd", "next to x, no charge sharing"),
    ("p", "MPA2", 2, "a1", "qba", "vdd", "vdd", "2 in series with clock"),
    ("p", "MPA3", 3, "a2", "qbm", "vdd", "vdd", "3 in series, word setup"),
    ("p", "MPA4", 3, "a1", "e", "a2", "vdd", "3 in series, word setup"),
    ("nl", "MNA1", 0.84, "xa", "qba", "a3", "vss", "lvt, 2 in series"),
    ("nl", "MNA2", 0.84, "a3", "qbm", "vss", "vss", "lvt, 2 in series"),
    ("nl", "MNA3", 0.84, "a3", "e", "vss", "vss", "lvt, 2 in series"),

    # state flop, stages 2 and 3
    ("p", "MPA5", 1, "ya", "ck_in", "vdd", "vdd", "precharge"),
    ("nl", "MNA4", 1.5, "ya", "xa", "a4", "vss", "fast evaluate, low glitch"),
    ("nl", "MNA5", 1.5, "a4", "ck_in", "vss", "vss", "fast evaluate, low glitch"),
    ("p", "MPA6", 1.5, "qba", "ya", "vdd", "vdd", "drives own stage 1"),
    ("nl", "MNA6", 0.84, "qba", "ck_in", "a5", "vss", "weaker than stage 2"),
    ("nl", "MNA7", 0.84, "a5", "ya", "vss", "vss", "weaker than stage 2"),
    ("p", "MPA7", 3, "ck_out", "qba", "vdd", "vdd", "drives next cell clock"),
    ("nl", "MNA8", 1.5, "ck_out", "qba", "vss", "vss", "drives next cell clock"),

    # end-of-cycle flop, stage 1
    ("p", "MPM1", 2, "xm", "ck_in", "m2", "vdd", "next to x, no charge sharing"),
    ("p", "MPM2", 2, "m1", "ck_out", "vdd", "vdd", "3 pmos in series"),
    ("p", "MPM3", 2, "m1", "mod_in", "vdd", "vdd", "3 pmos in series"),
    ("p", "MPM4", 2, "m2", "mod_out", "m1", "vdd", "3 pmos in series"),
    ("p", "MPM5", 2, "m2", "hold", "m1", "vdd", "3 pmos in series"),
    ("nl", "MNM1", 0.84, "xm", "ck_out", "m3", "vss", "lvt, 2 in series"),
    ("nl", "MNM2", 0.84, "m3", "mod_in", "vss", "vss", "lvt, 2 in series"),
    ("nl", "MNM3", 0.42, "xm", "mod_out", "m4", "vss", "hold path, not timed"),
    ("nl", "MNM4", 0.42, "m4", "hold", "vss", "vss", "hold path, not timed"),

    # end-of-cycle flop, stages 2 and 3
    ("p", "MPM6", 1, "ym", "ck_in", "vdd", "vdd", "precharge"),
    ("nl", "MNM5", 1.5, "ym", "xm", "m5", "vss", "fast evaluate, low glitch"),
    ("nl", "MNM6", 1.5, "m5", "ck_in", "vss", "vss", "fast evaluate, low glitch"),
    ("p", "MPM7", 1.5, "qbm", "ym", "vdd", "vdd", "drives state flop"),
    ("nl", "MNM7", 0.84, "qbm", "ck_in", "m6", "vss", "weaker than stage 2"),
    ("nl", "MNM8", 0.84, "m6", "ym", "vss", "vss", "weaker than stage 2"),
    ("p", "MPM8", 1.5, "mod_out", "qbm", "vdd", "vdd", "drives previous cell"),
    ("nl", "MNM9", 0.84, "mod_out", "qbm", "vss", "vss", "drives previous cell"),
]

RETIME_DEVICES = [
    # range select and end-of-cycle terms
    ("p", "MPH", 1, "hold3", "mod3", "vdd", "vdd", "static, slow input"),
    ("n", "MNH", 0.5, "hold3", "mod3", "vss", "vss", "static, slow input"),
    ("p", "MPQ", 1, "nq2", "ck3", "vdd", "vdd", "settles in a half cycle"),
    ("n", "MNQ", 0.5, "nq2", "ck3", "vss", "vss", "settles in a half cycle"),
    ("p", "MPS1", 1, "nmp", "mo2", "vdd", "vdd", "settles in a half cycle"),
    ("p", "MPS2", 1, "nmp", "prog2", "vdd", "vdd", "settles in a half cycle"),
    ("n", "MNS1", 1, "nmp", "mo2", "s1", "vss", "2 in series"),
    ("n", "MNS2", 1, "s1", "prog2", "vss", "vss", "2 in series"),

    # cycle-start flop on ck2, stage 1
    ("p", "MPO1", 2, "xo", "ck2", "o3", "vdd", "next to x, no charge sharing"),
    ("p", "MPO2", 2, "o3", "nq2", "vdd", "vdd", "2 in series with clock"),
    ("p", "MPO3", 2, "o3", "nmp", "vdd", "vdd", "2 in series with clock"),
    ("p", "MPO4", 2, "o4", "out3", "vdd", "vdd", "3 pmos in series"),
    ("p", "MPO5", 2, "o3", "hold3", "o4", "vdd", "3 pmos in series"),
    ("nl", "MNO1", 1, "xo", "nq2", "o1", "vss", "lvt, 3 in series"),
    ("nl", "MNO2", 1, "o1", "nmp", "o2", "vss", "lvt, 3 in series"),
    ("nl", "MNO3", 1, "o2", "out3", "vss", "vss", "lvt, 3 in series"),
    ("nl", "MNO4", 1, "o2", "hold3", "vss", "vss", "lvt, 3 in series"),

    # cycle-start flop, stages 2 and 3
    ("p", "MPO6", 1, "yo", "ck2", "vdd", "vdd", "precharge"),
    ("nl", "MNO5", 1.5, "yo", "xo", "o5", "vss", "fast evaluate, low glitch"),
    ("nl", "MNO6", 1.5, "o5", "ck2", "vss", "vss", "fast evaluate, low glitch"),
    ("p", "MPO7", 1.5, "qbo", "yo", "vdd", "vdd", "in retime path"),
    ("nl", "MNO7", 0.84, "qbo", "ck2", "o6", "vss", "weaker than stage 2"),
    ("nl", "MNO8", 0.84, "o6", "yo", "vss", "vss", "weaker than stage 2"),

    # retime flop on ck
    ("p", "MPI", 1.5, "o", "qbo", "vdd", "vdd", "in retime path"),
    ("nl", "MNI", 0.84, "o", "qbo", "vss", "vss", "in retime path"),
    ("p", "MPR1", 2, "xr", "ck", "r1", "vdd", "next to x, no charge sharing"),
    ("p", "MPR2", 2, "r1", "o", "vdd", "vdd", "2 pmos in series"),
    ("nl", "MNR1", 0.84, "xr", "o", "vss", "vss", "lvt, setup in one ck"),
    ("p", "MPR3", 1, "yr", "ck", "vdd", "vdd", "precharge"),
    ("nl", "MNR2", 2, "yr", "xr", "r2", "vss", "fast evaluate, low glitch"),
    ("nl", "MNR3", 2, "r2", "ck", "vss", "vss", "fast evaluate, low glitch"),
    ("p", "MPR4", 3, "qbr", "yr", "vdd", "vdd", "drives output inverter"),
    ("nl", "MNR4", 1.5, "qbr", "ck", "r3", "vss", "weaker than stage 2"),
    ("nl", "MNR5", 1.5, "r3", "yr", "vss", "vss", "weaker than stage 2"),

    # output inverter
    ("p", "MPD", 2.5, "div", "qbr", "vdd", "vdd", "tdc stop and logic clock", 1, 2),
    ("n", "MND", 2.5, "div", "qbr", "vss", "vss", "tdc stop and logic clock"),
]

REF_BUF_DEVICES = [
    ("p", "MP1", 1, "r1", "ref_in", "vdd", "vdd", "small, slow input edge"),
    ("n", "MN1", 0.5, "r1", "ref_in", "vss", "vss", "small, slow input edge"),
    ("p", "MP2", 2.5, "r2", "r1", "vdd", "vdd", "taper 2.5"),
    ("n", "MN2", 1.25, "r2", "r1", "vss", "vss", "taper 2.5"),
    ("p", "MP3", 3, "r3", "r2", "vdd", "vdd", "taper 2.4", 1, 2),
    ("n", "MN3", 3, "r3", "r2", "vss", "vss", "taper 2.4"),
    ("p", "MP4", 2.5, "ref", "r3", "vdd", "vdd", "35 fF load, sharp start edge", 1, 4),
    ("n", "MN4", 2.5, "ref", "r3", "vss", "vss", "35 fF load, sharp start edge", 1, 2),
]

OUT_BUF_DEVICES = [
    ("p", "MP1", 1, "b1", "ck", "vdd", "vdd", "small, light load on ck"),
    ("n", "MN1", 0.5, "b1", "ck", "vss", "vss", "small, light load on ck"),
    ("p", "MP2", 2.5, "b2", "b1", "vdd", "vdd", "taper 2.5"),
    ("n", "MN2", 1.25, "b2", "b1", "vss", "vss", "taper 2.5"),
    ("p", "MP3", 3, "b3", "b2", "vdd", "vdd", "taper 2.4", 1, 2),
    ("n", "MN3", 3, "b3", "b2", "vss", "vss", "taper 2.4"),
    ("p", "MP4", 3.5, "clk_out", "b3", "vdd", "vdd", "100 fF load, 120 ps edge at ss", 1, 4),
    ("n", "MN4", 3.5, "clk_out", "b3", "vss", "vss", "100 fF load, 120 ps edge at ss", 1, 2),
]


def draw(folder, cell, inputs, outputs, devices, wires):
    sheet = Schematic(__file__, pitch=300, first_port=-400, pin_order=("drain", "source", "gate", "body"))
    sheet.port("io", "vdd", "vss")
    sheet.port("in", *inputs)
    sheet.port("out", *outputs)
    for kind, name, width, *rest in devices:
        sheet.mos(kind, name, width, MIN_LENGTH, *rest)
    sheet.start_block()
    for net, value in wires:
        sheet.wire(net, value)
    sheet.write(folder, cell)


def flop_wires(internal, gates):
    return [(net, "0.5f") for net in internal] + [(net, "1f") for net in gates]


if __name__ == "__main__":
    folder = output_folder()
    draw(folder, "div23_cell", ["ck_in", "mod_in", "prog", "hold"], ["ck_out", "mod_out"], DIV23_DEVICES,
         flop_wires(["e1", "a1", "a2", "a3", "a4", "a5", "m1", "m2", "m3", "m4", "m5", "m6"],
                    ["e", "xa", "ya", "qba", "xm", "ym", "qbm"]))
    draw(folder, "div_retime", ["ck", "ck2", "ck3", "mo2", "prog2", "out3", "mod3"], ["hold3", "div"],
         RETIME_DEVICES,
         flop_wires(["s1", "o1", "o2", "o3", "o4", "o5", "o6", "r1", "r2", "r3"],
                    ["nq2", "nmp", "xo", "yo", "qbo", "o", "xr", "yr", "qbr"]))
    draw(folder, "ref_buf", ["ref_in"], ["ref"], REF_BUF_DEVICES, [("r1", "1f"), ("r2", "1f"), ("r3", "2f")])
    draw(folder, "out_buf", ["ck"], ["clk_out"], OUT_BUF_DEVICES, [("b1", "1f"), ("b2", "1f"), ("b3", "2f")])
