# ------------------------------------------------------------------------------
# test_runtimes.py  bench CPU and wall times
# ------------------------------------------------------------------------------

import os

import pytest

from bitline.runtimes import Bench, analysis_seconds, collect, command_seconds


def make_run(spec, bench, run, seconds, start, end, line=None):
    folder = spec / bench / run
    folder.mkdir(parents=True)
    deck, log = folder / "run.sp", folder / "run.log"
    deck.write_text("* deck\n")
    text = line if line is not None else f"Total analysis time (seconds) = {seconds}\n"
    log.write_text("Circuit: * deck\n" + text + "Note: done\n")
    os.utime(deck, (start, start))
    os.utime(log, (end, end))


def test_known_times(tmp_path):
    make_run(tmp_path, "column_puf", "tt_sample_1", 40.0, 1000, 1050)
    make_run(tmp_path, "column_puf", "tt_sample_2", 90.0, 1010, 1110)
    make_run(tmp_path, "array", "tt", 600.0, 1000, 1620)
    benches = collect(tmp_path)
    puf = benches["column_puf"]
    assert sorted(puf.cpu) == [40.0, 90.0]
    assert sorted(puf.wall) == [50.0, 100.0]
    assert puf.span == 110.0
    assert benches["array"].span == 620.0


@pytest.mark.parametrize("cpu", [[30.0, 70.0], [70.0, 30.0]])
def test_slowest_in_both_orders(cpu):
    bench = Bench("b", cpu=cpu, wall=[1, 1], starts=[0, 0], ends=[1, 1])
    index, seconds = bench.slowest()
    assert seconds == 70.0
    assert cpu[index] == 70.0


def test_last_analysis_time_wins(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total analysis time (seconds) = 1.5\nTotal analysis time (seconds) = 12.25\n")
    assert analysis_seconds(log) == 12.25


def test_elapsed_time_of_a_bisection_deck_wins(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total analysis time (seconds) = 0.18\nTotal elapsed time (seconds) = 8.162 \n")
    assert analysis_seconds(log) == 8.162


def test_garbled_elapsed_time_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total analysis time (seconds) = 0.18\nTotal elapsed time (seconds) = 8,162\n")
    with pytest.raises(ValueError, match="garbled"):
        analysis_seconds(log)


def test_elapsed_time_without_analysis_time_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total elapsed time (seconds) = 8.162\n")
    with pytest.raises(ValueError, match="no 'Total analysis time'"):
        analysis_seconds(log)


def test_missing_time_fails(tmp_path):
    make_run(tmp_path, "array", "tt", 0, 0, 1, line="no time here\n")
    with pytest.raises(ValueError, match="no 'Total analysis time'"):
        collect(tmp_path)


def test_garbled_time_fails(tmp_path):
    make_run(tmp_path, "array", "tt", 0, 0, 1, line="Total analysis time (seconds) = 1.2.3\n")
    with pytest.raises(ValueError, match="garbled"):
        collect(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        collect(tmp_path)


def make_command_run(spec, bench, run, text, start, end):
    folder = spec / bench / run
    folder.mkdir(parents=True)
    started, log = folder / "command.log.cmd", folder / "command.log"
    started.write_text("cd . && python3 benches/model.py\n")
    log.write_text(text)
    os.utime(started, (start, start))
    os.utime(log, (end, end))


def test_command_bench_times(tmp_path):
    make_command_run(tmp_path, "model", "tt_sample_1", "ber = 0.02\ncpu_s = 420.5\n", 1000, 1450)
    make_command_run(tmp_path, "model", "tt_sample_2", "cpu_s = 380.0\nber = 0.01\n", 1000, 1400)
    make_run(tmp_path, "array", "tt", 600.0, 1000, 1620)
    benches = collect(tmp_path)
    assert sorted(benches["model"].cpu) == [380.0, 420.5]
    assert sorted(benches["model"].wall) == [400.0, 450.0]
    assert benches["array"].cpu == [600.0]


def test_command_without_cpu_fails(tmp_path):
    make_command_run(tmp_path, "model", "tt_sample_1", "ber = 0.02\n", 0, 1)
    with pytest.raises(ValueError, match="no 'cpu_s'"):
        collect(tmp_path)
    log = tmp_path / "cpu.log"
    log.write_text("cpu_s = 1..5\n")
    with pytest.raises(ValueError, match="garbled"):
        command_seconds(log)
