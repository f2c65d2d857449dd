# ------------------------------------------------------------------------------
# test_convergence.py  pairing of PUF decisions across step limits
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from bitline.convergence import Decision, changed_words, compare, read_decisions, read_words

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


def test_words_of_an_array_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("read_word_0 = 43690\nread_word_1 = 21845\nbit_errors = 0\nt_access_ns = 2.5\n")
    assert read_words(log) == {"bit_errors": 0, "read_word_0": 43690, "read_word_1": 21845}


@pytest.mark.parametrize("order", [0, 1])
def test_changed_words_in_both_orders(order):
    first = {"read_word_0": 43690, "read_word_1": 21845, "bit_errors": 0}
    second = {"read_word_0": 43690, "read_word_1": 21844, "bit_errors": 1}
    pair = (first, second) if order == 0 else (second, first)
    assert changed_words(*pair) == ["bit_errors", "read_word_1"]


def test_word_missing_in_one_run_counts():
    assert changed_words({"read_word_0": 5}, {}) == ["read_word_0"]


def test_garbled_word_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("read_word_0 = 436.5\n")
    with pytest.raises(ValueError, match="not a word"):
        read_words(log)
