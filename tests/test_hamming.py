# ------------------------------------------------------------------------------
# test_hamming.py  response distances
# ------------------------------------------------------------------------------

import pytest

from bitline import hamming


def test_distance_symmetric():
    a, b = 0x00FF, 0x0F0E
    assert hamming.distance(a, b) == 9
    assert hamming.distance(b, a) == 9
    assert hamming.fraction(a, b) == pytest.approx(9 / 16)


def test_bit_sequences():
    a = [1] * 4 + [0] * 12
    b = [0] * 16
    assert hamming.distance(a, b) == 4
    assert hamming.distance(a, 0x000F) == 0


def test_mean_between():
    responses = [0x0000, 0xFFFF, 0x00FF]
    assert hamming.mean_between(responses) == pytest.approx((1 + 0.5 + 0.5) / 3)
    assert hamming.mean_between(responses[::-1]) == pytest.approx((1 + 0.5 + 0.5) / 3)


def test_out_of_range():
    with pytest.raises(ValueError):
        hamming.distance(1 << 16, 0)
    with pytest.raises(ValueError):
        hamming.distance([0, 1, 2] + [0] * 13, 0)
