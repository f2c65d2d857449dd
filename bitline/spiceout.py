# ------------------------------------------------------------------------------
# spiceout.py  readers of ngspice wrdata files and logs
# ------------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np

_NAME = re.compile(r"^[A-Za-z_@#][\w()\[\]@#.:,+\-/]*$")
_FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(.*?)\s*$")


# ---- wrdata ------------------------------------------------------------------

def read_wrdata(path):
    """Read a wrdata file written with wr_vecnames and wr_singlescale.

    Returns a dict of vector name to array, in column order.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ValueError(f"{path}: empty file")

    lines = text.split("\n")
    if lines[-1] == "":
        lines.pop()
    else:
        raise ValueError(f"{path}, line {len(lines)}: truncated, no end of line")

    header = lines[0].split()
    for name in header:
        if not _NAME.match(name) or _is_number(name):
            raise ValueError(f"{path}, line 1: garbled header field {name!r}")
    if len(set(header)) != len(header):
        raise ValueError(f"{path}, line 1: repeated vector name in header")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise ValueError(f"{path}, line {number}: {len(fields)} fields, "
                             f"header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}, line {number}: non-numeric field in {line.strip()!r}") from None
        if not all(math.isfinite(v) for v in values):
            raise ValueError(f"{path}, line {number}: value is not finite")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path}: header but no data rows")

    table = np.array(rows, dtype=float)
    return {name: table[:, column] for column, name in enumerate(header)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# ---- Figures in a log ----------------------------------------------------------

def figure_lines(path):
    """(name, text) of every name = text line of a log."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    for line in path.read_text(errors="replace").splitlines():
        match = _FIGURE.match(line)
        if match:
            yield match.group(1), match.group(2)


def read_figures(path):
    """Collect name = value lines of a log as name to list of values.

    A line whose text is not a number is not a figure and is passed over. A
    nan or inf is a failed measurement and raises.
    """
    figures = {}
    for name, text in figure_lines(path):
        if _is_number(text):
            figures.setdefault(name, []).append(parse_value(text, name, path))
    return figures


def parse_value(text, name, where):
    """A finite number, or an error naming where it was read."""
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: garbled {name} = {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: {name} = {text} is not finite")
    return value


def read_values(path, names):
    """Values of the named lines of a log, each printed once as a finite number."""
    found = {}
    for name, text in figure_lines(path):
        if name in names:
            if name in found:
                raise ValueError(f"{path}: {name} printed more than once")
            found[name] = parse_value(text, name, path)
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path}: no {missing[0]} line")
    return found
