# ------------------------------------------------------------------------------
# test_modelfigures.py  figures of the model bench
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from bitline import modelfigures as mf


# ---- Bit error rate ------------------------------------------------------------
def test_ber_known_answer():
    reference = [[[0, 0, 1, 1]], [[1, 1, 1, 1]]]
    other = [[[0, 1, 1, 1]], [[1, 1, 1, 0]]]
    assert mf.bit_error_rate(reference, other) == pytest.approx(2 / 8)


def test_worst_ber_in_both_orders():
    reference = np.zeros((1, 1, 8), dtype=int)
    low = reference.copy()
    low[0, 0, 0] = 1
    high = reference.copy()
    high[0, 0, :3] = 1
    for order in (("a", low, "b", high), ("b", high, "a", low)):
        conditions = {order[0]: order[1], order[2]: order[3]}
        rate, name, _ = mf.worst_bit_error_rate(reference, conditions)
        assert rate == pytest.approx(3 / 8)
        assert (name, conditions[name] is high) == (name, True)


def test_ber_rejects_garbled_input():
    with pytest.raises(ValueError):
        mf.bit_error_rate([[[0, 2]]], [[[0, 1]]])
    with pytest.raises(ValueError):
        mf.bit_error_rate([[[0, 1]]], [[[0, 1, 1]]])
    with pytest.raises(ValueError):
        mf.worst_bit_error_rate([[[0]]], {})


# ---- Between-die distance ------------------------------------------------------
def test_distance_known_answer():
    dies = [[[0, 0, 0, 0]], [[1, 1, 0, 0]], [[1, 1, 1, 1]]]
    # pairs: 0-1 half, 0-2 all, 1-2 half
    assert mf.between_die_distance(dies) == pytest.approx((0.5 + 1.0 + 0.5) / 3)


def test_distance_needs_two_dies():
    with pytest.raises(ValueError):
        mf.between_die_distance([[[0, 1]]])
    with pytest.raises(ValueError):
        mf.between_die_distance([[0, 1], [1, 0]])


# ---- Agreement -------------------------------------------------------------------
def test_agreement_judges_resolved_decisions_only():
    model = [1, 0, 1, 0]
    transistor = [1, 1, 0, 0]
    split = [0.05, 0.01, -0.06, -0.04]
    share, judged = mf.agreement(model, transistor, split)
    assert judged == 3
    assert share == pytest.approx(2 / 3)


def test_agreement_threshold_edge():
    share, judged = mf.agreement([1], [1], [0.04])
    assert (share, judged) == (1.0, 1)
    with pytest.raises(ValueError):
        mf.agreement([1], [1], [0.0399])


def test_agreement_rejects_garbled_input():
    with pytest.raises(ValueError):
        mf.agreement([1, 0], [1], [0.1, 0.1])
    with pytest.raises(ValueError):
        mf.agreement([1], [1], [float("nan")])


def test_unresolved_share():
    assert mf.unresolved_share([0.01, -0.02, 0.05, -0.3]) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        mf.unresolved_share([])


# ---- Access error -------------------------------------------------------------------
def test_access_error_worst_in_both_orders():
    assert mf.access_error_pct([1.1, 2.0], [1.0, 2.0]) == pytest.approx(10.0)
    assert mf.access_error_pct([2.0, 0.8], [2.0, 1.0]) == pytest.approx(20.0)
    assert mf.access_error_pct([0.8, 2.0], [1.0, 2.0]) == pytest.approx(20.0)


def test_access_error_rejects_garbled_input():
    with pytest.raises(ValueError):
        mf.access_error_pct([1.0], [0.0])
    with pytest.raises(ValueError):
        mf.access_error_pct([1.0, 2.0], [1.0])
    with pytest.raises(ValueError):
        mf.access_error_pct([], [])
