# ------------------------------------------------------------------------------
# test_convergence.py  pairing of PUF decisions across step limits
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from bitline.convergence import Decision, compare, read_decisions

CASES = Path(__file__).parent / "cases"


def test_column_puf_log():
    decisions = read_decisions(CASES / "convergence_puf_a.log")
    assert [d.name for d in decisions] == ["0", "1", "2", "3"]
    assert [d.bit for d in decisions] == [0, 1, 1, 0]
    assert decisions[3].dv_mv == pytest.approx(-99.2)


def test_array_log_takes_bits_of_the_word():
    decisions = read_decisions(CASES / "convergence_array.log")
    assert [d.bit for d in decisions] == [1, 0, 1]
    assert decisions[1].dv_mv == pytest.approx(-130.0)


def test_changed_decisions_are_judged_above_threshold_only():
    first = read_decisions(CASES / "convergence_puf_a.log")
    second = read_decisions(CASES / "convergence_puf_b.log")
    result = compare(first, second)
    # 1 and 3 flip with 48 mV or more in both runs; 2 flips at 3 mV, unjudged
    assert result.changed == ["1", "3"]
    assert result.judged == 3
    assert result.unresolved == 1
    assert result.worst_shift_mv == pytest.approx(1035.0)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_shift_in_both_orders(order):
    small = [Decision("0", 100.0, 1), Decision("1", 200.0, 1)]
    large = [Decision("0", 130.0, 1), Decision("1", 190.0, 1)]
    pair = (small, large) if order == 0 else (large, small)
    result = compare(*pair)
    assert result.worst_shift_mv == pytest.approx(30.0)
    assert result.changed == []


def test_threshold_edge():
    at = [Decision("0", 40.0, 1)]
    below = [Decision("0", -39.9, 0)]
    assert compare(at, [Decision("0", -40.0, 0)]).changed == ["0"]
    assert compare(at, below).changed == []


def test_garbled_bit_fails():
    with pytest.raises(ValueError, match="not a bit"):
        read_decisions(CASES / "convergence_garbled.log")


def test_missing_log_fails():
    with pytest.raises(FileNotFoundError):
        read_decisions(CASES / "convergence_absent.log")


def test_log_without_decisions_fails():
    with pytest.raises(ValueError, match="no dv_mv_"):
        read_decisions(CASES / "figures.log")


def test_different_evaluations_fail():
    with pytest.raises(ValueError, match="different evaluations"):
        compare([Decision("0", 50.0, 1)], [Decision("1", 50.0, 1)])


def test_garbled_split_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("dv_mv_0 = 120.5\nresponse_0 = 1\ndv_mv_1 = 1.2.3\nresponse_1 = 0\n")
    with pytest.raises(ValueError, match="holds no number"):
        read_decisions(log)
