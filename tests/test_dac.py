import numpy as np
import pytest

from meas import dac


def write_sweep(path, current, codes=None):
    codes = np.arange(dac.DAC_CODES) if codes is None else codes
    path.write_text(''.join(f' {code:.6e} {value:.9e}\n' for code, value in zip(codes, current)))
    return path


def ramp():
    return 50e-6 + 0.1e-6 * np.arange(dac.DAC_CODES)


def test_linear_ramp_is_monotonic(tmp_path):
    _, current = dac.read_sweep(write_sweep(tmp_path / 'sweep.txt', ramp()))
    backward, smallest = dac.monotonic_figures(current)
    assert backward == 0
    assert smallest == pytest.approx(1.0, rel=1e-6)


def test_backward_carry_is_counted():
    current = ramp()
    current[512:] -= 0.25e-6
    backward, smallest = dac.monotonic_figures(current)
    assert backward == 1
    assert smallest == pytest.approx(-1.5, rel=1e-2)


def test_two_backward_steps_either_order():
    first, second = ramp(), ramp()
    first[256:] -= 0.15e-6
    first[768:] -= 0.3e-6
    second[256:] -= 0.3e-6
    second[768:] -= 0.15e-6
    for current in (first, second):
        backward, smallest = dac.monotonic_figures(current)
        assert backward == 2
        assert smallest == pytest.approx(-2.0, rel=2e-2)


def test_flat_step_counts_as_backward():
    current = ramp()
    current[100:] -= 0.1e-6
    assert dac.monotonic_figures(current)[0] == 1


def test_falling_output_raises():
    with pytest.raises(ValueError):
        dac.monotonic_figures(ramp()[::-1])


def test_short_sweep_raises(tmp_path):
    with pytest.raises(ValueError):
        dac.read_sweep(write_sweep(tmp_path / 'sweep.txt', ramp()[:1000], np.arange(1000)))
    with pytest.raises(ValueError):
        dac.monotonic_figures(ramp()[:1000])


def test_codes_out_of_order_raise(tmp_path):
    codes = np.arange(dac.DAC_CODES)
    codes[[10, 11]] = codes[[11, 10]]
    with pytest.raises(ValueError):
        dac.read_sweep(write_sweep(tmp_path / 'sweep.txt', ramp(), codes))


@pytest.mark.parametrize('text', ['', ' 0 1e-6 3\n', ' 0 nan?\n'])
def test_garbled_sweep_raises(tmp_path, text):
    path = tmp_path / 'sweep.txt'
    path.write_text(text)
    with pytest.raises(ValueError):
        dac.read_sweep(path)


def test_missing_sweep_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        dac.read_sweep(tmp_path / 'absent.txt')
