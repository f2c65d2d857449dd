# ------------------------------------------------------------------------------
# test_capsym.py  capacitance symmetry reader
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from bitline.capsym import figures, main, mirror, read_capacitance, read_couplings, totals_of

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def assert_figures(result, expected):
    for name, value in expected.items():
        assert result[name] == pytest.approx(value, rel=1e-9), name


def test_known_answer():
    result = figures(read_capacitance(CASES / "capsym_known.spice"))
    assert_figures(result, {"c_bl_ff": 12.0, "c_blb_ff": 11.9,
                            "c_sense_bl_ff": 4.98, "c_sense_blb_ff": 5.0,
                            "bitline_mismatch_pct": 100 * 0.1 / 12.0,
                            "latch_mismatch_pct": 100 * 0.02 / 5.0,
                            "worst_mismatch_pct": 100 * 0.1 / 12.0})


def test_worst_in_both_orders():
    bitline_worse = figures(read_capacitance(CASES / "capsym_known.spice"))
    latch_worse = figures(read_capacitance(CASES / "capsym_latch_worse.spice"))
    assert bitline_worse["worst_mismatch_pct"] == bitline_worse["bitline_mismatch_pct"]
    assert latch_worse["bitline_mismatch_pct"] == pytest.approx(100 * 0.1 / 12.0, rel=1e-9)
    assert latch_worse["latch_mismatch_pct"] == pytest.approx(100 * 0.2 / 5.2, rel=1e-9)
    assert latch_worse["worst_mismatch_pct"] == latch_worse["latch_mismatch_pct"]


def coupling_figures(name):
    couplings = read_couplings(CASES / name)
    return figures(totals_of(couplings), couplings=couplings)


def test_mirror():
    assert mirror("bl") == "blb" and mirror("blb") == "bl"
    assert mirror("xsense_sense_blb") == "xsense_sense_bl"
    assert mirror("xsense_q_s") == "xsense_qb_s"
    assert mirror("saqb") == "saq"
    assert mirror("xcell12_q") == "xcell12_qb" and mirror("xcell12_qb") == "xcell12_q"
    assert mirror("xwrite_dt") == "xwrite_db"
    for net in ("sae", "xsense_sae_b", "xsense_head", "xsense_tail", "vdd", "vss", "q", "wl3"):
        assert mirror(net) == net


def test_coupling_known_answer():
    result = coupling_figures("capsym_coupling.spice")
    assert_figures(result, {"c_bl_ff": 11.1, "c_blb_ff": 11.3,
                            "c_sense_bl_ff": 6.7, "c_sense_blb_ff": 6.6,
                            "bitline_coupling_pct": 100 * 0.2 / 11.3,
                            "latch_coupling_pct": 100 * 0.4 / 6.7})
    assert result["worst_coupling_pct"] == result["latch_coupling_pct"]


def test_coupling_worst_in_both_orders():
    result = coupling_figures("capsym_coupling_bitline.spice")
    assert result["bitline_coupling_pct"] == pytest.approx(100 * 0.8 / 12.0, rel=1e-9)
    assert result["latch_coupling_pct"] == pytest.approx(100 * 0.1 / 5.0, rel=1e-9)
    assert result["worst_coupling_pct"] == result["bitline_coupling_pct"]


def test_coupling_left_out_without_couplings():
    result = figures(read_capacitance(CASES / "capsym_coupling.spice"))
    assert "worst_coupling_pct" not in result


@pytest.mark.parametrize("name, message", [
    ("capsym_garbled.spice",    "line 4"),
    ("capsym_no_latch.spice",   "xsense_sense_bl"),
    ("capsym_one_latch.spice",  "no capacitor on net xsense_sense_blb"),
    ("capsym_other_cell.spice", "no .subckt column"),
])
def test_bad_inputs(name, message, capsys):
    assert main([str(CASES / name)]) == 1
    assert message in capsys.readouterr().err


def test_missing_file(capsys):
    assert main([str(CASES / "capsym_absent.spice")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_command_line():
    done = subprocess.run([sys.executable, "-m", "bitline.capsym"], cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_NETLIST": str(CASES / "capsym_latch_worse.spice"), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["worst_mismatch_pct"]) == pytest.approx(3.84615, rel=1e-5)
    assert float(printed["worst_coupling_pct"]) == pytest.approx(100 * 0.2 / 5.2, rel=1e-5)
    assert 0 <= float(printed["cpu_s"]) < 60

    done = subprocess.run([sys.executable, "-m", "bitline.capsym"], cwd=ROOT, capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert done.stdout == ""
