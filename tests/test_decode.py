import pytest

from meas import tdc


def word(value):
    return [(value >> k) & 1 for k in range(12)]


def test_every_position_decodes_without_a_flag():
    for p in range(24):
        assert tdc.position(tdc.expected_fine(p)) == p
        assert not tdc.disagreement(tdc.expected_fine(p))
    assert tdc.position(word(0x001)) == 0
    assert tdc.position(word(0xfff)) == 11
    assert tdc.position(word(0xffe)) == 12
    assert tdc.position(word(0x000)) == 23
    assert tdc.decode(word(0x800), 3, 3) == 70


def test_end_comparators_alike_follow_comparators_1_and_10():
    # comparator 0 wrong near position 1 and 13, comparator 11 wrong near 13 and 2
    cases = {0x002: 1, 0xffd: 13, 0x7fc: 13, 0x807: 2}
    for value, expected in cases.items():
        assert tdc.position(word(value)) == expected
        assert tdc.disagreement(word(value))
    assert tdc.decode(word(0x002), 3, 2) == 49
    assert tdc.decode(word(0xffd), 3, 3) == 61


def test_comparator_0_breaks_the_tie():
    assert tdc.position(word(0x7fe)) == 12
    assert tdc.position(word(0x801)) == 0
    assert tdc.upper_half(word(0x7fe)) and not tdc.upper_half(word(0x801))


def test_agreeing_end_comparators_keep_their_half():
    assert tdc.position(word(0x83e)) == 12
    assert tdc.position(word(0x7c1)) == 0


def test_bubble_takes_the_first_transition():
    assert tdc.position(word(0x02f)) == 3
    assert tdc.position(word(0xfd0)) == 15
    assert not tdc.is_thermometer(word(0x02f))


def test_single_late_comparator_stays_in_its_half():
    # any one comparator reading its old value up to two positions after its crossing
    for p in range(24):
        for k in range(12):
            for late in (1, 2):
                fine = tdc.expected_fine(p)
                fine[k] = tdc.expected_fine((p - late) % 24)[k]
                error = (tdc.position(fine) - p) % 24
                assert min(error, 24 - error) <= late


@pytest.mark.parametrize("fine", [[1] * 11, [1] * 13, [2] + [0] * 11, [True] + [0] * 11, "111111111111"])
def test_garbled_fine_fails(fine):
    with pytest.raises(ValueError):
        tdc.position(fine)
    with pytest.raises(ValueError):
        tdc.disagreement(fine)
