# ------------------------------------------------------------------------------
# capsym.py  capacitance symmetry of the extracted column
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

PAIRS = (
    ("bitline", "bl", "blb"),
    ("latch", "xsense_sense_bl", "xsense_sense_blb"),
)

# Nets that trade places when the column is mirrored about its centre line.
# Every other net is its own image.
SWAPPED = (
    ("bl", "blb"),
    ("saq", "saqb"),
    ("held", "heldb"),
    ("setm", "resm"),
    ("xsense_sense_bl", "xsense_sense_blb"),
    ("xsense_q_s", "xsense_qb_s"),
    ("xwrite_dt", "xwrite_db"),
)
_CELL_NODE = re.compile(r"^(xcell\d+_)(q|qb)$")

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
           "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


# ---- Netlist --------------------------------------------------------------------

def spice_number(text):
    """Value of a SPICE number such as 1.5e-15 or 1.5f; ValueError if it is none."""
    match = _NUMBER.match(text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    value = float(match.group(1)) * _SUFFIX.get(match.group(2) or "", 1.0)
    if not math.isfinite(value):
        raise ValueError(f"not a finite number: {text!r}")
    return value


def _lines(path):
    """Logical lines with their first physical line number, continuations joined."""
    joined = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:])
        else:
            joined.append((number, stripped))
    return joined


def read_couplings(path, cell="column"):
    """Capacitance between each two nets of one subcircuit, in farads.

    The result maps each net to its neighbours and the capacitance to each,
    in both directions. Capacitors in parallel add up, and one from a net to
    itself is dropped. Without any .subckt in the file, the top level is read.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    lines = _lines(path)
    if not lines:
        raise ValueError(f"{path}: empty netlist")

    has_subckt = any(text.lower().startswith(".subckt") for _, text in lines)
    inside = not has_subckt
    found = not has_subckt
    couplings = defaultdict(lambda: defaultdict(float))
    for number, text in lines:
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise ValueError(f"{path}, line {number}: .subckt without a name")
            inside = words[1].lower() == cell.lower()
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("c"):
            continue
        if len(words) < 4:
            raise ValueError(f"{path}, line {number}: capacitor without a value: {text!r}")
        try:
            farads = spice_number(words[3])
        except ValueError as error:
            raise ValueError(f"{path}, line {number}: {error}") from None
        if farads < 0:
            raise ValueError(f"{path}, line {number}: negative capacitance {words[3]}")
        first, second = words[1].lower(), words[2].lower()
        if first == second:
            continue
        couplings[first][second] += farads
        couplings[second][first] += farads

    if not found:
        raise ValueError(f"{path}: no .subckt {cell}")
    if not couplings:
        raise ValueError(f"{path}: no capacitor in {cell}")
    return {net: dict(neighbours) for net, neighbours in couplings.items()}


def read_capacitance(path, cell="column"):
    """Total capacitance on each net of one subcircuit, in farads.

    Every capacitor counts on both of its nets.
    """
    return totals_of(read_couplings(path, cell))


def totals_of(couplings):
    return {net: sum(neighbours.values()) for net, neighbours in couplings.items()}


def mirror(net):
    """Image of a net when the column is mirrored about its centre line."""
    for first, second in SWAPPED:
        if net == first:
            return second
        if net == second:
            return first
    match = _CELL_NODE.match(net)
    if match:
        return match.group(1) + ("qb" if match.group(2) == "q" else "q")
    return net


# ---- Figures --------------------------------------------------------------------

def mismatch_pct(first, second):
    """|first - second| as a percentage of the larger."""
    larger = max(first, second)
    if larger <= 0:
        raise ValueError("both capacitances are zero")
    return 100.0 * abs(first - second) / larger


def coupling_table(couplings, first, second):
    """Rows (net, C(first, net), C(second, image of net)) in farads, largest difference first.

    The two nets of the pair and the capacitance between them are left out,
    because that capacitor loads both alike.
    """
    for net in (first, second):
        if net not in couplings:
            raise ValueError(f"no capacitor on net {net}")
    nets = set(couplings[first]) | {mirror(net) for net in couplings[second]}
    nets -= {first, second}
    rows = [(net, couplings[first].get(net, 0.0), couplings[second].get(mirror(net), 0.0))
            for net in nets]
    return sorted(rows, key=lambda row: (-abs(row[1] - row[2]), row[0]))


def coupling_pct(couplings, first, second):
    """Worst |C(first, X) - C(second, image of X)| over every net X, as a percentage
    of the larger total of the pair, and the net X where it occurs."""
    totals = totals_of({net: couplings[net] for net in (first, second) if net in couplings})
    rows = coupling_table(couplings, first, second)
    if not rows:
        return 0.0, ""
    net, one, other = rows[0]
    larger = max(totals[first], totals[second])
    return 100.0 * abs(one - other) / larger, net


def figures(totals, pairs=PAIRS, couplings=None):
    """Capacitances in fF, each pair's mismatch and the worst mismatch, as name to value."""
    result = {}
    worst = None
    for label, first, second in pairs:
        values = []
        for net in (first, second):
            if net not in totals:
                raise ValueError(f"no capacitor on net {net}")
            values.append(totals[net])
        for net, farads in zip((first, second), values):
            result[f"c_{net.removeprefix('xsense_')}_ff"] = farads * 1e15
        result[f"{label}_mismatch_pct"] = mismatch_pct(*values)
        worst = max(worst or 0.0, result[f"{label}_mismatch_pct"])
    result["worst_mismatch_pct"] = worst

    if couplings is not None:
        worst = 0.0
        for label, first, second in pairs:
            result[f"{label}_coupling_pct"] = coupling_pct(couplings, first, second)[0]
            worst = max(worst, result[f"{label}_coupling_pct"])
        result["worst_coupling_pct"] = worst
    return result


def print_table(couplings, pairs=PAIRS, rows=8):
    for label, first, second in pairs:
        print(f"# {label}: {first} against {second}, mirror images, in fF")
        print(f"# {'net':<26} {first:>18} {second:>18} {'difference':>11}")
        for net, one, other in coupling_table(couplings, first, second)[:rows]:
            name = net if mirror(net) == net else f"{net} / {mirror(net)}"
            print(f"# {name:<26} {one * 1e15:18.3f} {other * 1e15:18.3f} {(one - other) * 1e15:+11.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bitline.capsym",
                                     description="Capacitance symmetry of the extracted column.")
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--cell", default="column")
    parser.add_argument("--table", type=int, default=0, metavar="ROWS",
                        help="also print the largest mirrored coupling differences of each pair")
    args = parser.parse_args(argv)
    if not args.netlist:
        print("capsym: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 2
    try:
        couplings = read_couplings(args.netlist, args.cell)
        result = figures(totals_of(couplings), couplings=couplings)
    except (OSError, ValueError) as error:
        print(f"capsym: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if args.table:
        print_table(couplings, rows=args.table)
    # its own CPU time, for the run-time table of CI like every command bench
    used = os.times()
    print(f"cpu_s = {used.user + used.system:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
