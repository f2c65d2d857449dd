# ------------------------------------------------------------------------------
# test_plots.py  readers and output of the datasheet plots
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from bitline import plots

CASES = Path(__file__).parent / "cases"


def write_run(spec, folder, splits):
    path = spec / "column_puf" / folder
    path.mkdir(parents=True)
    text = "".join(f"dv_mv_{n} = {dv}\nresponse_{n} = {int(dv > 0)}\n" for n, dv in enumerate(splits))
    (path / "run.log").write_text(text)


# ---- Access time -----------------------------------------------------------------
def test_access_pairs_each_temperature_with_its_own_value():
    assert plots.read_access(CASES / "plots_access_rising") == [(0.0, 1.5), (5.0, 2.0), (15.0, 3.25)]
    assert plots.read_access(CASES / "plots_access_falling") == [(0.0, 3.25), (5.0, 2.0), (15.0, 1.5)]


def test_access_at_another_corner():
    assert plots.read_access(CASES / "plots_access_rising", "tt", 1.8) == [(27.0, 9.0)]


@pytest.mark.parametrize("case, error, message", [
    ("plots_access_garbled", ValueError, "garbled t_access_ns"),
    ("plots_access_no_line", ValueError, "no t_access_ns line"),
    ("plots_access_missing", FileNotFoundError, "ss_temp_85/run.log"),
    ("plots_access_absent", FileNotFoundError, "no such folder"),
])
def test_access_faults(case, error, message):
    with pytest.raises(error, match=message):
        plots.read_access(CASES / case)


def test_access_supply_and_selection_are_checked():
    with pytest.raises(ValueError, match="expected 1.62 V"):
        plots.read_access(CASES / "plots_access_rising", "tt")
    with pytest.raises(FileNotFoundError, match="no column_read runs at ff"):
        plots.read_access(CASES / "plots_access_rising", "ff")


# ---- Bitline split ---------------------------------------------------------------
def test_puf_splits_known_answer():
    splits = plots.read_puf(CASES / "plots_puf")
    assert list(splits) == ["tt", "ss"]
    assert splits["tt"] == [-866.893, 12.5, 402.0, -39.5, 951.485, -40.0, -7.25, 80.0]
    assert splits["ss"] == [45.0, -612.0, -0.25, 300.0]
    assert plots.read_puf(CASES / "plots_puf", ("ss",)) == {"ss": [45.0, -612.0, -0.25, 300.0]}


@pytest.mark.parametrize("case, message", [
    ("plots_puf_crashed", "no dv_mv_2 line"),
    ("plots_puf_garbled", "garbled dv_mv_1"),
])
def test_puf_faults(case, message):
    with pytest.raises(ValueError, match=message):
        plots.read_puf(CASES / case)


def test_puf_empty_selection_fails():
    with pytest.raises(FileNotFoundError, match="no column_puf runs at ff"):
        plots.read_puf(CASES / "plots_puf", ("ff",))


# ---- Bit error rate --------------------------------------------------------------
def test_model_ber_known_answer():
    rates = plots.read_model_ber(CASES / "plots_model")
    assert sorted(rates) == [("ff", 2), ("tt", 1)]
    assert rates[("tt", 1)] == {"v162_t0": 0.0625, "v198_t0": 0.005, "v162_t85": 0.03125, "v198_t85": 0.0125}
    assert rates[("ff", 2)] == {"v162_t0": 0.01, "v198_t0": 0.09, "v162_t85": 0.02, "v198_t85": 0.04}


def test_model_ber_garbled_fails():
    with pytest.raises(ValueError, match="ber_v198_t0 = nan is not finite"):
        plots.read_model_ber(CASES / "plots_model_garbled")


def test_condition_names():
    assert plots.condition_name("temp_0.0_vdd_1.62") == "v162_t0"
    assert plots.condition_name("vdd=1.98_temp=85") == "v198_t85"
    assert plots.condition_name("temp_85.0_vdd_1.62") == "v162_t85"
    for text in ("temp_27_vdd_1.8", "temp_0_vdd", "vdd_1.62_vdd_1.98"):
        with pytest.raises(ValueError):
            plots.condition_name(text)


def conditions_case(tmp_path):
    reference, others = tmp_path / "ref", tmp_path / "cond"
    write_run(reference, "tt_sample_1", [900, -800, 600, -700])
    write_run(reference, "tt_sample_2", [-500, 400, -300, 200])
    # flips: 1.62 V 0 C one, 1.98 V 0 C none, 1.62 V 85 C two, 1.98 V 85 C three
    flips = {"temp_0.0_vdd_1.62": 1, "temp_0.0_vdd_1.98": 0, "temp_85.0_vdd_1.62": 2, "temp_85.0_vdd_1.98": 3}
    for condition, count in flips.items():
        flipped = [-900, 800, -600, 700][:count] + [900, -800, 600, -700][count:]
        write_run(others, f"tt_{condition}_sample_1", flipped)
        write_run(others, f"tt_{condition}_sample_2", [-500, 400, -300, 200])
    return reference, others


def test_transistor_ber_known_answer(tmp_path):
    rates = plots.transistor_ber(*conditions_case(tmp_path))
    assert list(rates) == ["v162_t0", "v198_t0", "v162_t85", "v198_t85"]
    assert rates["v162_t0"] == pytest.approx((1 / 8, 2, 8))
    assert rates["v198_t0"] == pytest.approx((0.0, 2, 8))
    assert rates["v162_t85"] == pytest.approx((2 / 8, 2, 8))
    assert rates["v198_t85"] == pytest.approx((3 / 8, 2, 8))


def test_transistor_ber_missing_die_fails(tmp_path):
    reference, others = conditions_case(tmp_path)
    (others / "column_puf" / "tt_temp_85.0_vdd_1.62_sample_2" / "run.log").unlink()
    with pytest.raises(FileNotFoundError, match="no run.log"):
        plots.transistor_ber(reference, others)


def test_transistor_ber_garbled_split_fails(tmp_path):
    reference, others = conditions_case(tmp_path)
    log = others / "column_puf" / "tt_temp_0.0_vdd_1.98_sample_1" / "run.log"
    log.write_text(log.read_text().replace("dv_mv_3 = -700", "dv_mv_3 = -7OO"))
    with pytest.raises(ValueError, match="garbled dv_mv_3"):
        plots.transistor_ber(reference, others)


def test_transistor_ber_absent_die_fails(tmp_path):
    reference, others = conditions_case(tmp_path)
    shutil.rmtree(others / "column_puf" / "tt_temp_85.0_vdd_1.98_sample_2")
    with pytest.raises(FileNotFoundError, match="temp_85.0_vdd_1.98 has no run of sample 2"):
        plots.transistor_ber(reference, others)


# ---- Command line --------------------------------------------------------------------
def test_plots_are_written(tmp_path, capsys):
    from PIL import Image

    status = plots.main(["--out", str(tmp_path), "--label", "test run",
                         "--access", str(CASES / "plots_access_rising"),
                         "--access-schematic", str(CASES / "plots_access_falling"),
                         "--puf", str(CASES / "plots_puf"), "--ber-model", str(CASES / "plots_model")])
    assert status == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[1] for line in lines] == ["6", "12", "8"]
    image = Image.open(tmp_path / "puf_ber.png")
    assert image.size == (640, 400)
    assert "test run" in image.info["Description"]
    assert image.info["Software"] == "bitline/plots.py"


def test_garbled_input_exits_non_zero(tmp_path, capsys):
    status = plots.main(["--out", str(tmp_path), "--label", "test run",
                         "--puf", str(CASES / "plots_puf_garbled")])
    assert status == 1
    assert "garbled dv_mv_1" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())

