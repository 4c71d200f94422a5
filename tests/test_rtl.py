import math
import re
import subprocess
from pathlib import Path

import pytest

from meas import presets, tdc

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCHES = ROOT / "tests" / "rtl"
WRAPPER = ROOT / "benches" / "cosim" / "pll_cosim.sv"
SUMMARY = re.compile(r"^(\w+): (\d+) passed, (\d+) failed$", re.MULTILINE)

PERIOD_CODES = 1e12 / 1199e6 / 20.0
KDCO = 230e3


def compile_bench(folder, top, sources):
    assert RTL, "no rtl sources"
    image = folder / f"{top}.vvp"
    result = subprocess.run(
        ["iverilog", "-g2012", "-I", str(BENCHES), "-s", top, "-o", str(image), *map(str, RTL),
         *map(str, sources)],
        capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return image


def run_bench(folder, top, sources):
    image = compile_bench(folder, top, sources)
    result = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    return result


def check_summary(result):
    output = result.stdout + result.stderr
    summaries = SUMMARY.findall(output)
    assert len(summaries) == 1, output
    _, passed, failed = summaries[0]
    assert result.returncode == 0, output
    assert int(failed) == 0 and int(passed) > 0, output
    return output


@pytest.mark.parametrize("top", ["decode_tb", "mash_tb", "registers_tb", "reset_tb"])
def test_block_bench(tmp_path, top):
    check_summary(run_bench(tmp_path, top, [BENCHES / f"{top}.sv"]))


def test_decode_matches_the_python_decode(tmp_path):
    result = run_bench(tmp_path, "decode_table_tb", [BENCHES / "decode_table_tb.sv"])
    assert result.returncode == 0, result.stdout + result.stderr
    rows = [line.split() for line in result.stdout.splitlines() if re.fullmatch(r"\d+ \d+ \d", line)]
    assert len(rows) == 4096
    for value, position, flagged in rows:
        fine = [(int(value) >> k) & 1 for k in range(12)]
        assert int(position) == tdc.position(fine), value
        assert bool(int(flagged)) == tdc.disagreement(fine), value


@pytest.mark.parametrize("top", ["sequencer_tb", "gains_tb"])
def test_sequence_bench(tmp_path, top):
    check_summary(run_bench(tmp_path, top, [BENCHES / "models.sv", BENCHES / f"{top}.sv"]))


def test_sequence_bench_in_verilator(tmp_path):
    build = subprocess.run(
        ["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "-Wno-lint", "-Wno-style",
         f"-I{BENCHES}",
         "--top-module", "sequencer_tb", "--Mdir", str(tmp_path / "obj"), "-o", "sequencer",
         *map(str, RTL), str(BENCHES / "models.sv"), str(BENCHES / "sequencer_tb.sv")],
        capture_output=True, text=True, timeout=900)
    assert build.returncode == 0, build.stdout + build.stderr
    result = subprocess.run([str(tmp_path / "obj" / "sequencer")], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    check_summary(result)


def test_verilator_lint():
    result = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "barley_core",
                             *map(str, RTL)], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr


def test_gain_words_of_three_corners():
    # the hand values of gains_tb, from the rule and the register scales
    for tc_codes, kdco_hz, word in [(41.70, 230e3, 2790), (36.92, 160e3, 4525), (62.89, 330e3, 1291)]:
        tc_word = round(tc_codes * 256)
        kdco_word = round(kdco_hz * presets.KDCO_SCALE)
        gp = presets.loop_gains(tc_word / 256, kdco_word / presets.KDCO_SCALE)[0]
        assert round(gp * 4096) == word
        assert abs(presets.gain_word(tc_word, kdco_word) - word) <= 1


def write_loop_presets(folder):
    return presets.write_presets(folder, band=16, dac_start=500, n_int=11, frac=0xFD71,
                                 tc_codes=PERIOD_CODES, kdco_hz_per_code=KDCO,
                                 gd_codes_per_step=-0.25)


def loop_sources():
    return [WRAPPER, BENCHES / "models.sv", BENCHES / "loop_tb.sv"]


def test_closed_loop(tmp_path):
    write_loop_presets(tmp_path)
    output = check_summary(run_bench(tmp_path, "loop_tb", loop_sources()))
    assert "lock at cycle" in output

    lines = [line.split() for line in (tmp_path / "cosim.log").read_text().splitlines()
             if not line.startswith("#")]
    assert len(lines) > 1400
    assert [int(line[0]) for line in lines] == list(range(len(lines)))
    assert all(line[6] == "1" for line in lines)
    assert lines[-1][5] == "1"


def test_wrapper_refuses_missing_presets(tmp_path):
    result = run_bench(tmp_path, "loop_tb", loop_sources())
    assert result.returncode != 0
    assert "presets.txt not found" in result.stdout + result.stderr


def test_wrapper_refuses_unknown_preset(tmp_path):
    write_loop_presets(tmp_path)
    with open(tmp_path / "presets.txt", "a") as file:
        file.write("gain 12\n")
    result = run_bench(tmp_path, "loop_tb", loop_sources())
    assert result.returncode != 0
    assert "unknown register gain" in result.stdout + result.stderr


def test_wrapper_refuses_garbled_preset(tmp_path):
    write_loop_presets(tmp_path)
    with open(tmp_path / "presets.txt", "a") as file:
        file.write("tc\n")
    result = run_bench(tmp_path, "loop_tb", loop_sources())
    assert result.returncode != 0


def test_loop_gains_known_answer():
    gp, gi = presets.loop_gains(41.70, 230e3)
    assert gp == pytest.approx(0.52 * 2 * math.pi * 2e6 / (41.70 * 230e3), rel=1e-12)
    assert gp == pytest.approx(0.6813, abs=2e-4)
    assert gi == pytest.approx(gp / 128, rel=1e-12)


def test_loop_gains_scale_inversely():
    gp, _ = presets.loop_gains(41.70, 230e3)
    assert presets.loop_gains(83.40, 230e3)[0] == pytest.approx(gp / 2)
    assert presets.loop_gains(41.70, 115e3)[0] == pytest.approx(gp * 2)


def test_sampled_loop_of_the_rtl_latency():
    bandwidth, peaking = presets.sampled_loop(presets.SAMPLED_LOOP_FACTOR)
    assert 1.85e6 < bandwidth < 2.0e6
    assert 0.8 < peaking < 0.95
    for error in (1.07 ** 2, 1.07 ** -2):
        bandwidth, peaking = presets.sampled_loop(presets.SAMPLED_LOOP_FACTOR, error)
        assert 1.5e6 < bandwidth < 2.5e6 and peaking < 2.0


def test_sampled_loop_known_cases():
    # the plan's factor at its own latency (DAC at edge n+4) and at the first RTL's (n+2)
    assert presets.sampled_loop(0.55, integral_shift=6, dac_edge=4)[0] == pytest.approx(2.0e6, rel=0.03)
    assert presets.sampled_loop(0.55, integral_shift=6, dac_edge=4)[1] == pytest.approx(1.49, abs=0.05)
    low, _ = presets.sampled_loop(0.52, gain_error=0.5)
    high, _ = presets.sampled_loop(0.52, gain_error=2.0)
    assert high > 2 * low
    slow, _ = presets.sampled_loop(0.52, dac_edge=1, edge_share=0.0)
    fast, _ = presets.sampled_loop(0.52, dac_edge=5, edge_share=0.0)
    assert fast > slow
    with pytest.raises(ValueError):
        presets.sampled_loop(0.0)
    with pytest.raises(ValueError):
        presets.sampled_loop(0.52, dac_edge=0)


def test_fast_integral_gains():
    gp, gi = presets.loop_gains(41.70, 230e3, integral_fast=True)
    assert gp == pytest.approx(0.50 * 2 * math.pi * 2e6 / (41.70 * 230e3), rel=1e-12)
    assert gi == pytest.approx(gp / 64, rel=1e-12)
    assert presets.gain_word(10675, 201, integral_fast=True) == 2683
    for error in (1.07 ** 2, 1.0, 1.07 ** -2):
        bandwidth, peaking = presets.sampled_loop(presets.FAST_LOOP_FACTOR, error,
                                                  integral_shift=presets.FAST_INTEGRAL_SHIFT)
        assert 1.5e6 < bandwidth < 2.5e6 and peaking < 2.0


def test_gain_word_matches_the_rule():
    tc_word = round(41.70 * 256)
    kdco_word = round(230e3 * presets.KDCO_SCALE)
    expected = 4096 * 0.52 * 2 * math.pi * 2e6 / ((tc_word / 256) * (kdco_word / presets.KDCO_SCALE))
    assert presets.gain_word(tc_word, kdco_word) == pytest.approx(expected, abs=1)
    assert presets.gain_word(tc_word, 2 * kdco_word) == pytest.approx(expected / 2, abs=1)
    with pytest.raises(ValueError):
        presets.gain_word(0, kdco_word)


def test_write_presets_encodings(tmp_path):
    words = write_loop_presets(tmp_path)
    assert words == presets.read_presets(tmp_path / "presets.txt")
    assert words["control"] == 0b1101111
    assert words["override"] == 0
    assert words["n_integer"] == 11 and words["fraction"] == 0xFD71
    assert words["tc"] == 10676
    assert words["gp"] == 2791
    assert words["gd"] == 0x10000 - 64
    assert words["kdco"] == 201
    assert words["c0"] == round(1199e6 / 230e3) - 500
    assert (tmp_path / "presets.txt").read_text().splitlines()[0] == "control 111"


def test_write_presets_to_a_file(tmp_path):
    path = tmp_path / "other.txt"
    words = presets.write_presets(path, 3, 900, 6, 0, 100.0, 50e3, 0.5, dither=False,
                                  mash_dither=False, loop=False, dac_override=True, trims=False,
                                  inl_table=False)
    assert presets.read_presets(path) == words
    assert words["control"] == 0
    assert words["override"] == 0b10
    assert words["gd"] == 128


def test_split_n():
    assert presets.split_n(11.99) == (11, 0xFD71)
    assert presets.split_n(6.0) == (6, 0)
    assert presets.split_n(12.0) == (12, 0)
    for n in (5.99, 12.00002, math.nan):
        with pytest.raises(ValueError):
            presets.split_n(n)


@pytest.mark.parametrize("change", [
    {"n_int": 12, "frac": 1},
    {"n_int": 5, "frac": 0xFFFF},
    {"band": 32},
    {"dac_start": 1024},
    {"dac_start": -1},
    {"tc_codes": 0.0},
    {"tc_codes": 300.0},
    {"kdco_hz_per_code": -230e3},
    {"kdco_hz_per_code": math.nan},
    {"kdco_hz_per_code": 1.0},
    {"kdco_hz_per_code": 2e8},
    {"gd_codes_per_step": 200.0},
    {"gd_codes_per_step": math.inf},
])
def test_write_presets_refuses(tmp_path, change):
    arguments = dict(band=16, dac_start=500, n_int=11, frac=0xFD71, tc_codes=PERIOD_CODES,
                     kdco_hz_per_code=KDCO, gd_codes_per_step=-0.25)
    arguments.update(change)
    with pytest.raises(ValueError):
        presets.write_presets(tmp_path, **arguments)
    assert not (tmp_path / "presets.txt").exists()


def test_write_presets_needs_integer_words(tmp_path):
    with pytest.raises(TypeError):
        presets.write_presets(tmp_path, 16, 500, 11, 0.99, PERIOD_CODES, KDCO, -0.25)
    with pytest.raises(TypeError):
        presets.write_presets(tmp_path, 16, 500.0, 11, 0xFD71, PERIOD_CODES, KDCO, -0.25)


@pytest.mark.parametrize("garble", ["drop", "repeat", "word", "extra", "unknown"])
def test_read_presets_refuses_garbled(tmp_path, garble):
    write_loop_presets(tmp_path)
    path = tmp_path / "presets.txt"
    lines = path.read_text().splitlines()
    if garble == "drop":
        lines = lines[1:]
    elif garble == "repeat":
        lines.append(lines[0])
    elif garble == "word":
        lines[0] = "control seven"
    elif garble == "extra":
        lines[0] += " 8"
    else:
        lines.append("gain 12")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        presets.read_presets(path)


def test_read_presets_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        presets.read_presets(tmp_path / "presets.txt")
