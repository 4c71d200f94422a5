import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from meas import div as meas

ROOT = Path.cwd()
STANDARD_CELLS = os.path.expandvars("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
CONTRACT_WORDS = [11, 12, 13, 14, 11, 10, 7, 8, 4, 15, 5, 9, 6, 15, 8, 7]
SWEEP_WORDS = [11, 12, 13, 14, 11, 10]
SWEEP_MHZ = [1750, 2000, 2400, 2800]
CONTRACT_DELAY = "1.4n"
SWEEP_DELAY = "0.2n"
SKIP = 2

LOADS = """
* tdc stop or start and logic clock
xload1 {node} vss vss vdd vdd {node}_n1 sky130_fd_sc_hd__inv_4
xload2 {node} vss vss vdd vdd {node}_n2 sky130_fd_sc_hd__inv_4
xload3 {node} vss vss vdd vdd {node}_n3 sky130_fd_sc_hd__buf_2
cwire_{node} {node} vss 10f
"""


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"div: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def includes(env):
    return "\n".join([
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {STANDARD_CELLS}",
        f".include {ROOT / 'spice/divider.spice'}",
    ])


def sequencer(words, delay):
    """A ring of XSPICE flops per bit, clocked by div, steps through the words."""
    lines = [
        "abridge [div] [div_d] bridge_in",
        ".model bridge_in adc_bridge(in_low='vdd/2-0.01' in_high='vdd/2+0.01' rise_delay=1p fall_delay=1p)",
        f".model ring0 d_dff(clk_delay={delay} set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)",
        f".model ring1 d_dff(clk_delay={delay} set_delay=1p reset_delay=1p ic=1 rise_delay=1p fall_delay=1p)",
        ".model bridge_out dac_bridge(out_low=0 out_high='vdd' out_undef='vdd/2' t_rise=50p t_fall=50p)",
    ]
    length = len(words)
    for bit in range(4):
        for stage in range(length):
            word = words[-stage % length]
            model = "ring1" if word >> bit & 1 else "ring0"
            source = f"w{bit}_{(stage - 1) % length}"
            lines.append(f"aw{bit}_{stage} {source} div_d NULL NULL w{bit}_{stage} NULL {model}")
        lines.append(f"aout{bit} [w{bit}_0] [word{bit}] bridge_out")
        lines.append(f"xword{bit} word{bit} vss vss vdd vdd mod{bit} sky130_fd_sc_hd__buf_2")
        lines.append(f"cwmod{bit} mod{bit} vss 5f")
    return "\n".join(lines)


def clock(frequency):
    period = 1 / frequency
    return "\n".join([
        f"vsource source 0 pulse(0 'vdd' 0.2n 30p 30p {period / 2 - 30e-12:.4e} {period:.4e})",
        "xclock source vss vss vdd vdd ck sky130_fd_sc_hd__clkbuf_4",
    ])


def run(env, name, body, stop, step, vectors):
    folder = Path(env["SIGNOFF_DIR"])
    deck = folder / f"{name}.spice"
    data = folder / f"{name}.txt"
    deck.write_text("\n".join([
        f"* divider bench, {name}",
        includes(env),
        "vdd vdd 0 'vdd'",
        "vss vss 0 0",
        body,
        ".option method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale=0",
        f"tran {step:.4e} {stop:.4e}",
        f"wrdata {data} {' '.join(vectors)}",
        ".endc",
        ".end",
        "",
    ]))
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", str(deck)], stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode or ("error" in text.lower() and "no error" not in text.lower()):
        raise meas.MeasurementError(f"ngspice failed on {deck}, see {log}")
    return data


def count_run(env, name, frequency, words, delay):
    vdd = float(env["SIGNOFF_VDD"])
    period = 1 / frequency
    stop = (sum(words) + 3 * max(words) + 6) * period
    body = "\n".join([
        clock(frequency),
        "vdivider vdivider 0 'vdd'",
        "xdut vdivider vss ck mod3 mod2 mod1 mod0 div divider",
        LOADS.format(node="div"),
        sequencer(words, delay),
    ])
    names = ["ck", "div", "mod3", "mod2", "mod1", "mod0", "current"]
    vectors = ["v(ck)", "v(div)", "v(mod3)", "v(mod2)", "v(mod1)", "v(mod0)", "i(vdivider)"]
    data = run(env, name, body, stop, period / 50, vectors)
    times, waves = meas.read_wrdata(data, names)
    clock_edges = meas.crossings(times, waves["ck"], vdd / 2)
    divided = meas.crossings(times, waves["div"], vdd / 2)
    counts = meas.cycle_counts(clock_edges, divided)
    errors = meas.count_errors(counts, meas.expected_counts(words, len(counts)), SKIP)
    if len(counts) - SKIP < len(words):
        raise meas.MeasurementError(f"{name}: {len(counts)} intervals for {len(words)} words")
    word_edges = [edge for bit in range(4) for rising in (True, False)
                  for edge in meas.crossings(times, waves[f"mod{bit}"], vdd / 2, rising)]
    late = meas.latest_change(divided[SKIP:], [edge for edge in word_edges if edge > divided[SKIP]])
    power = meas.average_power(times, waves["current"], vdd, divided[SKIP], divided[-1])
    return errors, late, power


def buffer_run(env, name, source, period, load):
    vdd = float(env["SIGNOFF_VDD"])
    body = "\n".join([source, "vbuffer vbuffer 0 'vdd'", load])
    stop = 0.2e-9 + 8 * period
    data = run(env, name, body, stop, min(period / 200, 10e-12), ["v(out)", "i(vbuffer)"])
    times, waves = meas.read_wrdata(data, ["out", "current"])
    edges = meas.crossings(times, waves["out"], vdd / 2)
    if len(edges) < 4:
        raise meas.MeasurementError(f"{name}: {len(edges)} output edges")
    power = meas.average_power(times, waves["current"], vdd, edges[1], edges[-1])
    both = np.sort(np.concatenate([edges, meas.crossings(times, waves["out"], vdd / 2, False)]))
    return power, meas.swing(times, waves["out"], both[both >= edges[1]])


def ref_buf_run(env):
    period, edge = 10e-9, 300e-12
    source = "\n".join([
        f"vsource pad 0 pulse(0 'vdd' 1n {edge:.4e} {edge:.4e} {period / 2 - edge:.4e} {period:.4e})",
        "rsource pad ref_in 100",
        "cpad ref_in 0 1p",
        "xbuffer vbuffer vss ref_in out ref_buf",
    ])
    return buffer_run(env, "ref_buf", source, period, LOADS.format(node="out"))


def out_buf_run(env):
    frequency = 1.2e9
    source = clock(frequency) + "\nxbuffer vbuffer vss ck out out_buf"
    return buffer_run(env, "out_buf", source, 1 / frequency, "cload out vss 100f")


def cpu_seconds():
    own, children = time.process_time(), os.times()
    return own + children.children_user + children.children_system


def main():
    env = environment()
    started = cpu_seconds()
    figures = {}

    errors_fast, late_fast, _ = count_run(env, "contract_1500", 1.5e9, CONTRACT_WORDS, CONTRACT_DELAY)
    errors_slow, late_slow, power = count_run(env, "contract_1200", 1.2e9, CONTRACT_WORDS, CONTRACT_DELAY)
    figures["count_errors"] = errors_fast + errors_slow
    figures["word_late_ns"] = min(late_fast, late_slow) * 1e9
    figures["div_power_mw"] = power * 1e3

    # walk from 2400 MHz up or down to the first change of verdict
    results = []
    index, direction = SWEEP_MHZ.index(2400), 0
    while 0 <= index < len(SWEEP_MHZ):
        mhz = SWEEP_MHZ[index]
        errors = count_run(env, f"sweep_{mhz}", mhz * 1e6, SWEEP_WORDS, SWEEP_DELAY)[0]
        results.append((mhz, errors))
        step = -1 if errors else 1
        if direction and step != direction:
            break
        index, direction = index + step, step
    figures["f_max_mhz"] = meas.highest_passing(results)

    figures["ref_buf_power_mw"] = ref_buf_run(env)[0] * 1e3
    power, level = out_buf_run(env)
    figures["out_buf_power_mw"] = power * 1e3
    figures["out_swing_pct"] = 100 * level / float(env["SIGNOFF_VDD"])
    figures["cpu_s"] = cpu_seconds() - started

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except meas.MeasurementError as error:
        sys.exit(f"div: {error}")
