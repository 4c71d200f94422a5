import numpy as np

DAC_CODES = 1024


def read_sweep(path):
    """Codes and output currents from a wrdata file of the DC sweep over the code index."""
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
    if data.shape[0] != DAC_CODES:
        raise ValueError(f'{path}: {data.shape[0]} codes, expected {DAC_CODES}')
    codes = np.rint(data[:, 0])
    if np.any(np.abs(data[:, 0] - codes) > 1e-6) or np.any(codes != np.arange(DAC_CODES)):
        raise ValueError(f'{path}: codes are not 0 to {DAC_CODES - 1} in order')
    if not np.all(np.isfinite(data[:, 1])):
        raise ValueError(f'{path}: non-finite current')
    return codes.astype(int), data[:, 1]


def monotonic_figures(current):
    """Steps that do not rise, and the smallest step in mean LSBs."""
    current = np.asarray(current, dtype=float)
    if current.size != DAC_CODES:
        raise ValueError(f'{current.size} codes, expected {DAC_CODES}')
    lsb = (current[-1] - current[0]) / (DAC_CODES - 1)
    if not lsb > 0:
        raise ValueError('the current does not rise from code 0 to full scale')
    steps = np.diff(current)
    return int(np.sum(steps <= 0)), float(np.min(steps) / lsb)
