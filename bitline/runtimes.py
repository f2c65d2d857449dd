# ------------------------------------------------------------------------------
# runtimes.py  CPU and wall time of each bench of a sign-off run
# ------------------------------------------------------------------------------
"""Print the CPU and wall time of every bench under a signoff spec folder.

    python3 -m bitline.runtimes build/signoff/bitline/spec

Each deck run folder holds run.sp, written when the run starts, and run.log,
whose last line is written when it ends. The CPU time is ngspice's own total
analysis time, which every deck prints with `rusage time`. That figure covers
the last analysis only, so a deck that runs many analyses in one session (a
bisection) also prints `rusage all`, and its elapsed time, which on one
thread is at least its CPU time, is taken instead. A command bench's
run folder holds command.log.cmd and command.log instead, and the command
prints its own CPU time as "cpu_s = N".
"""

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

_ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$")
_ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = (\S+)\s*$")
_COMMAND_CPU = re.compile(r"^cpu_s = (\S+)\s*$")


@dataclass
class Bench:
    name: str
    cpu: list = field(default_factory=list)
    wall: list = field(default_factory=list)
    starts: list = field(default_factory=list)
    ends: list = field(default_factory=list)

    @property
    def span(self):
        return max(self.ends) - min(self.starts)

    def slowest(self):
        """The run with the most CPU time, as (index, seconds)."""
        index = max(range(len(self.cpu)), key=lambda k: self.cpu[k])
        return index, self.cpu[index]


def _last_seconds(log, pattern, what):
    """The last figure that a pattern matches in a log, in seconds."""
    seconds = None
    for line in Path(log).read_text(errors="replace").splitlines():
        match = pattern.match(line.strip())
        if match:
            try:
                seconds = float(match.group(1))
            except ValueError:
                raise ValueError(f"{log}: garbled {what} {match.group(1)!r}") from None
    if seconds is None:
        raise ValueError(f"{log}: no '{what}' line")
    return seconds


def analysis_seconds(log):
    """The last total analysis time that ngspice printed in a run log, or
    its elapsed time where the deck printed that too."""
    seconds = _last_seconds(log, _ANALYSIS, "Total analysis time")
    try:
        return _last_seconds(log, _ELAPSED, "Total elapsed time")
    except ValueError as error:
        if "no 'Total elapsed time' line" in str(error):
            return seconds
        raise


def command_seconds(log):
    """The CPU time that a command bench printed as "cpu_s = N"."""
    return _last_seconds(log, _COMMAND_CPU, "cpu_s")


def collect(spec):
    spec = Path(spec)
    if not spec.is_dir():
        raise FileNotFoundError(f"{spec}: no such folder")
    benches = {}
    runs = [(log, log.with_name("run.sp"), analysis_seconds) for log in spec.glob("*/*/run.log")]
    runs += [(log, log.with_name("command.log.cmd"), command_seconds) for log in spec.glob("*/*/command.log")]
    for log, started, seconds in sorted(runs):
        if not started.is_file():
            raise FileNotFoundError(f"{started}: nothing beside the log marks the start of the run")
        bench = benches.setdefault(log.parent.parent.name, Bench(log.parent.parent.name))
        start, end = started.stat().st_mtime, log.stat().st_mtime
        bench.cpu.append(seconds(log))
        bench.wall.append(end - start)
        bench.starts.append(start)
        bench.ends.append(end)
    if not benches:
        raise FileNotFoundError(f"{spec}: no run logs")
    return benches


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m bitline.runtimes SPEC_FOLDER", file=sys.stderr)
        return 2
    benches = collect(argv[0])
    print(f"{'bench':14s} {'runs':>5s} {'CPU min':>8s} {'slowest run s':>14s} {'wall s':>7s}")
    for name in sorted(benches):
        bench = benches[name]
        _, slowest = bench.slowest()
        print(f"{name:14s} {len(bench.cpu):5d} {sum(bench.cpu) / 60:8.1f} {slowest:14.1f} {bench.span:7.0f}")
    total = sum(sum(b.cpu) for b in benches.values())
    print(f"{'all':14s} {sum(len(b.cpu) for b in benches.values()):5d} {total / 60:8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
