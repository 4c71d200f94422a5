import re

UNKNOWN = re.compile(r"^unknown output bits after reset: (\d+)$", re.MULTILINE)
SUMMARY = re.compile(r"^reset: (\d+) passed, (\d+) failed$", re.MULTILINE)


class LogicError(Exception):
    pass


def reset_unknown(output):
    unknown = UNKNOWN.findall(output)
    summary = SUMMARY.findall(output)
    if len(unknown) != 1 or len(summary) != 1:
        raise LogicError("reset test output has no single result line")
    passed, failed = (int(value) for value in summary[0])
    if passed + failed == 0:
        raise LogicError("reset test ran no check")
    return int(unknown[0])
