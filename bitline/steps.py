# ------------------------------------------------------------------------------
# steps.py  solver steps taken over the pulse edges of a run
# ------------------------------------------------------------------------------
"""Check that a run held its step over every pulse edge that decides a figure.

The deck prints edges_expected and one edge_s line for each edge, and writes
its time points to times.txt. Every step that overlaps an edge's neighbourhood
must be EDGE_STEP_MAX_PS or less. Run as a signoff post script, with
SIGNOFF_DIR set, or on a run folder given as the argument.

    python3 -m bitline.steps --halved RUNS_HALVED RUNS_CHOSEN

compares the steps taken over each edge in the spec folders of two runs of the
same decks, the second with the deck's own step limits: every edge's largest
step must come out at most HALVED_RATIO of the chosen one's.
"""

import os
import sys
from pathlib import Path

import numpy as np

from bitline.spiceout import figure_lines, parse_value, read_wrdata

EDGE_STEP_MAX_PS = 20.0
EDGE_CHECK_PS = 50.0
HALVED_RATIO = 0.6
PAIRED_PS = 200.0        # the same edge in two runs lies this close


def read_edges(log):
    """Edge times in seconds, checked against the count the deck announced."""
    expected, edges = None, []
    for name, text in figure_lines(log):
        if name == "edges_expected":
            if expected is not None:
                raise ValueError(f"{log}: edges_expected printed more than once")
            expected = parse_value(text, name, log)
        elif name == "edge_s":
            edges.append(parse_value(text, name, log))
    if expected is None:
        raise ValueError(f"{log}: no edges_expected line")
    if not edges:
        raise ValueError(f"{log}: no edge_s lines")
    if len(edges) != expected:
        raise ValueError(f"{log}: {len(edges)} edges printed, {expected:g} expected")
    return np.array(edges)


def edge_steps(times, edges, reach_s=EDGE_CHECK_PS * 1e-12):
    """Largest step overlapping [edge - reach, edge + reach], for each edge."""
    times = np.asarray(times, dtype=float)
    if times.size < 2 or np.any(np.diff(times) <= 0):
        raise ValueError("time points are not strictly increasing")
    steps = np.diff(times)
    worst = []
    for edge in edges:
        if not times[0] <= edge <= times[-1]:
            raise ValueError(f"edge at {edge:.6g} s lies outside the run")
        # step k spans times[k] to times[k + 1]
        overlapping = (times[1:] > edge - reach_s) & (times[:-1] < edge + reach_s)
        worst.append(steps[overlapping].max())
    return np.array(worst)


def run_steps(folder):
    """Edge times, largest step at each edge and time point count of one run folder."""
    folder = Path(folder)
    edges = read_edges(folder / "run.log")
    times = next(iter(read_wrdata(folder / "times.txt").values()))
    return edges, edge_steps(times, edges), len(times)


def check(folder):
    edges, worst, _ = run_steps(folder)
    return len(edges), worst.max() * 1e12, int(np.sum(worst * 1e12 > EDGE_STEP_MAX_PS + 1e-6))


def halved_ratio(halved, chosen):
    """Largest ratio of an edge's step in the halved run to the same edge's in the chosen run."""
    halved, chosen = np.asarray(halved, dtype=float), np.asarray(chosen, dtype=float)
    if halved.shape != chosen.shape or not halved.size:
        raise ValueError("the two runs hold different edges")
    return float(np.max(halved / chosen))


def compare_folders(halved_spec, chosen_spec):
    halved_runs = sorted(Path(halved_spec).glob("*/*/times.txt"))
    if not halved_runs:
        raise FileNotFoundError(f"{halved_spec}: no run with times.txt")
    failed = 0
    print(f"{'run':28s} {'edges':>5s} {'worst ps':>8s} {'chosen ps':>9s} {'ratio':>6s} "
          f"{'shift ps':>8s} {'points':>7s} {'chosen':>7s}")
    for path in halved_runs:
        key = path.parent.relative_to(halved_spec)
        edges_h, worst_h, points_h = run_steps(path.parent)
        edges_c, worst_c, points_c = run_steps(Path(chosen_spec) / key)
        if len(edges_h) != len(edges_c):
            raise ValueError(f"{key}: the two runs hold different edges")
        shift = np.max(np.abs(edges_h - edges_c))
        if shift > PAIRED_PS * 1e-12:
            raise ValueError(f"{key}: an edge moved by {shift * 1e12:.0f} ps between the runs")
        ratio = halved_ratio(worst_h, worst_c)
        failed += ratio > HALVED_RATIO
        print(f"{str(key):28s} {len(edges_h):5d} {worst_h.max() * 1e12:8.2f} {worst_c.max() * 1e12:9.2f} "
              f"{ratio:6.3f} {shift * 1e12:8.1f} {points_h:7d} {points_c:7d}")
    print(f"runs whose steps over an edge were not halved (ratio over {HALVED_RATIO:g}): {failed}")
    return 1 if failed else 0


def main(argv):
    if argv and argv[0] == "--halved":
        if len(argv) != 3:
            print("usage: python3 -m bitline.steps --halved RUNS_HALVED RUNS_CHOSEN", file=sys.stderr)
            return 2
        try:
            return compare_folders(argv[1], argv[2])
        except (FileNotFoundError, ValueError) as error:
            print(f"steps: {error}", file=sys.stderr)
            return 1
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("steps: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        count, worst_ps, over = check(folder)
    except (FileNotFoundError, ValueError) as error:
        print(f"steps: {error}", file=sys.stderr)
        return 1
    print(f"edges_checked = {count}")
    print(f"edge_step_max_ps = {worst_ps:.3f}")
    print(f"edges_over_step = {over}")
    if over:
        print(f"steps: {over} edges taken with steps over {EDGE_STEP_MAX_PS:g} ps", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
