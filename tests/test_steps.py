# ------------------------------------------------------------------------------
# test_steps.py  solver steps over the pulse edges of a run
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from bitline.steps import check, edge_steps, halved_ratio, main, read_edges


def write_run(folder, times, edges, expected=None):
    expected = len(edges) if expected is None else expected
    lines = [f"edges_expected = {expected}"] + [f"edge_s = {edge:.6e}" for edge in edges]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    rows = ["time v(vdd)"] + [f"{t:.6e} 1.8" for t in times]
    (folder / "times.txt").write_text("\n".join(rows) + "\n")


def grid(*spans):
    """Time points over (start, stop, step) spans, in seconds."""
    points = np.concatenate([np.linspace(a, b, int(round((b - a) / step)), endpoint=False)
                             for a, b, step in spans])
    return np.append(points, spans[-1][1])


def test_known_steps():
    # 10 ps steps around 1 ns, 100 ps steps from 2 ns on
    times = grid((0, 2e-9, 10e-12), (2e-9, 4e-9, 100e-12))
    worst = edge_steps(times, [1e-9, 3e-9])
    assert worst == pytest.approx([10e-12, 100e-12], rel=1e-6)


def test_coarse_step_within_reach():
    # a 40 ps step that starts 30 ps after the edge is within the 50 ps reach
    times = grid((0, 1.03e-9, 10e-12), (1.03e-9, 1.07e-9, 40e-12), (1.07e-9, 2e-9, 10e-12))
    assert edge_steps(times, [1.0e-9])[0] == pytest.approx(40e-12, rel=1e-6)
    # one that starts 60 ps after it is not
    times = grid((0, 1.06e-9, 10e-12), (1.06e-9, 1.1e-9, 40e-12), (1.1e-9, 2e-9, 10e-12))
    assert edge_steps(times, [1.0e-9])[0] == pytest.approx(10e-12, rel=1e-6)


@pytest.mark.parametrize("edges", [[1e-9, 3e-9], [3e-9, 1e-9]])
def test_worst_in_both_orders(tmp_path, edges):
    write_run(tmp_path, grid((0, 2e-9, 10e-12), (2e-9, 4e-9, 25e-12)), edges)
    count, worst_ps, over = check(tmp_path)
    assert count == 2
    assert worst_ps == pytest.approx(25.0, rel=1e-3)
    assert over == 1


def test_fine_run_passes(tmp_path, capsys):
    write_run(tmp_path, grid((0, 4e-9, 12e-12)), [1e-9, 3e-9])
    assert main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "edges_checked = 2" in out
    assert "edges_over_step = 0" in out


def test_coarse_run_fails(tmp_path):
    write_run(tmp_path, grid((0, 4e-9, 25e-12)), [1e-9])
    assert main([str(tmp_path)]) == 1


def test_missing_edges_fail(tmp_path):
    write_run(tmp_path, grid((0, 4e-9, 10e-12)), [1e-9], expected=3)
    with pytest.raises(ValueError, match="1 edges printed, 3 expected"):
        read_edges(tmp_path / "run.log")


def test_garbled_edge_fails(tmp_path):
    write_run(tmp_path, grid((0, 4e-9, 10e-12)), [1e-9])
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("edge_s = 1.000000e-09", "edge_s = 1.0e-09x"))
    with pytest.raises(ValueError, match="garbled edge_s"):
        read_edges(log)


def test_edge_outside_run_fails():
    with pytest.raises(ValueError, match="outside the run"):
        edge_steps(grid((0, 1e-9, 10e-12)), [2e-9])


def test_missing_times_file_fails(tmp_path):
    write_run(tmp_path, grid((0, 4e-9, 10e-12)), [1e-9])
    (tmp_path / "times.txt").unlink()
    assert main([str(tmp_path)]) == 1


@pytest.mark.parametrize("order", [0, 1])
def test_halved_ratio_takes_the_worst_edge(order):
    halved = [6e-12, 12e-12]
    chosen = [12e-12, 16e-12]
    if order:
        halved, chosen = halved[::-1], chosen[::-1]
    assert halved_ratio(halved, chosen) == pytest.approx(0.75)


def test_halved_folders(tmp_path):
    for name, step in (("halved", 6e-12), ("chosen", 12e-12)):
        run = tmp_path / name / "array" / "tt"
        run.mkdir(parents=True)
        write_run(run, grid((0, 4e-9, step)), [1e-9, 3e-9])
    assert main(["--halved", str(tmp_path / "halved"), str(tmp_path / "chosen")]) == 0
    assert main(["--halved", str(tmp_path / "chosen"), str(tmp_path / "halved")]) == 1


def test_halved_folder_without_twin_fails(tmp_path):
    run = tmp_path / "halved" / "array" / "tt"
    run.mkdir(parents=True)
    write_run(run, grid((0, 4e-9, 6e-12)), [1e-9])
    (tmp_path / "chosen").mkdir()
    assert main(["--halved", str(tmp_path / "halved"), str(tmp_path / "chosen")]) == 1


def test_halved_folders_with_a_moved_edge_fail(tmp_path):
    for name, edge in (("halved", 1.0e-9), ("chosen", 1.3e-9)):
        run = tmp_path / name / "array" / "tt"
        run.mkdir(parents=True)
        write_run(run, grid((0, 4e-9, 10e-12)), [edge])
    assert main(["--halved", str(tmp_path / "halved"), str(tmp_path / "chosen")]) == 1
