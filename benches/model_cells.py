# ==============================================================================
# model_cells.py  model bench: read currents of the model dies
# ==============================================================================

import math
import re

import make_benches as mb
from model_common import (
    COLUMNS, CONDITIONS, ROWS, deck_start, fail
)


# ==============================================================================
# Model dies: read currents of every cell, from the drawn cell's devices
# ==============================================================================
def cells_deck(run, nominal, die):
    """Read currents of the 256 cells of one model die, at each condition.

    Each cell is its row's read path cut out of the extracted column, whose
    pull-down gates sit at vdd. Each die has a deck of its own to bound the
    memory of a run; the decks share one netlist, so each takes its own seed.
    """
    header = run.dir / f"header_cells{die}.spice"
    header.write_text(re.sub(r"^\.option seed=\d+", f".option seed={run.cell_seed(die)}",
                             run.header.read_text(), flags=re.M))
    lines = deck_start(run, f"model: read currents of the cells of model die {die}", header)
    lines += ["* Supplies and the middle level are set with alter for each condition.",
              "Vdd  vdd  0 1.8", "Vmid vmid 0 1.2", ""]
    lines += mb.title("Cells, each side on its own ammeter")
    tags = [f"{c}_{r}" for c in range(COLUMNS) for r in range(ROWS)]
    for tag in tags:
        row = tag.split("_")[1]
        lines += [f"Xc{tag} bl{tag} blb{tag} vdd vdd 0 read_path{row}",
                  f"Vz{tag} vmid bl{tag} 0", f"Vo{tag} vmid blb{tag} 0"]
    lines += ["", ".control"]
    for name, vdd, temp in CONDITIONS:
        lines += [f"alter vdd = {vdd}", f"alter vmid = {nominal[name]['v_mid']:.5g}", f"option temp={temp}", "op"]
        for k in range(0, len(tags), 20):
            lines.append(f'echo "@@ {name}"')
            lines.append("print " + " ".join(f"i(vz{t}) i(vo{t})" for t in tags[k:k + 20]))
        lines += ["destroy all"]
    lines += ["rusage time", ".endc", ".end"]
    return lines


def cells_records(text, die):
    """Currents printed as "i(vzC_R) = value" after an "@@ condition" line."""
    records, condition = {}, None
    for line in text.splitlines():
        if line.startswith("@@ "):
            condition = line.split()[1]
            continue
        match = re.match(r"^i\(v([zo])(\d+)_(\d+)\)\s*=\s*(\S+)\s*$", line.strip())
        if match:
            if condition is None:
                fail(f"cells{die}: current before any condition")
            value = float(match.group(4))
            if not math.isfinite(value) or value <= 0:
                fail(f"cells{die}: current {line.strip()!r}")
            kind = "i0" if match.group(1) == "z" else "i1"
            records[(condition, kind, str(die), match.group(2), match.group(3))] = value
    expected = len(CONDITIONS) * 2 * COLUMNS * ROWS
    if len(records) != expected:
        fail(f"cells{die}: {len(records)} currents, {expected} expected")
    return records


