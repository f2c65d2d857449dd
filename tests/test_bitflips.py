# ------------------------------------------------------------------------------
# test_bitflips.py  bit errors of the same dies across conditions
# ------------------------------------------------------------------------------

import pytest

from bitline.bitflips import runs, tally


def write_run(spec, folder, decisions):
    path = spec / "column_puf" / folder
    path.mkdir(parents=True)
    text = "".join(f"dv_mv_{n} = {dv}\nresponse_{n} = {bit}\n" for n, (dv, bit) in enumerate(decisions))
    (path / "run.log").write_text(text)


def test_known_rates(tmp_path):
    reference, others = tmp_path / "ref", tmp_path / "cond"
    write_run(reference, "tt_sample_1", [(900, 1), (-800, 0), (50, 1), (-10, 0)])
    write_run(reference, "tt_sample_2", [(-700, 0), (600, 1), (-300, 0), (400, 1)])
    # cold: one flip among judged responses, the 10 mV one is not judged
    write_run(others, "tt_temp_0_vdd_1.62_sample_1", [(-900, 0), (-800, 0), (60, 1), (30, 1)])
    write_run(others, "tt_temp_0_vdd_1.62_sample_2", [(-700, 0), (600, 1), (-300, 0), (400, 1)])
    # hot: two flips
    write_run(others, "tt_temp_85_vdd_1.62_sample_1", [(900, 1), (-800, 0), (-60, 0), (-10, 0)])
    write_run(others, "tt_temp_85_vdd_1.62_sample_2", [(700, 1), (600, 1), (-300, 0), (400, 1)])
    result = tally(runs(reference), runs(others))
    cold, hot = result["temp_0_vdd_1.62"], result["temp_85_vdd_1.62"]
    assert (cold.judged, cold.flipped) == (7, 1)
    assert cold.ber == pytest.approx(1 / 7)
    assert (hot.judged, hot.flipped) == (7, 2)
    assert hot.unresolved == 1
    assert hot.ones == 4


def test_missing_reference_fails(tmp_path):
    reference, others = tmp_path / "ref", tmp_path / "cond"
    write_run(reference, "tt_sample_1", [(900, 1)])
    write_run(others, "tt_temp_0_sample_2", [(900, 1)])
    with pytest.raises(FileNotFoundError, match="sample 2"):
        tally(runs(reference), runs(others))


def test_other_corners_are_left_out(tmp_path):
    write_run(tmp_path, "tt_sample_1", [(900, 1)])
    write_run(tmp_path, "ss_sample_1", [(-900, 0)])
    assert list(runs(tmp_path)) == [("", 1)]
    assert list(runs(tmp_path, "ss")) == [("", 1)]
    assert runs(tmp_path, "ss")[("", 1)].parent.name == "ss_sample_1"


def test_foreign_folder_fails(tmp_path):
    write_run(tmp_path, "tt_temp_0", [(900, 1)])
    with pytest.raises(ValueError, match="not a sample run"):
        runs(tmp_path)


def test_no_resolved_response_fails(tmp_path):
    reference, others = tmp_path / "ref", tmp_path / "cond"
    write_run(reference, "tt_sample_1", [(10, 1)])
    write_run(others, "tt_temp_0_sample_1", [(-10, 0)])
    with pytest.raises(ValueError, match="no response resolved"):
        tally(runs(reference), runs(others))["temp_0"].ber


def test_run_without_log_fails(tmp_path):
    write_run(tmp_path, "tt_sample_1", [(900, 1)])
    (tmp_path / "column_puf" / "tt_sample_2").mkdir()
    with pytest.raises(FileNotFoundError, match="no run.log"):
        runs(tmp_path)
