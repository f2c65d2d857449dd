# ------------------------------------------------------------------------------
# test_challenges.py  challenge enumeration, draw and serial order
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from bitline import challenges


# ---- Counts ------------------------------------------------------------------

@pytest.mark.parametrize("y, expected", [(2, 240), (4, 10920)])
def test_count(y, expected):
    listed = list(challenges.enumerate_unbiased(y))
    assert challenges.count(y) == expected
    assert len(listed) == expected
    assert len(set(listed)) == expected
    assert all(challenges.is_unbiased(c, y) for c in listed)


def test_enumeration_order():
    first = challenges.enumerate_unbiased(2)[0]
    assert first == (1, 0) + (2,) * 14


def test_odd_y_rejected():
    with pytest.raises(ValueError):
        challenges.count(3)


def test_biased_challenge():
    assert not challenges.is_unbiased((1, 1) + (2,) * 14)
    assert not challenges.is_unbiased((2,) * 16)


# ---- Draw --------------------------------------------------------------------

def test_draw_reproducible():
    first = challenges.draw(4, 50, seed=7)
    again = challenges.draw(4, 50, seed=7)
    other = challenges.draw(4, 50, seed=8)
    assert np.array(first).shape == (50, 16)
    assert first == again
    assert first != other
    assert all(challenges.is_unbiased(c, 4) for c in first)


def test_draw_fills_inactive_rows():
    drawn = np.array(challenges.draw(2, 50, seed=3))
    assert set(drawn[drawn >= 2].tolist()) == {2, 3}


# ---- Serial order ------------------------------------------------------------

def test_bits_of_one_challenge():
    challenge = challenges.parse_challenge("2103000000000000")
    bits = challenges.to_bits(challenge)
    assert bits[:8] == [1, 0, 0, 1, 0, 0, 1, 1]
    assert bits[8:] == [0] * 24


def test_bits_round_trip():
    for challenge in challenges.draw(4, 20, seed=11):
        bits = challenges.to_bits(challenge)
        assert len(bits) == 32
        assert challenges.from_bits(bits) == tuple(challenge)


def test_cited_draw():
    assert challenges.format_challenge(challenges.draw(4, 1, 2026)[0]) == "3032331233310222"


def test_cli(capsys):
    assert challenges.main(["--y", "4", "--count", "3", "--seed", "1"]) == 0
    lines = capsys.readouterr().out.split()
    assert lines == [challenges.format_challenge(c) for c in challenges.draw(4, 3, 1)]
