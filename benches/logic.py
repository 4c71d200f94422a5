#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

from meas.logic import LogicError, reset_unknown

ROOT = Path(__file__).resolve().parents[1]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        sys.exit("no rtl sources")

    # reset test in icarus
    image = folder / "reset_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image), *sources,
                            str(ROOT / "tests" / "rtl" / "reset_tb.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        sys.exit(build.stdout + build.stderr)
    run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True,
                         timeout=600)
    output = run.stdout + run.stderr
    (folder / "reset.log").write_text(output)
    try:
        unknown = reset_unknown(output)
    except LogicError as error:
        sys.exit(f"{error}\n{output}")
    print(f"reset_unknown = {unknown}")
    if run.returncode != 0 and unknown == 0:
        sys.exit(output)


if __name__ == "__main__":
    main()
