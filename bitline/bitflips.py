# ------------------------------------------------------------------------------
# bitflips.py  response bit errors of the same dies across conditions
# ------------------------------------------------------------------------------
"""Transistor bit error rate of column_puf responses against a reference run.

    python3 -m bitline.bitflips REFERENCE_SPEC CONDITIONS_SPEC [CORNER]

REFERENCE_SPEC holds the runs CORNER_sample_K of one condition, and
CONDITIONS_SPEC the runs CORNER_CONDITION_sample_K of the others, so that
sample K is the same die in both. Only the runs of CORNER (default tt) are
read. A response is counted only where |BL - BLB|
at sae is 40 mV or more at both conditions.
"""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

from bitline.convergence import THRESHOLD_MV, compare, read_decisions

_RUN = re.compile(r"^(?P<corner>[a-z]+)_(?:(?P<condition>.+)_)?sample_(?P<sample>\d+)$")


def runs(spec, corner="tt", bench="column_puf"):
    """Run logs of one bench and process corner by (condition, sample)."""
    found = {}
    for folder in sorted(path for path in Path(spec).glob(f"{bench}/*") if path.is_dir()):
        match = _RUN.match(folder.name)
        if not match:
            raise ValueError(f"{folder}: not a sample run")
        if match["corner"] != corner:
            continue
        log = folder / "run.log"
        if not log.is_file():
            raise FileNotFoundError(f"{folder}: no run.log")
        found[(match["condition"] or "", int(match["sample"]))] = log
    if not found:
        raise FileNotFoundError(f"{spec}: no {bench} run logs at {corner}")
    return found


@dataclass
class Condition:
    name: str
    judged: int = 0
    flipped: int = 0
    evaluations: int = 0
    unresolved: int = 0
    ones: int = 0

    @property
    def ber(self):
        if not self.judged:
            raise ValueError(f"{self.name}: no response resolved at both conditions")
        return self.flipped / self.judged


def tally(reference, others):
    """Bit errors of every condition in others against reference."""
    conditions = {}
    for (name, sample), log in sorted(others.items()):
        if ("", sample) not in reference:
            raise FileNotFoundError(f"sample {sample} has no reference run")
        base = read_decisions(reference[("", sample)])
        here = read_decisions(log)
        result = compare(base, here)
        entry = conditions.setdefault(name, Condition(name))
        entry.judged += result.judged
        entry.flipped += len(result.changed)
        entry.evaluations += len(here)
        entry.unresolved += sum(abs(d.dv_mv) < THRESHOLD_MV for d in here)
        entry.ones += sum(d.bit for d in here)
    return conditions


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 -m bitline.bitflips REFERENCE_SPEC CONDITIONS_SPEC [CORNER]", file=sys.stderr)
        return 2
    corner = argv[2] if len(argv) == 3 else "tt"
    reference = runs(argv[0], corner)
    base = Condition("reference")
    for log in reference.values():
        decisions = read_decisions(log)
        base.evaluations += len(decisions)
        base.unresolved += sum(abs(d.dv_mv) < THRESHOLD_MV for d in decisions)
        base.ones += sum(d.bit for d in decisions)
    print(f"{'condition':24s} {'judged':>6s} {'flipped':>7s} {'BER':>6s} {'unresolved':>10s} {'ones':>6s}")
    print(f"{base.name:24s} {'':6s} {'':7s} {'':6s} "
          f"{base.unresolved / base.evaluations:10.3f} {base.ones / base.evaluations:6.3f}")
    for name, entry in sorted(tally(reference, runs(argv[1], corner)).items()):
        print(f"{name:24s} {entry.judged:6d} {entry.flipped:7d} {entry.ber:6.3f} "
              f"{entry.unresolved / entry.evaluations:10.3f} {entry.ones / entry.evaluations:6.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
