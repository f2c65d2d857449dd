# ------------------------------------------------------------------------------
# margins.py  read SNM and write trip of the bitcell
# ------------------------------------------------------------------------------
"""Cell margins from the cell_margins testbench.

The read SNM is the side of the largest square that fits in the smaller lobe
of the butterfly, found in coordinates rotated by 45 degrees (Seevinck, List
and Lohstroh, "Static-noise margin analysis of MOS SRAM cells", IEEE JSSC 22(5),
1987).
"""

import os
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from bitline.spiceout import read_wrdata

SNM_Q_FILE  = "snm_q.txt"
SNM_QB_FILE = "snm_qb.txt"
WTRIP_FILE  = "wtrip.txt"

SWEEP = "v-sweep"
TIME  = "time"
V_BL  = "v(bl)"
V_Q   = "v(xcell.q)"
V_QB  = "v(xcell.qb)"

FORCE_TOLERANCE = 0.01

Lobes = namedtuple("Lobes", "low high")

_ROOT2 = np.sqrt(2.0)


# ---- Butterfly ---------------------------------------------------------------

def _rotated(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or x.size < 2:
        raise ValueError("a curve needs two equal one-dimensional arrays of two points or more")
    u = (x - y) / _ROOT2
    v = (x + y) / _ROOT2
    order = np.argsort(u, kind="stable")
    return u[order], v[order]


def butterfly_lobes(q_forced, qb_response, qb_forced, q_response):
    """Largest square side of each lobe, in volts.

    Curve 1 is qb against a forced q and curve 2 is q against a forced qb.
    The low lobe holds the state with q low. A lobe that has closed comes back
    negative, by how far the curves overlap.
    """
    u1, v1 = _rotated(q_forced, qb_response)
    u2, v2 = _rotated(q_response, qb_forced)

    low = max(u1[0], u2[0])
    high = min(u1[-1], u2[-1])
    if high <= low:
        raise ValueError("the two curves share no range of the rotated axis")
    u = np.union1d(u1, u2)
    u = u[(u >= low) & (u <= high)]

    # Curve 1 is the outer edge of the q-low lobe and the inner edge of the other.
    gap = np.interp(u, u1, v1) - np.interp(u, u2, v2)
    return Lobes(low=float(gap.max() / _ROOT2), high=float(-gap.min() / _ROOT2))


def read_snm(q_forced, qb_response, qb_forced, q_response):
    return min(butterfly_lobes(q_forced, qb_response, qb_forced, q_response))


# ---- Write trip --------------------------------------------------------------

def write_trip(v_bl, v_q, v_qb):
    """Bitline voltage where q falls through qb, for a cell that starts at 1."""
    v_bl = np.asarray(v_bl, dtype=float)
    difference = np.asarray(v_q, dtype=float) - np.asarray(v_qb, dtype=float)
    if not (v_bl.shape == difference.shape and v_bl.ndim == 1 and v_bl.size >= 2):
        raise ValueError("write trip needs three equal one-dimensional records")
    if difference[0] <= 0:
        raise ValueError("the cell does not start holding 1 (q above qb)")

    crossed = np.nonzero(difference <= 0)[0]
    if crossed.size == 0:
        raise ValueError(f"the cell never flipped, bitline reached {v_bl.min():.3f} V")
    index = crossed[0]
    share = difference[index - 1] / (difference[index - 1] - difference[index])
    return float(v_bl[index - 1] + share * (v_bl[index] - v_bl[index - 1]))


# ---- Testbench records ---------------------------------------------------------

def _columns(path, names):
    data = read_wrdata(path)
    missing = [name for name in names if name not in data]
    if missing:
        raise ValueError(f"{path}: no vector {', '.join(missing)}")
    return [data[name] for name in names]


def _check_forced(path, sweep, forced):
    error = np.abs(forced - sweep).max()
    if error > FORCE_TOLERANCE:
        raise ValueError(f"{path}: forced node strays {error * 1e3:.1f} mV from the sweep")


def bench_margins(folder):
    """Read SNM and write trip, in volts, from the records in folder."""
    folder = Path(folder)

    path = folder / SNM_Q_FILE
    sweep, q_forced, qb_response = _columns(path, [SWEEP, V_Q, V_QB])
    _check_forced(path, sweep, q_forced)

    path = folder / SNM_QB_FILE
    sweep, q_response, qb_forced = _columns(path, [SWEEP, V_Q, V_QB])
    _check_forced(path, sweep, qb_forced)

    path = folder / WTRIP_FILE
    v_bl, v_q, v_qb = _columns(path, [V_BL, V_Q, V_QB])

    try:
        snm = read_snm(q_forced, qb_response, qb_forced, q_response)
        trip = write_trip(v_bl, v_q, v_qb)
    except ValueError as error:
        raise ValueError(f"{folder}: {error}") from None
    return snm, trip


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("margins: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        snm, trip = bench_margins(folder)
    except (FileNotFoundError, ValueError) as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    print(f"rsnm_mv = {snm * 1e3:.2f}")
    print(f"wtrip_mv = {trip * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
