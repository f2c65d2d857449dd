# ------------------------------------------------------------------------------
# convergence.py  PUF decisions of two runs with different step limits
# ------------------------------------------------------------------------------
"""Pair the PUF decisions and words of two runs of one bench and count the changed ones.

A decision is the response bit of one evaluation (column_puf: response_N with
dv_mv_N) or of one column (array_puf: bit j of response with dv_mv_j). It is
judged only where |BL - BLB| at sae is at least the threshold in both runs.
A word is every word read (read_word_N, mode_word_N), the response on tdo and
the error counts of the array benches, and must be the same in both runs.

    python3 -m bitline.convergence RUNS_A RUNS_B

RUNS_A and RUNS_B are the spec folders of two `signoff sim` runs. Every run
folder under the first must have its twin under the second.
"""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

from bitline.spiceout import read_figures

_SPLIT_LINE = re.compile(r"^\s*dv_mv_\d+\s*=", re.MULTILINE)

THRESHOLD_MV = 40.0


@dataclass
class Decision:
    name: str
    dv_mv: float
    bit: int


def _single(figures, name, path):
    values = figures.get(name)
    if not values:
        raise ValueError(f"{path}: no figure {name}")
    if len(values) != 1:
        raise ValueError(f"{path}: figure {name} printed {len(values)} times")
    return values[0]


def _bit(value, name, path):
    if value not in (0.0, 1.0):
        raise ValueError(f"{path}: {name} = {value} is not a bit")
    return int(value)


def read_decisions(path):
    """Decisions of one run log, in the order of their names."""
    path = Path(path)
    figures = read_figures(path)
    splits = sorted((name for name in figures if name.startswith("dv_mv_")),
                    key=lambda name: int(name.rsplit("_", 1)[1]))
    if not splits:
        raise ValueError(f"{path}: no dv_mv_ figures")

    # read_figures drops a line whose value is not a number, so count the lines
    printed = len(_SPLIT_LINE.findall(path.read_text(errors="replace")))
    if printed != sum(len(figures[name]) for name in splits):
        raise ValueError(f"{path}: a dv_mv_ line holds no number")
    word = None
    if "response" in figures:
        word = _single(figures, "response", path)
        if word != int(word) or not 0 <= word < 1 << 16:
            raise ValueError(f"{path}: response = {word} is not a 16-bit word")
        word = int(word)
    decisions = []
    for name in splits:
        index = int(name.rsplit("_", 1)[1])
        if word is None:
            bit = _bit(_single(figures, f"response_{index}", path), f"response_{index}", path)
        else:
            bit = (word >> index) & 1
        decisions.append(Decision(name[len("dv_mv_"):], _single(figures, name, path), bit))
    return decisions


_WORD = re.compile(r"^((read|mode)_word_\d+|response_tdo|bit_errors|puf_faults|mode_errors)$")


def read_words(path):
    """Words and error counts of one run log, each printed once as a whole number."""
    path = Path(path)
    figures = read_figures(path)
    words = {}
    for name in sorted(name for name in figures if _WORD.match(name)):
        value = _single(figures, name, path)
        if value != int(value) or value < 0:
            raise ValueError(f"{path}: {name} = {value} is not a word")
        words[name] = int(value)
    return words


def changed_words(first, second):
    """Names whose word differs, or that only one run printed."""
    return sorted(name for name in set(first) | set(second) if first.get(name) != second.get(name))


@dataclass
class Comparison:
    judged: int
    changed: list
    unresolved: int
    worst_shift_mv: float


def compare(first, second, threshold_mv=THRESHOLD_MV):
    """Compare two lists of decisions of the same evaluations."""
    if [d.name for d in first] != [d.name for d in second]:
        raise ValueError("the two runs hold different evaluations")
    judged, unresolved, changed = 0, 0, []
    worst = 0.0
    for a, b in zip(first, second):
        worst = max(worst, abs(a.dv_mv - b.dv_mv))
        if min(abs(a.dv_mv), abs(b.dv_mv)) < threshold_mv:
            unresolved += 1
            continue
        judged += 1
        if a.bit != b.bit:
            changed.append(a.name)
    return Comparison(judged, changed, unresolved, worst)


def run_logs(folder):
    logs = sorted(Path(folder).glob("*/*/run.log"))
    if not logs:
        raise FileNotFoundError(f"{folder}: no run logs")
    return {log.parent.relative_to(folder): log for log in logs}


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-4], file=sys.stderr)
        return 2
    first, second = (Path(a) for a in argv)
    logs_a, logs_b = run_logs(first), run_logs(second)
    missing = sorted(set(logs_a) - set(logs_b))
    if missing:
        raise FileNotFoundError(f"{second}: no twin of {missing[0]}")
    failed = 0
    print(f"{'run':28s} {'decisions':>9s} {'judged':>6s} {'changed':>7s} {'shift mV':>8s} "
          f"{'words':>5s} {'changed':>7s}  changed names; dv_mv and bit, first / second")
    for key in sorted(logs_a):
        words_a, words_b = read_words(logs_a[key]), read_words(logs_b[key])
        has_splits = bool(_SPLIT_LINE.search(logs_a[key].read_text(errors="replace")))
        if not words_a and not has_splits:
            raise ValueError(f"{logs_a[key]}: neither decisions nor words")
        a, b = (read_decisions(logs_a[key]), read_decisions(logs_b[key])) if has_splits else ([], [])
        result = compare(a, b)
        words = changed_words(words_a, words_b)
        failed += len(result.changed) + len(words)
        pairs = "  ".join(f"{x.dv_mv:.0f}:{x.bit}/{y.dv_mv:.0f}:{y.bit}" for x, y in zip(a, b))
        print(f"{str(key):28s} {len(a):9d} {result.judged:6d} {len(result.changed):7d} "
              f"{result.worst_shift_mv:8.1f} {len(words_a):5d} {len(words):7d}  {' '.join(words)} {pairs}")
    print(f"changed words, and decisions with |BL-BLB| of {THRESHOLD_MV:g} mV or more: {failed}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
