import numpy as np

DAC_CODES = 1024
SEGMENT = 32


# A step that is not a carry adds one LSB unit to the same set, so only the carries can
# go backwards: those inside the binary LSBs, the same at every segment, and the 31
# segment carries, each onto its own segment.
def carries():
    inside = [(2 ** bit - 1, 2 ** bit) for bit in range(1, 5)]
    segments = [(SEGMENT * (index + 1) - 1, SEGMENT * (index + 1)) for index in range(DAC_CODES // SEGMENT - 1)]
    return inside + segments


def sweep_codes():
    return sorted({0, DAC_CODES - 1} | {code for pair in carries() for code in pair})


def read_sweep(path, codes):
    """Output current at each code from a wrdata file of the DC sweep over the index of codes."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise ValueError(f'{path}:{number}: expected 2 fields, got {len(fields)}')
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise ValueError(f'{path}:{number}: {error}') from None
    data = np.array(rows)
    if data.shape[0] != len(codes):
        raise ValueError(f'{path}: {data.shape[0]} points, expected {len(codes)}')
    index = np.rint(data[:, 0])
    if np.any(np.abs(data[:, 0] - index) > 1e-6) or np.any(index != np.arange(len(codes))):
        raise ValueError(f'{path}: the index is not 0 to {len(codes) - 1} in order')
    if not np.all(np.isfinite(data[:, 1])):
        raise ValueError(f'{path}: non-finite current')
    return dict(zip(codes, data[:, 1]))


def monotonic_figures(current, pairs):
    """Carries whose step does not rise, and the smallest carry step in mean LSBs."""
    for code in [0, DAC_CODES - 1] + [code for pair in pairs for code in pair]:
        if code not in current:
            raise ValueError(f'code {code} missing')
    if not pairs:
        raise ValueError('no carry to judge')
    lsb = (current[DAC_CODES - 1] - current[0]) / (DAC_CODES - 1)
    if not lsb > 0:
        raise ValueError('the current does not rise from code 0 to full scale')
    steps = [current[high] - current[low] for low, high in pairs]
    return sum(step <= 0 for step in steps), min(steps) / lsb
