from schematic import Schematic, output_folder

INVERTER_LENGTH = 0.15
STARVE_LENGTH = 0.3
BAND_UNIT = 1.2
UNIT_WIDTH = 1
UNIT_LENGTH = 2
MIRROR_LENGTH = 0.3
CORE_NMOS = (2, 1)
CORE_PMOS = (8, 1)
SWITCH_WIDTH = 0.84
DRIVER_FALL_LENGTH = 1
UNITS_PER_SWITCH = 128
REFERENCE_UNITS = 120
MIRROR_WIDTH = 8
CASCODE_WIDTH = 1.68
CASCODE_LENGTH = 1
UNITS_PER_CASCODE = 32
CASCODE_BIAS_LENGTH = 1.5
CASCODE_CAP = 20
HOLD_LENGTH = 1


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

            # An off plate left floating is pumped by its switch's junction and the
            # frequency creeps for microseconds, so a weak PMOS holds it at vdd.
            sheet.mos("p", f"MH{stage}{bit}", 0.42, HOLD_LENGTH, f"cb{stage}{bit}", f"band{bit}", "vdd", "vdd",
                      "long, weak, holds off plate at vdd")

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
    sheet.mos("n", "MREF", UNIT_WIDTH, UNIT_LENGTH, "dref", "ibias", "vss", "vss", "long, unit for dac",
              mult=REFERENCE_UNITS)
    sheet.mos("n", "MKR", CASCODE_WIDTH, CASCODE_LENGTH, "ibias", "vk", "dref", "vss",
              "cascode, density of MK", mult=round(REFERENCE_UNITS / UNITS_PER_CASCODE))
    sheet.mos("n", "MBASE", UNIT_WIDTH, UNIT_LENGTH, "dbase", "ibias", "vss", "vss", "base, about dac full scale",
              mult=1000)
    sheet.mos("n", "MKB", CASCODE_WIDTH, CASCODE_LENGTH, "vbp", "vk", "dbase", "vss",
              "cascode, density of MK", mult=round(1000 / UNITS_PER_CASCODE))

    # cascode bias, wide swing
    sheet.mos("n", "MQN", UNIT_WIDTH, UNIT_LENGTH, "vq", "ibias", "vss", "vss", "long, units for bias",
              mult=UNITS_PER_CASCODE)
    sheet.mos("p", "MQP", 0.42, 1, "vq", "vq", "vdd", "vdd", "long, 1:1")
    sheet.mos("p", "MQM", 0.42, 1, "vk", "vq", "vdd", "vdd", "long, 1:1")
    sheet.mos("n", "MQT", CASCODE_WIDTH, CASCODE_LENGTH, "vk", "vk", "dq", "vss", "same density as cascodes")
    sheet.mos("n", "MQB", 0.42, CASCODE_BIAS_LENGTH, "dq", "vk", "vss", "vss", "long, triode, sets unit drain")
    sheet.mim("CQ", CASCODE_CAP, CASCODE_CAP, "vk", "vss", "holds vk")

    # Drivers rise fast and fall slowly, so the pair makes before it breaks in both
    # directions and dk never floats while a switch lets go of its charge.
    for bit in range(10):
        drivers = max(1, (1 << bit) // UNITS_PER_SWITCH)
        sheet.mos("p", f"MIP{bit}", 0.42, 0.15, f"dacb{bit}", f"dac{bit}", "vdd", "vdd", "min size")
        sheet.mos("n", f"MIN{bit}", 0.42, 0.15, f"dacb{bit}", f"dac{bit}", "vss", "vss", "min size")
        for name, node_in, node_out in [("A", f"dacb{bit}", f"ga{bit}"), ("B", f"dac{bit}", f"gb{bit}")]:
            sheet.mos("p", f"MD{name}P{bit}", 0.84, 0.15, node_out, node_in, "vdd", "vdd", "fast rise", mult=drivers)
            sheet.mos("n", f"MD{name}N{bit}", 0.42, DRIVER_FALL_LENGTH, node_out, node_in, "vss", "vss",
                      "long, slow fall", mult=drivers)

    # Each unit keeps its own cascode, so its drain stays put while the pair above
    # steers its current to vbp or to the dummy node.
    for bit in range(10):
        weight = 1 << bit
        sheet.mos("n", f"MU{bit}", UNIT_WIDTH, UNIT_LENGTH, f"du{bit}", "ibias", "vss", "vss",
                  f"long, unit x{weight}", mult=weight)
        sheet.mos("n", f"MK{bit}", CASCODE_WIDTH, CASCODE_LENGTH, f"dk{bit}", "vk", f"du{bit}", "vss",
                  f"cascode, {UNITS_PER_CASCODE} units a finger", mult=max(1, weight // UNITS_PER_CASCODE))
        switches = max(1, weight // UNITS_PER_SWITCH)
        sheet.mos("n", f"MS{bit}", SWITCH_WIDTH, 0.15, "vbp", f"ga{bit}", f"dk{bit}", "vss",
                  "small, low charge", mult=switches)
        sheet.mos("n", f"MSD{bit}", SWITCH_WIDTH, 0.15, "vdum", f"gb{bit}", f"dk{bit}", "vss", "matches MS",
                  mult=switches)

    # The dummy diode is 10% wider than the current ratio at mid-code, which puts vdum
    # on vbp in the running ring. A cascode drain that moves between the two nodes
    # carries their difference into vbp, and that sets the kick of a small step.
    sheet.mos("p", "MPX", round(MIRROR_WIDTH * 511 / 1512 * 1.1, 2), MIRROR_LENGTH, "vdum", "vdum", "vdd", "vdd",
              "MPD x 511/1512, +10%")

    # mirrors to the ring
    sheet.mos("p", "MPD", MIRROR_WIDTH, MIRROR_LENGTH, "vbp", "vbp", "vdd", "vdd", "2x min length, sets vbp speed")
    sheet.mos("p", "MPN", MIRROR_WIDTH, MIRROR_LENGTH, "vbn", "vbp", "vdd", "vdd", "2x min length, 1:1")
    sheet.mos("n", "MND", MIRROR_WIDTH / 2, MIRROR_LENGTH, "vbn", "vbn", "vss", "vss", "2x min length, matches MPD")

    for net, value in [("enb", "1f"), ("vbp", "5f"), ("vbn", "5f"), ("ibias", "5f"), ("dbase", "2f"),
                       ("vq", "1f"), ("vk", "2f"), ("dref", "2f"), ("dq", "0.5f"), ("vdum", "2f")]:
        sheet.wire(net, value)
    for bit in range(10):
        for net in ("du", "dk", "dacb", "ga", "gb"):
            sheet.wire(f"{net}{bit}", "0.5f")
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
