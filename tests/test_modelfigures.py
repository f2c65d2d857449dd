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


# ---- Reads that switch q -------------------------------------------------------------
def test_read_switches_pass_in_both_directions():
    mf.check_read_switches([0.0, 0.0, 0.0], [1.0, 1.0, 1.0], 1)
    mf.check_read_switches([1, 1], [0, 0], 0)


@pytest.mark.parametrize("before, after, bit, match", [
    ([0, 1, 0], [1, 1, 1], 1, "already held 1 before the read in column 1"),
    ([1, 1], [0, 1], 0, "column 1 did not read 0"),
    ([1, 1], [0, 0], 1, "already held 1"),
])
def test_read_that_leaves_q_fails(before, after, bit, match):
    with pytest.raises(ValueError, match=match):
        mf.check_read_switches(before, after, bit)


def test_read_switches_rejects_garbled_input():
    with pytest.raises(ValueError):
        mf.check_read_switches([0, 0.5], [1, 1], 1)
    with pytest.raises(ValueError):
        mf.check_read_switches([0, 0], [1], 1)
    with pytest.raises(ValueError):
        mf.check_read_switches([], [], 1)
    with pytest.raises(ValueError):
        mf.check_read_switches([0], [1], 2)


# ---- Block-run figures ------------------------------------------------------------
def test_capacitance_known_answer():
    # 5 uA for 1 ns over a 122 mV drop is 41 fF
    assert mf.capacitance_from_slope(5e-6, 1.8, 1.678, 1e-9) == pytest.approx(40.98e-15, rel=1e-3)


def test_capacitance_rejects_a_rise_and_garbled_input():
    with pytest.raises(ValueError):
        mf.capacitance_from_slope(5e-6, 1.6, 1.7, 1e-9)
    with pytest.raises(ValueError):
        mf.capacitance_from_slope(5e-6, float("nan"), 1.7, 1e-9)
    with pytest.raises(ValueError):
        mf.capacitance_from_slope(0.0, 1.8, 1.7, 1e-9)


def test_gain_known_answer_and_sign():
    # 45.6 aC on 40.9 fF is 1.115 mV; half of 65 - 12 mV is 26.5 mV
    gain = mf.regeneration_gain(0.065, 0.012, 45.6e-18, 40.9e-15)
    assert gain == pytest.approx(0.0265 / (45.6e-18 / 40.9e-15), rel=1e-6)
    assert 23 < gain < 24
    with pytest.raises(ValueError):
        mf.regeneration_gain(0.012, 0.065, 45.6e-18, 40.9e-15)


def test_gain_rejects_garbled_input():
    with pytest.raises(ValueError):
        mf.regeneration_gain(0.06, 0.01, 0.0, 40e-15)
    with pytest.raises(ValueError):
        mf.regeneration_gain(float("inf"), 0.01, 1e-17, 40e-15)


def test_offset_known_answer():
    levels = [-60 + 8 * k for k in range(16)]
    # steps 0 to 6 decided 0: the decision changes between -12 and -4 mV
    assert mf.offset_from_zeros(7, levels) == pytest.approx(-8e-3)
    assert mf.offset_from_zeros(9, levels) == pytest.approx(8e-3)


def test_offset_outside_the_staircase_fails():
    levels = [-7.5 + k for k in range(16)]
    for zeros in (0, 16, 2.5):
        with pytest.raises(ValueError):
            mf.offset_from_zeros(zeros, levels)
    with pytest.raises(ValueError):
        mf.offset_from_zeros(3, list(reversed(levels)))


def test_flips():
    assert mf.flips([[1, 0, 1]], [[1, 1, 0]]) == 2
    assert mf.flips([[1, 1, 0]], [[1, 0, 1]]) == 2
    with pytest.raises(ValueError):
        mf.flips([[1, 0]], [[1, 0, 1]])


# ---- Sign of the split around sae ----------------------------------------------
def test_sae_shift_share_known_answer():
    # four resolved decisions, one turning before sae and one after; the
    # unresolved one turns too but is not judged
    split = [0.30, -0.25, 0.90, -0.80, 0.01]
    early = [-0.05, -0.20, 0.85, -0.70, -0.01]
    late = [0.50, -0.40, 0.95, 0.10, 0.02]
    share, judged = mf.sae_shift_share(split, early, late)
    assert judged == 4
    assert share == pytest.approx(0.5)


def test_sae_shift_share_swapped_early_and_late_gives_the_same_share():
    split = [0.30, -0.25, 0.90, -0.80]
    early = [-0.05, -0.20, 0.85, -0.70]
    late = [0.50, -0.40, 0.95, -0.90]
    assert mf.sae_shift_share(split, early, late) == mf.sae_shift_share(split, late, early)
    assert mf.sae_shift_share(split, early, late)[0] == pytest.approx(0.25)


def test_sae_shift_share_no_change_is_zero():
    assert mf.sae_shift_share([0.3, -0.3], [0.2, -0.1], [0.5, -0.6]) == (0.0, 2)


@pytest.mark.parametrize("bad", [[0.3, float("nan")], [0.3], []])
def test_sae_shift_share_garbled_input_fails(bad):
    with pytest.raises(ValueError):
        mf.sae_shift_share([0.3, -0.3], bad, [0.3, -0.3])


def test_sae_shift_share_none_resolved_fails():
    with pytest.raises(ValueError, match="resolved"):
        mf.sae_shift_share([0.01, -0.02], [0.01, 0.02], [0.01, -0.02])
