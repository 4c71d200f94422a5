import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_reach(environment, tmp_path):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "reach.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_missing_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = str(ROOT / "benches")
    done = run_reach(environment, tmp_path)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
    assert " = " not in done.stdout


def test_missing_netlist_fails(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "benches"), SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "none.spice"),
                       SIGNOFF_VDD="1.71", SIGNOFF_TEMP="-40", SIGNOFF_PROCESS="ss")
    done = run_reach(environment, tmp_path)
    assert done.returncode != 0
    assert "fast_700_mhz" not in done.stdout


def test_reads_both_ends_by_band_and_code(monkeypatch, tmp_path, capsys):
    sys.path.insert(0, str(ROOT / "benches"))
    import osc
    import reach

    calls = []

    def fake(run_dir, tag, header, netlist, runs, process):
        calls.append(process)
        return {(run.bands[0], run.start, run.vdd, run.temp): (1000.0 + run.bands[0], 1.0) for run in runs}

    monkeypatch.setattr(osc, "frequencies", fake)
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_VDD", "1.71"), ("SIGNOFF_TEMP", "-40"), ("SIGNOFF_PROCESS", "ss")):
        monkeypatch.setenv(name, value)
    reach.main()
    printed = capsys.readouterr().out
    assert calls == ["ss"]
    assert f"fast_700_mhz = {1000 + osc.FASTEST[0]:g}" in printed
    assert f"slow_320_mhz = {1000 + osc.SLOWEST[0]:g}" in printed
