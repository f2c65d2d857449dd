# ------------------------------------------------------------------------------
# test_margins.py  butterfly squares and write trip
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import numpy as np
import pytest

from bitline import margins

SUPPLY = 1.8


def inverter(points):
    """Polyline inverter sampled densely, as (input, output) arrays."""
    inputs, outputs = [], []
    for (x0, y0), (x1, y1) in zip(points[:-1], points[1:]):
        share = np.linspace(0, 1, 200, endpoint=False)
        inputs.extend(x0 + share * (x1 - x0))
        outputs.extend(y0 + share * (y1 - y0))
    inputs.append(points[-1][0])
    outputs.append(points[-1][1])
    return np.array(inputs), np.array(outputs)


def step(threshold):
    return inverter([(0, SUPPLY), (threshold, SUPPLY), (threshold, 0), (SUPPLY, 0)])


# ---- Read SNM ----------------------------------------------------------------

def test_step_inverters():
    q, qb = step(0.7)
    qb_forced, q_out = step(0.9)
    lobes = margins.butterfly_lobes(q, qb, qb_forced, q_out)
    assert lobes.low == pytest.approx(0.7, abs=1e-9)
    assert lobes.high == pytest.approx(0.9, abs=1e-9)


def test_finite_gain_both_orders():
    # Curve 1 falls linearly from (0.6, 1.8) to (1.0, 0), curve 2 steps at 0.9.
    # By hand, the q-low square has its corner at (0, 0.9) and side
    # (1.8 * 1.0 - 0.9 * 0.4) / (0.4 + 1.8), and the q-high square side 0.9 / 1.1.
    low = (SUPPLY * 1.0 - 0.9 * 0.4) / (0.4 + SUPPLY)
    high = 0.9 / 1.1
    q, qb = inverter([(0, SUPPLY), (0.6, SUPPLY), (1.0, 0), (SUPPLY, 0)])
    qb_forced, q_out = step(0.9)

    lobes = margins.butterfly_lobes(q, qb, qb_forced, q_out)
    assert lobes.low == pytest.approx(low, abs=1e-6)
    assert lobes.high == pytest.approx(high, abs=1e-6)
    assert margins.read_snm(q, qb, qb_forced, q_out) == pytest.approx(low, abs=1e-6)

    swapped = margins.butterfly_lobes(qb_forced, q_out, q, qb)
    assert swapped.low == pytest.approx(high, abs=1e-6)
    assert swapped.high == pytest.approx(low, abs=1e-6)
    assert margins.read_snm(qb_forced, q_out, q, qb) == pytest.approx(low, abs=1e-6)


def test_closed_lobe_is_negative():
    # Both inverters trip at 0.3 V, so the q-low lobe has closed.
    q, qb = inverter([(0, SUPPLY), (0.2, SUPPLY), (0.4, 0), (SUPPLY, 0)])
    lobes = margins.butterfly_lobes(q, qb, q, qb + 1.2)
    assert lobes.high > 0
    assert margins.read_snm(q, qb, q, qb + 1.2) < 0


# ---- Write trip --------------------------------------------------------------

def test_write_trip_ramp():
    time = np.linspace(0, 50e-9, 501)
    v_bl = SUPPLY * (1 - time / 50e-9)
    v_q = np.where(v_bl > 0.55, SUPPLY - 0.1, 0.05)
    v_qb = np.where(v_bl > 0.55, 0.05, SUPPLY - 0.1)
    trip = margins.write_trip(v_bl, v_q, v_qb)
    assert 0.55 - 0.0036 <= trip <= 0.55


def test_write_trip_interpolates():
    v_bl = np.array([1.0, 0.8, 0.6])
    v_q = np.array([1.6, 1.2, 0.2])
    v_qb = np.array([0.0, 0.4, 1.2])
    assert margins.write_trip(v_bl, v_q, v_qb) == pytest.approx(0.8 - 0.2 * 0.8 / 1.8)


def test_write_trip_no_flip():
    v_bl = np.linspace(1.8, 0, 10)
    with pytest.raises(ValueError, match="never flipped"):
        margins.write_trip(v_bl, np.full(10, 1.8), np.zeros(10))


# ---- Post script -------------------------------------------------------------

def write_records(folder):
    sweep = np.linspace(0, SUPPLY, 181)
    q, qb = step(0.7)
    qb_forced, q_out = step(0.9)
    header = " v-sweep  v(xcell.q)  v(xcell.qb)\n"
    for name, columns in [(margins.SNM_Q_FILE, (q, q, qb)),
                          (margins.SNM_QB_FILE, (qb_forced, q_out, qb_forced))]:
        rows = "".join(" ".join(f"{v:.9e}" for v in row) + "\n" for row in zip(*columns))
        (folder / name).write_text(header + rows)
    time = sweep * 1e-8
    v_bl = SUPPLY - sweep
    flipped = v_bl < 0.6
    rows = "".join(f"{t:.6e} {b:.6e} {0.0 if f else SUPPLY:.6e} {SUPPLY if f else 0.0:.6e}\n"
                   for t, b, f in zip(time, v_bl, flipped))
    (folder / margins.WTRIP_FILE).write_text(" time v(bl) v(xcell.q) v(xcell.qb)\n" + rows)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_records(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert margins.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "rsnm_mv = 700.00"
    assert lines[1].startswith("wtrip_mv = ")
    assert 590 <= float(lines[1].split("=")[1]) <= 600


def test_main_fails_on_missing_file(tmp_path, monkeypatch, capsys):
    write_records(tmp_path)
    (tmp_path / margins.WTRIP_FILE).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert margins.main() != 0
    assert margins.WTRIP_FILE in capsys.readouterr().err


def test_main_fails_on_garbled_file(tmp_path, monkeypatch, capsys):
    write_records(tmp_path)
    cases = Path(__file__).parent / "cases"
    shutil.copy(cases / "wrdata_non_numeric.txt", tmp_path / margins.SNM_Q_FILE)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert margins.main() != 0
    assert "line 3" in capsys.readouterr().err
