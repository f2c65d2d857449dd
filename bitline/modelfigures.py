# ------------------------------------------------------------------------------
# modelfigures.py  figures of the model bench
# ------------------------------------------------------------------------------
"""Bit error rate, between-die distance, agreement and access error.

Responses are arrays of 0s and 1s of one shape for every condition: dies by
challenges by columns.
"""

import itertools

import numpy as np

RESOLVED_V = 0.04        # transistor decisions are judged from this split at sae


def _bits(responses, name):
    array = np.asarray(responses)
    if array.size == 0:
        raise ValueError(f"{name}: no responses")
    if not np.isin(array, (0, 1)).all():
        raise ValueError(f"{name}: responses must be 0 or 1")
    return array.astype(int)


def _differ(first, second, names):
    """Where two equal-shaped sets of responses differ."""
    a = _bits(first, names[0])
    b = _bits(second, names[1])
    if a.shape != b.shape:
        raise ValueError(f"shapes differ: {a.shape} and {b.shape}")
    return a != b


def bit_error_rate(reference, other):
    """Share of bits that differ between two conditions on the same dies."""
    return float(np.mean(_differ(reference, other, ("reference", "other"))))


def worst_bit_error_rate(reference, conditions):
    """Worst BER over a mapping of condition name to responses, and its name."""
    if not conditions:
        raise ValueError("no condition to compare")
    rates = {name: bit_error_rate(reference, responses) for name, responses in conditions.items()}
    name = max(rates, key=lambda key: rates[key])
    return rates[name], name, rates


def between_die_distance(responses):
    """Mean Hamming distance between every two dies, as a share of the bits.

    responses: dies by challenges by columns.
    """
    array = _bits(responses, "responses")
    if array.ndim != 3:
        raise ValueError("responses must be dies by challenges by columns")
    if array.shape[0] < 2:
        raise ValueError("at least two dies are needed")
    distances = [np.mean(array[i] != array[j])
                 for i, j in itertools.combinations(range(array.shape[0]), 2)]
    return float(np.mean(distances))


def agreement(model_bits, transistor_bits, transistor_split, threshold=RESOLVED_V):
    """Share of resolved transistor decisions that the model repeats.

    A transistor decision counts where |BL - BLB| at sae is at least the
    threshold. Returns the share and the number judged; with none judged the
    share is undefined and an error is raised.
    """
    model = _bits(model_bits, "model").ravel()
    transistor = _bits(transistor_bits, "transistor").ravel()
    split = np.asarray(transistor_split, dtype=float).ravel()
    if not (model.shape == transistor.shape == split.shape):
        raise ValueError("model, transistor and split must be of one length")
    if not np.isfinite(split).all():
        raise ValueError("transistor split holds a non-finite value")
    judged = np.abs(split) >= threshold
    count = int(judged.sum())
    if count == 0:
        raise ValueError("no transistor decision is resolved")
    return float(np.mean(model[judged] == transistor[judged])), count


def sae_shift_share(split, early, late, threshold=RESOLVED_V):
    """Share of resolved decisions whose split changes sign when read earlier
    or later than sae.

    split, early and late are BL - BLB at sae and at sae minus and plus the
    shift, from one run. A decision counts where |split| at sae is at least
    the threshold, as in agreement. Returns the share and the number judged.
    """
    values = [np.asarray(v, dtype=float).ravel() for v in (split, early, late)]
    if not (values[0].shape == values[1].shape == values[2].shape):
        raise ValueError("split, early and late must be of one length")
    if values[0].size == 0 or not all(np.isfinite(v).all() for v in values):
        raise ValueError("split, early and late must be non-empty and finite")
    at_sae, before, after = values
    judged = np.abs(at_sae) >= threshold
    count = int(judged.sum())
    if count == 0:
        raise ValueError("no transistor decision is resolved")
    changed = (np.sign(before) != np.sign(at_sae)) | (np.sign(after) != np.sign(at_sae))
    return float(np.mean(changed[judged])), count


def unresolved_share(split, threshold=RESOLVED_V):
    values = np.asarray(split, dtype=float).ravel()
    if values.size == 0 or not np.isfinite(values).all():
        raise ValueError("split must be a non-empty set of finite values")
    return float(np.mean(np.abs(values) < threshold))


def access_error_pct(model_ns, transistor_ns):
    """Worst |model - transistor| / transistor over pairs of access times, in %."""
    model = np.asarray(model_ns, dtype=float).ravel()
    transistor = np.asarray(transistor_ns, dtype=float).ravel()
    if model.size == 0 or model.shape != transistor.shape:
        raise ValueError("model and transistor access times must pair up")
    if not (np.isfinite(model).all() and np.isfinite(transistor).all()) or (transistor <= 0).any():
        raise ValueError("access times must be finite and the transistor's positive")
    return float(np.max(np.abs(model - transistor) / transistor) * 100.0)


def check_read_switches(before, after, bit):
    """Raise unless every column's q went from the other word to bit in its read.

    The output latch holds the previous word, so a read that leaves q where it
    was has no edge at the pin to time.
    """
    start = _bits(before, "q before the read").ravel()
    end = _bits(after, "q after the read").ravel()
    if start.shape != end.shape:
        raise ValueError("q before and after the read must pair up")
    if bit not in (0, 1):
        raise ValueError(f"the read word must be 0 or 1, not {bit!r}")
    held = [k for k, level in enumerate(start) if level == bit]
    if held:
        raise ValueError(f"q already held {bit} before the read in column {held[0]}")
    wrong = [k for k, level in enumerate(end) if level != bit]
    if wrong:
        raise ValueError(f"q of column {wrong[0]} did not read {bit}")


# ---- Block-run figures ----------------------------------------------------------------
def capacitance_from_slope(current, v_early, v_late, seconds):
    """Capacitance of a node discharged by a known current: I dt / dV."""
    values = [current, v_early, v_late, seconds]
    if not all(np.isfinite(values)):
        raise ValueError("capacitance inputs must be finite")
    if current <= 0 or seconds <= 0:
        raise ValueError("current and time must be positive")
    drop = v_early - v_late
    if drop <= 0:
        raise ValueError(f"the node did not fall under its current ({drop:.3g} V)")
    return current * seconds / drop


def regeneration_gain(split_plus, split_minus, charge, capacitance):
    """Gain from equal charges injected with opposite signs into two columns.

    The injected split is Q / C; half the difference of the two columns'
    splits at sae removes what both columns share.
    """
    values = [split_plus, split_minus, charge, capacitance]
    if not all(np.isfinite(values)):
        raise ValueError("gain inputs must be finite")
    if charge <= 0 or capacitance <= 0:
        raise ValueError("charge and capacitance must be positive")
    regenerated = (split_plus - split_minus) / 2
    if regenerated <= 0:
        raise ValueError(f"the injected split was not amplified ({regenerated * 1e3:.3g} mV at sae)")
    return regenerated / (charge / capacitance)


def offset_from_zeros(zeros, levels_mv):
    """Offset in volts from the count of steps decided 0 on a rising staircase.

    The decision changes between step zeros - 1 and step zeros, so the
    offset is the middle of those two levels. A count of 0 or of every step
    puts the offset outside the staircase, which is an error.
    """
    levels = np.asarray(levels_mv, dtype=float)
    if levels.size < 2 or not np.all(np.diff(levels) > 0):
        raise ValueError("levels must rise")
    if zeros != int(zeros) or not 0 < zeros < levels.size:
        raise ValueError(f"offset outside the staircase ({zeros} of {levels.size} steps decided 0)")
    zeros = int(zeros)
    return float(levels[zeros - 1] + levels[zeros]) / 2 * 1e-3


def flips(first, second):
    """Number of bits that differ between two equal-shaped sets of responses."""
    return int(np.sum(_differ(first, second, ("first", "second"))))
