# ------------------------------------------------------------------------------
# test_model_shared.py  the model bench's mismatch-free decks, run once a corner
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model   # noqa: E402


def sample(tmp_path, name, netlist="M1 d g s b nfet\n"):
    """A run folder of one sample with its own copy of an included netlist."""
    folder = tmp_path / name
    folder.mkdir()
    (folder / "cells.spice").write_text(f"* {name}\n" + netlist)
    run = model.Run.__new__(model.Run)
    run.dir, run.cpu, run.calls = folder, {}, 0

    def simulate(deck_name, deck):
        run.calls += 1
        run.cpu[deck_name] = 2.0
        return run.result
    run._simulate = simulate
    run.result = ("@ ref t_wl = 1.5e-09\n", "", 0)
    return run


def deck(run):
    return ["* nominal deck", f".include {run.dir / 'cells.spice'}", "tran 1n 10n"]


def test_second_sample_takes_the_first_samples_log(tmp_path):
    first, second = sample(tmp_path, "tt_sample_1"), sample(tmp_path, "tt_sample_2")
    assert first.ngspice("nominal", deck(first), shared=True) == {("ref", "t_wl"): 1.5e-09}
    second.result = ("@ ref t_wl = 9.9e-09\n", "", 0)     # would differ if it ran
    assert second.ngspice("nominal", deck(second), shared=True) == {("ref", "t_wl"): 1.5e-09}
    assert (first.calls, second.calls) == (1, 0)
    assert (first.cpu["nominal"], second.cpu["nominal"]) == (2.0, 0.0)
    assert "taken from" in (second.dir / "nominal.log").read_text()


def test_changed_netlist_runs_again(tmp_path):
    first = sample(tmp_path, "tt_sample_1")
    second = sample(tmp_path, "tt_sample_2", netlist="M1 d g s b nfet w=2\n")
    first.ngspice("nominal", deck(first), shared=True)
    second.result = ("@ ref t_wl = 2.5e-09\n", "", 0)
    assert second.ngspice("nominal", deck(second), shared=True) == {("ref", "t_wl"): 2.5e-09}
    assert second.calls == 1


def test_failed_run_is_not_kept(tmp_path):
    first, second = sample(tmp_path, "tt_sample_1"), sample(tmp_path, "tt_sample_2")
    first.result = ("", "segfault", 1)
    with pytest.raises(SystemExit):
        first.ngspice("nominal", deck(first), shared=True)
    second.ngspice("nominal", deck(second), shared=True)
    assert second.calls == 1


def test_missing_included_file_fails(tmp_path):
    run = sample(tmp_path, "tt_sample_1")
    (run.dir / "cells.spice").unlink()
    with pytest.raises(SystemExit):
        run.ngspice("nominal", deck(run), shared=True)
    assert run.calls == 0
