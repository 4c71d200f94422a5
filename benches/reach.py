import os
import resource
import sys

import osc

NAMES = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_PROCESS")


def main():
    missing = [name for name in NAMES if not os.environ.get(name)]
    if missing:
        sys.exit(f"reach: {', '.join(missing)} not set")
    env = {name: os.environ[name] for name in NAMES}

    # only the two ends of the accepted codes, because a whole band sweep at ss cold outlasts a crossing run
    runs = osc.static_runs([osc.FASTEST, osc.SLOWEST], float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]),
                           env["SIGNOFF_PROCESS"])
    result = osc.frequencies(env["SIGNOFF_DIR"], "reach", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], runs,
                             env["SIGNOFF_PROCESS"])
    fast, slow = (result[run.bands[0], run.start, run.vdd, run.temp][0] for run in runs)

    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"fast_700_mhz = {fast:.6g}")
    print(f"slow_320_mhz = {slow:.6g}")
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, KeyError, ValueError) as error:
        sys.exit(f"reach: {error}")
