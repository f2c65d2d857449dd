# ------------------------------------------------------------------------------
# test_spiceout.py  wrdata and log readers
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from bitline.spiceout import read_figures, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_good_file():
    data = read_wrdata(CASES / "wrdata_good.txt")
    assert list(data) == ["v-sweep", "v(xcell.q)", "v(xcell.qb)"]
    assert data["v-sweep"].tolist() == [0.0, 3.6e-3, 7.2e-3]
    assert data["v(xcell.qb)"][2] == pytest.approx(1.7999999161)


@pytest.mark.parametrize("name, message", [
    ("wrdata_empty.txt",       "empty"),
    ("wrdata_truncated.txt",   "line 3"),
    ("wrdata_ragged.txt",      "line 3"),
    ("wrdata_no_header.txt",   "line 1"),
    ("wrdata_non_numeric.txt", "line 3"),
])
def test_bad_files(name, message):
    with pytest.raises(ValueError, match=message) as caught:
        read_wrdata(CASES / name)
    assert name in str(caught.value)


def test_missing_file():
    with pytest.raises(FileNotFoundError, match="wrdata_absent.txt"):
        read_wrdata(CASES / "wrdata_absent.txt")


def test_figures():
    figures = read_figures(CASES / "figures.log")
    assert figures == {"rsnm_mv": [389.64], "wtrip_mv": [737.05]}


@pytest.mark.parametrize("text", ["nan", "inf", "-inf", "NaN"])
def test_figures_not_finite(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(f"rsnm_mv = 389.64\nwtrip_mv = {text}\n")
    with pytest.raises(ValueError, match="wtrip_mv .* not finite"):
        read_figures(log)
