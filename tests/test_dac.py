import numpy as np
import pytest

from meas import dac


def ramp(codes=None):
    codes = dac.sweep_codes() if codes is None else codes
    return {code: 50e-6 + 0.1e-6 * code for code in codes}


def write_sweep(path, values):
    path.write_text(''.join(f' {index:.6e} {value:.9e}\n' for index, value in enumerate(values)))
    return path


def test_carries():
    pairs = dac.carries()
    assert len(pairs) == 35
    assert (15, 16) in pairs and (511, 512) in pairs and (991, 992) in pairs
    assert all(high == low + 1 for low, high in pairs)
    codes = dac.sweep_codes()
    assert codes[0] == 0 and codes[-1] == 1023 and len(codes) == 72


def test_linear_ramp_is_monotonic(tmp_path):
    codes = dac.sweep_codes()
    current = dac.read_sweep(write_sweep(tmp_path / 'sweep.txt', [ramp()[code] for code in codes]), codes)
    backward, smallest = dac.monotonic_figures(current, dac.carries())
    assert backward == 0
    assert smallest == pytest.approx(1.0, rel=1e-6)


def test_backward_carry_is_counted():
    current = ramp()
    for code in current:
        if code >= 512:
            current[code] -= 0.25e-6
    backward, smallest = dac.monotonic_figures(current, dac.carries())
    assert backward == 1
    assert smallest == pytest.approx(-1.5, rel=1e-2)


def test_two_backward_carries_either_order():
    first, second = ramp(), ramp()
    for code in first:
        first[code] -= 0.15e-6 * (code >= 256) + 0.3e-6 * (code >= 768)
        second[code] -= 0.3e-6 * (code >= 256) + 0.15e-6 * (code >= 768)
    for current in (first, second):
        backward, smallest = dac.monotonic_figures(current, dac.carries())
        assert backward == 2
        assert smallest == pytest.approx(-2.0, rel=2e-2)


def test_flat_carry_counts_as_backward():
    current = ramp()
    for code in current:
        current[code] -= 0.1e-6 * (code >= 8)
    assert dac.monotonic_figures(current, dac.carries())[0] == 1


def test_falling_output_raises():
    current = {code: -value for code, value in ramp().items()}
    with pytest.raises(ValueError):
        dac.monotonic_figures(current, dac.carries())


def test_missing_code_raises():
    current = ramp()
    del current[512]
    with pytest.raises(ValueError):
        dac.monotonic_figures(current, dac.carries())
    with pytest.raises(ValueError):
        dac.monotonic_figures(ramp(), [])


def test_short_sweep_raises(tmp_path):
    codes = dac.sweep_codes()
    with pytest.raises(ValueError):
        dac.read_sweep(write_sweep(tmp_path / 'sweep.txt', [1e-6] * (len(codes) - 1)), codes)


def test_index_out_of_order_raises(tmp_path):
    codes = dac.sweep_codes()
    path = tmp_path / 'sweep.txt'
    rows = [(index, 1e-6 * index) for index in range(len(codes))]
    rows[3], rows[4] = rows[4], rows[3]
    path.write_text(''.join(f' {index} {value}\n' for index, value in rows))
    with pytest.raises(ValueError):
        dac.read_sweep(path, codes)


@pytest.mark.parametrize('text', ['', ' 0 1e-6 3\n', ' 0 nan?\n'])
def test_garbled_sweep_raises(tmp_path, text):
    path = tmp_path / 'sweep.txt'
    path.write_text(text)
    with pytest.raises(ValueError):
        dac.read_sweep(path, dac.sweep_codes())


def test_missing_sweep_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        dac.read_sweep(tmp_path / 'absent.txt', dac.sweep_codes())
