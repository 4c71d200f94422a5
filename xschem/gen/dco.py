from schematic import Schematic, output_folder

INVERTER_LENGTH = 0.15
STARVE_LENGTH = 0.3
BAND_UNIT = 1.2
UNIT_WIDTH = 1
UNIT_LENGTH = 2
MIRROR_LENGTH = 0.3
CORE_NMOS = (2, 1)
CORE_PMOS = (8, 1)


def new_sheet():
    return Schematic(__file__, pitch=260, first_port=-380, pin_order=("drain", "gate", "source", "body"))


def bias(folder):
    sheet = new_sheet()
    sheet.port("io", "vdd", "vss")
    sheet.port("in", "en")
    sheet.port("out", "ibias_dco")

    # enable inverter
    sheet.mos("p", "MEP", 0.42, 0.15, "enb", "en", "vdd", "vdd", "min size")
    sheet.mos("n", "MEN", 0.42, 0.15, "enb", "en", "vss", "vss", "min size")

    # beta multiplier core
    sheet.mos("n", "M1", *CORE_NMOS, "vn", "vn", "vss", "vss", "long, matching")
    sheet.mos("n", "M2", *CORE_NMOS, "vp", "vn", "vr", "vss", "k = 4 against M1", mult=4)
    sheet.resistor("R1", 1, 25, "vr", "vss", "vss", "sets about 10 uA")
    sheet.mos("p", "M3", *CORE_PMOS, "vn", "vp", "vdd", "vdd", "long, matching")
    sheet.mos("p", "M4", *CORE_PMOS, "vp", "vp", "vdd", "vdd", "long, matching")
    sheet.mos("p", "M5", *CORE_PMOS, "ibias_dco", "vp", "vdd", "vdd", "output, 1:1")

    # off clamps and start-up
    sheet.mos("p", "MOFFP", 0.42, 0.15, "vp", "en", "vdd", "vdd", "min size, off clamp")
    sheet.mos("n", "MOFFN", 0.42, 0.15, "vn", "enb", "vss", "vss", "min size, off clamp")
    sheet.mos("p", "MSP", 0.42, 8, "st", "enb", "vdd", "vdd", "very long, start-up leak")
    sheet.mos("n", "MSN", 1, 0.5, "st", "vn", "vss", "vss", "senses running core")
    sheet.mos("n", "MSC", 0.42, 0.15, "st", "enb", "vss", "vss", "min size, off clamp")
    sheet.mos("n", "MST", 0.42, 0.5, "vp", "st", "vss", "vss", "start-up kick")

    for net, value in [("enb", "1f"), ("vn", "2f"), ("vp", "2f"), ("vr", "1f"), ("st", "1f")]:
        sheet.wire(net, value)
    sheet.write(folder, "bias_core")


def ring(folder):
    sheet = new_sheet()
    sheet.port("io", "vdd", "vss")
    sheet.port("in", "en", "vbp", "vbn", *[f"band{bit}" for bit in range(4, -1, -1)])
    sheet.port("out", "osc")

    # starved stages with band banks
    nodes = ["n1", "n2", "osc"]
    for index in range(3):
        stage = index + 1
        node_in, node_out = nodes[index - 1], nodes[index]
        sheet.mos("p", f"MPS{stage}", 4, STARVE_LENGTH, f"tp{stage}", "vbp", "vdd", "vdd",
                  "2x min length, flicker, sets current", mult=5)
        sheet.mos("p", f"MP{stage}", 5, INVERTER_LENGTH, node_out, node_in, f"tp{stage}", "vdd",
                  "min length, top band speed")
        sheet.mos("n", f"MN{stage}", 2.5, INVERTER_LENGTH, node_out, node_in, f"tn{stage}", "vss",
                  "min length, top band speed")
        sheet.mos("n", f"MNS{stage}", 2, STARVE_LENGTH, f"tn{stage}", "vbn", "vss", "vss",
                  "2x min length, flicker, sets current", mult=5)
        for bit in range(5):
            weight = 1 << bit
            sheet.mim(f"C{stage}{bit}", BAND_UNIT, BAND_UNIT, node_out, f"cb{stage}{bit}",
                      f"band unit, 3.6 fF x{weight}", mf=weight)
            sheet.mos("n", f"MB{stage}{bit}", 0.5, 0.15, f"cb{stage}{bit}", f"band{bit}", "vss", "vss",
                      f"min length, ron x{weight}", mult=weight)

    # enable clamp
    sheet.mos("p", "MEN", 0.42, 0.15, "osc", "en", "vdd", "vdd", "min size, holds osc high when off")

    for net in nodes:
        sheet.wire(net, "2f")
    for net in [f"tp{stage}" for stage in (1, 2, 3)] + [f"tn{stage}" for stage in (1, 2, 3)]:
        sheet.wire(net, "0.5f")
    for net in [f"cb{stage}{bit}" for stage in (1, 2, 3) for bit in range(5)]:
        sheet.wire(net, "0.5f")
    sheet.write(folder, "dco_ring")


def dac(folder):
    sheet = new_sheet()
    sheet.port("io", "vdd", "vss")
    sheet.port("in", "en", "ibias", *[f"dac{bit}" for bit in range(9, -1, -1)])
    sheet.port("out", "vbp", "vbn")

    # enable inverter and off clamps
    sheet.mos("p", "MEP", 0.42, 0.15, "enb", "en", "vdd", "vdd", "min size")
    sheet.mos("n", "MEN", 0.42, 0.15, "enb", "en", "vss", "vss", "min size")
    sheet.mos("n", "MOFF", 0.42, 0.15, "ibias", "enb", "vss", "vss", "min size, off clamp")
    sheet.mos("n", "MOFFN", 0.42, 0.15, "vbn", "enb", "vss", "vss", "min size, off clamp")
    sheet.mos("p", "MOFFP", 0.42, 0.15, "vbp", "en", "vdd", "vdd", "min size, off clamp")

    # reference and base current
    sheet.mos("n", "MREF", UNIT_WIDTH, UNIT_LENGTH, "ibias", "ibias", "vss", "vss", "long, unit for dac", mult=240)
    sheet.mos("n", "MBASE", UNIT_WIDTH, UNIT_LENGTH, "vbp", "ibias", "vss", "vss", "base, about dac full scale",
              mult=1000)

    # binary units and switches
    for bit in range(10):
        weight = 1 << bit
        sheet.mos("n", f"MU{bit}", UNIT_WIDTH, UNIT_LENGTH, f"du{bit}", "ibias", "vss", "vss",
                  f"long, unit x{weight}", mult=weight)
        sheet.mos("n", f"MS{bit}", 0.42, 0.15, "vbp", f"dac{bit}", f"du{bit}", "vss", "small switch, ron not critical",
                  mult=max(1, weight // 16))

    # mirrors to the ring
    sheet.mos("p", "MPD", 4, MIRROR_LENGTH, "vbp", "vbp", "vdd", "vdd", "2x min length, 1:5 to ring")
    sheet.mos("p", "MPN", 4, MIRROR_LENGTH, "vbn", "vbp", "vdd", "vdd", "2x min length, 1:1")
    sheet.mos("n", "MND", 2, MIRROR_LENGTH, "vbn", "vbn", "vss", "vss", "2x min length, 1:5 to ring")

    for net, value in [("enb", "1f"), ("vbp", "5f"), ("vbn", "5f"), ("ibias", "5f")]:
        sheet.wire(net, value)
    for bit in range(10):
        sheet.wire(f"du{bit}", "0.5f")
    sheet.write(folder, "dco_dac")


def buffer(folder):
    sheet = new_sheet()
    sheet.port("io", "vdd", "vss")
    sheet.port("in", "osc")
    sheet.port("out", "ck")

    stages = [("osc", "b1", 1, 0.5, "small, light ring load"),
              ("b1", "b2", 3, 1.5, "fan-out 3"),
              ("b2", "ck", 8, 4, "drives divider and out_buf")]
    for stage, (node_in, node_out, pmos_width, nmos_width, note) in enumerate(stages, 1):
        sheet.mos("p", f"MP{stage}", pmos_width, 0.15, node_out, node_in, "vdd", "vdd", note)
        sheet.mos("n", f"MN{stage}", nmos_width, 0.15, node_out, node_in, "vss", "vss", note)

    for net in ["b1", "b2"]:
        sheet.wire(net, "1f")
    sheet.write(folder, "dco_buf")


if __name__ == "__main__":
    folder = output_folder()
    bias(folder)
    ring(folder)
    dac(folder)
    buffer(folder)
