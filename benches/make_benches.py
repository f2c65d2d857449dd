#!/usr/bin/env python3
# ==============================================================================
# make_benches.py  writes the cycle-driven benches of the macro
# ==============================================================================
"""Write benches/column_read.sp, column_puf.sp, array.sp, array_puf.sp and pulse_edges.sp.

Each deck is built from a cycle table, which it prints as a comment at its
top. Run `make benches` after editing this file. `--step-scale 0.5` writes
the same decks with every step limit halved into another folder, and
`--reltol` adds a tighter reltol, for the time-step convergence records.
"""

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bitline.challenges import draw, format_challenge, to_bits  # noqa: E402

# ---- Timing --------------------------------------------------------------------
PERIOD_NS = 20.0
FIRST_RISE_NS = 10.0
EDGE_NS = 0.1
SAMPLE_NS = 9.0          # q sampled this long after clk rise, before the falling edge
EVAL_WINDOW_NS = 6.0     # wordlines judged from clk rise over this window

# ---- Step control --------------------------------------------------------------
# The step may grow to TMAX_NS where nothing moves. Through every sense window
# a breakpoint source holds it fine. After a breakpoint ngspice restarts near a
# fifteenth of the spacing and doubles its step, so the largest step is about
# half the spacing: 35 ps breakpoints give at most 18 ps, where 50 ps gave 26.
TSTEP_NS = 0.25
TMAX_NS = 2.0
WINDOW_NS = (0.4, 3.4)   # from clk rise: wordline, contention, sae and latch at ss
READ_WINDOW_NS = (0.4, 4.2)  # column_read: on to q at the pin, 3.8 ns after clk at ss
TICK_SENSE_NS = 0.035    # sense windows of every deck

# ---- Step windows at the pulse edges of writes and reads -------------------------
# Error control takes steps near 0.5 ns through the pulse ends of a write or a
# read, where a wordline can then fall early and a settled cell jump back, so
# array and array_puf hold the step near 12 ps (at most 20 ps) over each edge
# below. The edges move with the corner (a write ends 2.5 ns after clk at ff and
# 4.9 ns at ss), so each deck carries the windows of all five corners and keeps
# those of the corner it is given, which it tells by the kit's nfet threshold
# shift. Offsets are in ns after the clk pin's 50% rise at each corner's own
# supply and temperature, from the pulse_edges bench at a 5 ps step (records,
# section 12). The first figure of each corner is that rise after the nominal edge.
PULSE_EDGES_NS = {
    #      clk pin   write: wen fall  wl fall  pchb rise  pchb fall   read: sae rise  wl fall  pchb rise  pchb fall
    "tt": (0.179,    2.803,  2.996,  0.296,  3.215,   1.476,  1.615,  0.296,  3.213),
    "ss": (0.245,    4.228,  4.512,  0.435,  4.796,   2.278,  2.485,  0.434,  4.792),
    "ff": (0.156,    2.147,  2.294,  0.234,  2.471,   1.129,  1.230,  0.234,  2.469),
    "sf": (0.200,    3.815,  4.064,  0.356,  4.429,   1.943,  2.115,  0.355,  4.426),
    "fs": (0.202,    3.385,  3.607,  0.363,  3.827,   1.815,  1.979,  0.363,  3.824),
}
EDGE_NAMES = {"write": ("wen_fall", "wl_fall", "pchb_rise", "pchb_fall"),
              "read": ("sae_rise", "wl_fall", "pchb_rise", "pchb_fall")}
# sw_vth0_sky130_fd_pr__nfet_01v8 of each corner, as the kit's parameter files set it
CORNER_NFET_SHIFT = {"tt": 0.0, "ss": 0.015, "ff": -0.015, "sf": -0.027, "fs": 0.027}
EDGE_LEAD_NS = 0.08      # window opens this long before an edge
EDGE_TRAIL_NS = 0.12     # and closes this long after it
TICK_EDGE_NS = TICK_SENSE_NS
# Between the precharge release and the last edge the delay chain's slow taps set
# every pulse end. Left to error control, a 384 ps step there let a wordline fall
# 0.5 ns early at tt, so that stretch is held under 100 ps by 250 ps breakpoints.
TICK_CHAIN_NS = 0.25

# ---- Challenges ----------------------------------------------------------------
ARRAY_SEED = 2026        # draw(4, 1, 2026): the array_puf bench's challenge
PUF_SEED = 7             # draw(4, 4, 7): column_puf's four challenges

# ---- Loads of the 15 columns a one-column bench leaves out ----------------------
# Wire is the extracted column's own capacitance on each line (read_capacitance of
# the column netlist in a column_read run folder). Gate capacitance is taken per
# um of width at l = 0.15 as Cox L + cgso + cgdo + 2 cf, from the tt models in
# $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice:
#
#   device          toxe       Cox            cgso = cgdo    cf             gate
#   nfet_01v8       4.148 nm   8.32 fF/um2    0.245 fF/um    0.0014 fF/um   1.741 fF/um
#   pfet_01v8       4.23 nm    8.16 fF/um2    0.052 fF/um    0.012 fF/um    1.353 fF/um
#   pfet_01v8_hvt   4.23 nm    8.16 fF/um2    0.059 fF/um    0.012 fF/um    1.367 fF/um
#
# Per column, in fF:
#
#   net    gate width n + p (um)   wire   +  gate  =  column   x 15
#   wl     1.10 + 0                 1.367 +  1.915 =   3.282    49.2
#   pchb   0    + 2.84              1.640 +  3.844 =   5.484    82.3
#   sae    2.84 + 2.52             13.180 +  8.356 =  21.536   323.0
#   wen    2.00 + 0                 1.477 +  3.483 =   4.960    74.4
OTHER_COLUMNS_LOAD = {
    "wl":   "49f",
    "pchb": "82f",
    "sae":  "323f",
    "wen":  "74f",
}

# ---- Loads of the 15 rows a one-row bench leaves out ------------------------------
# Gate of each wl_driver input, acc_rstb's being the kit dfrtp_1's RESET_B, plus an
# estimated 1.116 fF of wire a row. That is the 3.45 um row pitch at 0.323 fF/um,
# the drawn column's own figure for pchb and wen across its 4.82 um. In fF:
#
#   net        gate width n + p (um)   gate  +  wire  =  row    x 15
#   clk        0.42 + 0.42             1.300 +  1.116 =  2.415   36.2
#   eval       1.06 + 1.06             3.280 +  1.116 =  4.396   65.9
#   acc_load   1.06 + 0.84             2.983 +  1.116 =  4.098   61.5
#   acc_rstb   0.84 + 0.84 hvt         2.611 +  1.116 =  3.727   55.9
#   wlen       1.20 + 1.20             3.714 +  1.116 =  4.829   72.4
#   rdwr       0.84 + 0.64             2.329 +  1.116 =  3.444   51.7
#
# One figure serves all six lines, and wlen's is taken because wlen sets the
# wordline edge. The other lines shift wordline and sae alike or settle a cycle
# ahead: each line's own figure gave the same wl to sae delay and access time
# within 1 ps in column_read at tt. A bench with more than one wl_driver takes
# the share of the rows it leaves out.
#
# Gate area overstates the unselected drivers, whose NMOS stacks form no
# channel. Fifteen real drivers drew 34.1 fF of charge over the swing on wlen's
# rising edge, against 55.7 fF by area, so wlen takes that figure plus the wire:
# 34.1 + 15 x 1.116 = 50.8 fF.
OTHER_ROWS_LOAD = "51f"

# ---- Row accumulators in the one-column benches -------------------------------
# The accumulator's output is a steady level through every access of column_read,
# column_puf and the model's decks, so those benches drive each wordline from
# wl_gate and stand a kit buf_1, near the dfrtp_1's output stage, in for the
# flip-flop. Its level changes only in cycles that do not evaluate. With no
# accumulator in the bench, clk, acc_load and acc_rstb reach no row: clk keeps
# the load of all 16 rows, and acc_load and acc_rstb are not driven at all.
GATE_INPUTS = ("eval", "wlen", "rdwr")
ACCUMULATOR_CELL = "sky130_fd_sc_hd__buf_1"

GENERATED = "* Generated by benches/make_benches.py; edit the generator, not this file."

RULE = "-" * 78


def rise(cycle):
    return FIRST_RISE_NS + PERIOD_NS * cycle


def change(cycle):
    """Inputs of a cycle change on the falling edge before its rising edge."""
    return PERIOD_NS * cycle


def level(bit):
    return "{vdd}" if bit else "0"


def title(text):
    return [f"* ---- {text} " + "-" * max(4, 72 - len(text))]


def pwl_levels(levels):
    points = [(0.0, levels[0])]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            points.append((change(cycle), levels[cycle - 1]))
            points.append((change(cycle) + EDGE_NS, levels[cycle]))
    return " ".join(f"{t:g}n {level(v)}" for t, v in points)


def pwl_clock(cycles, held=()):
    """The bench clock, low through the cycles named in held."""
    points = [(0.0, 0)]
    for cycle in range(cycles):
        if cycle in held:
            continue
        points += [(rise(cycle), 0), (rise(cycle) + EDGE_NS, 1),
                   (change(cycle + 1), 1), (change(cycle + 1) + EDGE_NS, 0)]
    return " ".join(f"{t:g}n {level(v)}" for t, v in points)


def driver(name, pwl):
    """A bench input: PWL into a kit buf_2 on the bench's own supply."""
    return [f"Vsrc_{name} src_{name} 0 pwl({pwl})",
            f"Xin_{name} src_{name} 0 0 vbench vbench {name} sky130_fd_sc_hd__buf_2"]


def header(text):
    return [f"* {text}", GENERATED, ""]


def supplies():
    return title("Supplies") + [
        "* The macro has its own source so that its power is measured alone.",
        "Vdd    vdd    0 {vdd}",
        "Vbench vbench 0 {vdd}", ""]


def q_load(name):
    return [f"Xload_{name} {name} 0 0 vbench vbench {name}_out sky130_fd_sc_hd__buf_1",
            f"Cload_{name} {name} 0 5f"]


class Schedule:
    """Per-cycle levels of every bench input, with a note for the cycle table."""

    def __init__(self, names):
        self.names = names
        self.cycles = []
        self.notes = []
        self.windows = []      # (cycle, tick spacing) of every sense window
        self.window_ns = WINDOW_NS
        self.accesses = []     # (cycle, mode, row) of every write, read and evaluation

    def add(self, note="idle", tick=None, access=None, **levels):
        """One cycle. access is (mode, row) where the bench's own levels do not tell it."""
        row = {name: 0 for name in self.names}
        row["acc_rstb"] = 1
        for key, value in levels.items():
            if key not in row:
                raise KeyError(key)
            row[key] = value
        self.cycles.append(row)
        self.notes.append(note)
        cycle = len(self.cycles) - 1
        if tick:
            self.windows.append((cycle, tick))
        if access is None:
            mode = "eval" if row.get("eval") else "write" if row.get("we") else "read" if row.get("re") else None
            address_bits = [row.get(f"a{b}") for b in range(4)]
            selected = None if None in address_bits else sum(bit << b for b, bit in enumerate(address_bits))
            access = (mode, selected) if mode else None
        if access:
            self.accesses.append((cycle, *access))
        return cycle

    def drivers(self, undriven=()):
        lines = driver("clk", pwl_clock(len(self.cycles)))
        for name in self.names:
            if name not in undriven:
                lines += driver(name, pwl_levels([row[name] for row in self.cycles]))
        return lines

    def accumulators(self, selects):
        """Accumulator levels: set from a cycle that loads the row, cleared by a reset."""
        lines = []
        for name in selects:
            state, levels = 0, []
            for row in self.cycles:
                if not row["acc_rstb"]:
                    state = 0
                if row["acc_load"] and row[name]:
                    state = 1
                levels.append(state)
            lines += accumulator(name.replace("sel", "acc"), pwl_levels(levels))
        return lines

    def stop_ns(self):
        return change(len(self.cycles)) + 2.0

    def table(self):
        lines = title("Cycle table") + [
            "* Inputs change on the falling clk edge that opens each 20 ns cycle, and",
            "* the access starts on the rising edge 10 ns later.",
            "*   cycle  clk rise  operation"]
        for cycle, note in enumerate(self.notes):
            lines.append(f"*   {cycle:5d}  {rise(cycle):6g} ns  {note}")
        return lines + [""]

    def step_control(self, scale, edges=False):
        """Breakpoints only: the sources drive no circuit."""
        lines = []
        if self.windows:
            points = []
            for cycle, tick in self.windows:
                spacing = tick * scale
                count = int(round((self.window_ns[1] - self.window_ns[0]) / spacing))
                start = rise(cycle) + self.window_ns[0]
                points += [start + k * spacing for k in range(count + 1)]
            body = " ".join(f"{t:.4f}n 0" for t in points)
            lines += ["* Breakpoints only, across every sense window. Vstep drives no circuit.",
                      f"Vstep step 0 pwl({body})", ""]
        if edges:
            lines += ["* Breakpoints over the pulse edges of every write and read, one source a",
                      "* corner. The sources of the other corners start after the run ends."]
            for corner, shift in CORNER_NFET_SHIFT.items():
                body = " ".join(f"{t:.4f}n 0" for t in self.edge_points(corner, scale))
                lines += [f".param late_{corner} = {{abs(sw_vth0_sky130_fd_pr__nfet_01v8 - ({shift:g})) < 1e-4 ? 0 : 1}}",
                          f"Vedge_{corner} edge_{corner} 0 pwl({body}) td={{late_{corner}}}"]
            lines.append("")
        return title("Step control") + lines if lines else []

    def edge_windows(self, corner):
        """(start, end, spacing) in ns of the step windows of every access at one corner."""
        clk_pin, *offsets = PULSE_EDGES_NS[corner]
        named = {"write": offsets[:4], "read": offsets[4:]}
        fixed = {cycle for cycle, _ in self.windows}
        windows = []
        for cycle, mode, _ in self.accesses:
            edges = sorted(clk_pin + edge for edge in named["write" if mode == "write" else "read"])
            spans = [(edge - EDGE_LEAD_NS, edge + EDGE_TRAIL_NS, TICK_EDGE_NS) for edge in edges]
            spans.append((edges[0] - EDGE_LEAD_NS, edges[-1] + EDGE_TRAIL_NS, TICK_CHAIN_NS))
            for start, end, spacing in spans:
                pieces = [(start, end)]
                # the sense window of an evaluation covers what lies within it,
                # and a piece shorter than a tick outside it adds nothing
                if cycle in fixed:
                    low, high = self.window_ns
                    pieces = [(a, b) for a, b in ((start, min(end, low)), (max(start, high), end))
                              if b - a >= TICK_EDGE_NS]
                windows += [(rise(cycle) + a, rise(cycle) + b, spacing) for a, b in pieces]
        return windows

    def edge_points(self, corner, scale):
        """Breakpoints of the windows, the fine ones taking precedence."""
        windows = self.edge_windows(corner)
        fine = []
        for start, end, _ in sorted(w for w in windows if w[2] < TICK_CHAIN_NS):
            if fine and start <= fine[-1][1] + TICK_EDGE_NS:
                fine[-1][1] = max(fine[-1][1], end)
            else:
                fine.append([start, end])
        chain = [w for w in windows if w[2] == TICK_CHAIN_NS]
        points = set()
        for start, end, spacing in [(a, b, TICK_EDGE_NS) for a, b in fine] + chain:
            step = spacing * scale
            count = int(math.ceil((end - start) / step - 1e-9))
            for k in range(count + 1):
                point = start + k * step
                if spacing < TICK_CHAIN_NS or not any(a - step < point < b + step for a, b in fine):
                    points.add(round(point, 4))
        return sorted(points)

    def edge_checks(self):
        """Control lines that print the time of every pulse edge that the windows cover."""
        lines = ["* pulse edges of every write, read and evaluation, for the step check",
                 f'echo "edges_expected = {4 * len(self.accesses)}"']
        for cycle, mode, row in self.accesses:
            names = EDGE_NAMES["write" if mode == "write" else "read"]
            for name in names:
                net, edge = name.rsplit("_", 1)
                node = f"v(xdut.wl{row})" if net == "wl" else f"v(xdut.{net})"
                lines += [f"meas tran edge when {node}=$&half {edge}=1 td={change(cycle):g}n",
                          'echo "edge_s = $&edge"']
        return lines + ["set wr_vecnames", "set wr_singlescale", "wrdata times.txt v(vdd)", ""]

    def tran(self, scale):
        return f"tran {TSTEP_NS:g}n {self.stop_ns():g}n 0 {TMAX_NS * scale:g}n"


def accumulator(name, pwl):
    """The level of a row accumulator: PWL into a kit buf_1 on the macro's supply."""
    return [f"Vsrc_{name} src_{name} 0 pwl({pwl})",
            f"Xacc_{name} src_{name} 0 0 vdd vdd {name} {ACCUMULATOR_CELL}"]


def gate_sideloads(rows_present=1):
    """Row loads of a bench whose rows are wl_gates: every row on clk, the rest elsewhere."""
    lines = title("Loads standing for the other 15 columns and rows")
    for net, cap in OTHER_COLUMNS_LOAD.items():
        if net != "wl":
            lines.append(f"Cother_{net} {net} 0 {cap}")
    unit = float(OTHER_ROWS_LOAD.rstrip("f")) / 15
    lines.append(f"Cother_clk clk 0 {unit * 16:.3g}f")
    for net in GATE_INPUTS:
        lines.append(f"Cother_{net} {net} 0 {unit * (16 - rows_present):.3g}f")
    return lines


def column_instance(wordlines):
    return [f"Xcol {' '.join(wordlines)}", "+ pchb wen sae d q vdd 0 column"]


def rows_text(rows):
    return "rows " + " ".join(str(r) for r in rows) if rows else "no row"


# ==============================================================================
# column_read
# ==============================================================================
def column_read(scale):
    far = 15
    inputs = ["sel", "re", "we", "eval", "d"]
    schedule = Schedule(inputs)
    schedule.window_ns = READ_WINDOW_NS
    # The output latch holds the last word, so each timed read follows a read
    # of the other value and q switches in it.
    schedule.add("write 0 to row 15", sel=1, we=1, d=0)
    schedule.add("read row 15, q to 0", TICK_SENSE_NS, sel=1, re=1)
    schedule.add("write 1 to row 15", sel=1, we=1, d=1)
    read_one = schedule.add("read row 15, q rises", TICK_SENSE_NS, sel=1, re=1)
    schedule.add("write 0 to row 15", sel=1, we=1, d=0)
    read_zero = schedule.add("read row 15, q falls", TICK_SENSE_NS, sel=1, re=1)
    schedule.add()

    wordlines = ["0"] * 16
    wordlines[far] = "wl"
    lines = header("column_read: access time of the far row, wl 50% to q 50% at the pin")
    lines += ["* The accumulator is cleared through every cycle. Its kit buffer stands in",
              "* for the flip-flop, whose output does not move in this bench.", ""]
    lines += schedule.table() + supplies()
    lines += title("Circuit") + [
        "Xcontrol clk re we eval pchb wlen wen sae rdwr vdd 0 control",
        "Xrow sel acc eval rdwr wlen wl vdd 0 wl_gate"]
    lines += column_instance(wordlines)
    lines += q_load("q")
    lines.append(f"Cother_wl wl 0 {OTHER_COLUMNS_LOAD['wl']}")
    lines += gate_sideloads()
    lines += [""] + title("Stimulus") + schedule.drivers() + accumulator("acc", "0 0") + [""]
    lines += schedule.step_control(scale)
    lines += [".save v(wl) v(q) v(sae) v(xcol.saq) v(xcol.saqb) v(xcol.bl) v(xcol.blb) v(vdd)", "",
              ".control",
              schedule.tran(scale),
              "meas tran vsup find v(vdd) at=1n",
              "let half = vsup / 2",
              "let split = v(xcol.bl) - v(xcol.blb)",
              "",
              "* read 1: q and saq rise; read 0: q falls and saqb rises",
              f"meas tran wl_one when v(wl)=$&half rise=1 td={change(read_one):g}n",
              f"meas tran out_one when v(q)=$&half rise=1 td={change(read_one):g}n",
              f"meas tran saq_one when v(xcol.saq)=$&half rise=1 td={change(read_one):g}n",
              f"meas tran sae_one when v(sae)=$&half rise=1 td={change(read_one):g}n",
              f"meas tran wl_zero when v(wl)=$&half rise=1 td={change(read_zero):g}n",
              f"meas tran out_zero when v(q)=$&half fall=1 td={change(read_zero):g}n",
              f"meas tran saq_zero when v(xcol.saqb)=$&half rise=1 td={change(read_zero):g}n",
              f"meas tran sae_zero when v(sae)=$&half rise=1 td={change(read_zero):g}n",
              "meas tran split_one find split at=$&sae_one",
              "meas tran split_zero find split at=$&sae_zero",
              f"meas tran q_one find v(q) at={rise(read_one) + SAMPLE_NS:g}n",
              f"meas tran q_zero find v(q) at={rise(read_zero) + SAMPLE_NS:g}n",
              "",
              "let t_one = (out_one - wl_one) * 1e9",
              "let t_zero = (out_zero - wl_zero) * 1e9",
              "let t_access = max(t_one, t_zero)",
              "let t_saq = max(saq_one - wl_one, saq_zero - wl_zero) * 1e9",
              "let t_wl_sae = max(sae_one - wl_one, sae_zero - wl_zero) * 1e9",
              "let dv_one_mv = split_one * 1000",
              "let dv_zero_mv = split_zero * 1000",
              "let dv_read_mv = min(dv_one_mv, -dv_zero_mv)",
              "let read_errors = (q_one lt half) + (q_zero gt half)",
              'echo "t_read1_ns = $&t_one"',
              'echo "t_read0_ns = $&t_zero"',
              'echo "t_access_ns = $&t_access"',
              'echo "t_access_saq_ns = $&t_saq"',
              'echo "t_wl_sae_ns = $&t_wl_sae"',
              'echo "dv_read1_mv = $&dv_one_mv"',
              'echo "dv_read0_mv = $&dv_zero_mv"',
              'echo "dv_read_mv = $&dv_read_mv"',
              'echo "read_errors = $&read_errors"',
              "rusage time", ".endc", "", ".end"]
    return lines


# ==============================================================================
# column_puf
# ==============================================================================
def puf_cycles(schedule, challenge, row_names, stored):
    """Reset, write, load and evaluate one challenge.

    Only the active rows are written, one a cycle, and only where they do not
    hold their fill value yet. The write driver cannot flip several cells at
    once, and the inactive rows bear on the contention by leakage alone. An
    evaluation writes its outcome into every row that fired, so those rows
    hold no known value afterwards and are written again when next active.
    """
    active = [i for i, c in enumerate(challenge) if c < 2]
    writes = [i for i in active if stored[i] != challenge[i]]
    text = "".join(str(c) for c in challenge)
    if not writes:
        schedule.add("accumulator reset", acc_rstb=0)
    for k, row in enumerate(writes):
        reset = {"acc_rstb": 0} if k == 0 else {}
        fill = challenge[row]
        schedule.add(f"write {fill} to row {row}" + (", accumulator reset" if reset else ""),
                     we=1, d=fill, **{row_names[row]: 1}, **reset)
        stored[row] = fill
    schedule.add(f"load {rows_text(active)}", acc_load=1, **{row_names[i]: 1 for i in active})
    for row in active:
        stored[row] = None
    return schedule.add(f"evaluate challenge {text}", TICK_SENSE_NS, eval=1)


def column_puf(scale):
    challenges = [list(c) for c in draw(4, 4, PUF_SEED)]
    fired = sorted({i for c in challenges for i, v in enumerate(c) if v < 2})
    rows = {i: f"sel{i}" for i in fired}
    stored = [c & 1 for c in challenges[0]]
    initial = list(stored)
    schedule = Schedule(list(rows.values()) + ["re", "we", "eval", "acc_load", "acc_rstb", "d"])
    evaluations = [puf_cycles(schedule, c, rows, stored) for c in challenges]

    lines = header("column_puf: bitline contention under unbiased four-row challenges")
    lines += [f"* Challenges: bitline.challenges.draw(4, 4, {PUF_SEED}), row 0 first.",
              "* Every cell starts with the first challenge's fill value. A row that fires",
              "* in no challenge has its wordline tied low and no row gate. Kit buffers stand",
              "* in for the row accumulators, whose levels change only in cycles that do not",
              "* evaluate. The column heads the netlist, so its dies do not depend on the",
              "* rows that fire.", ""]
    lines += schedule.table() + supplies()
    lines += title("Circuit") + column_instance([f"wl{i}" if i in rows else "0" for i in range(16)])
    lines += ["Xcontrol clk re we eval pchb wlen wen sae rdwr vdd 0 control"]
    for i in fired:
        lines.append(f"Xrow{i:<2d} sel{i:<2d} acc{i:<2d} eval rdwr wlen wl{i:<2d} vdd 0 wl_gate")
        lines.append(f"Cother_wl{i:<2d} wl{i:<2d} 0 {OTHER_COLUMNS_LOAD['wl']}")
    lines += q_load("q")
    lines += gate_sideloads(len(fired))
    lines += [""] + title("Initial cell states")
    for i, bit in enumerate(initial):
        lines.append(f".ic v(xcol.xcell{i}.q)={level(bit)} v(xcol.xcell{i}.qb)={level(1 - bit)}")
    lines += [""] + title("Stimulus") + schedule.drivers(undriven=("acc_load", "acc_rstb"))
    lines += schedule.accumulators(rows.values()) + [""]
    lines += schedule.step_control(scale)

    first_rows = [next(i for i, c in enumerate(ch) if c in (0, 1)) for ch in challenges]
    saved = " ".join(f"v(wl{i})" for i in sorted(set(first_rows)))
    lines += [f".save {saved} v(sae) v(q) v(vdd) v(xcol.bl) v(xcol.blb)",
              "+ v(xcol.xsense.sense_bl) v(xcol.xsense.sense_blb)", "",
              ".control",
              schedule.tran(scale),
              "meas tran vsup find v(vdd) at=1n",
              "let half = vsup / 2",
              "let split = v(xcol.bl) - v(xcol.blb)",
              "let latch = v(xcol.xsense.sense_bl) - v(xcol.xsense.sense_blb)",
              "",
              "* evaluations: start of the cycle, first active row, q sample time",
              "compose cycle_ns values " + " ".join(f"{change(c):g}" for c in evaluations),
              "compose first_row values " + " ".join(str(r) for r in first_rows),
              "compose sample_ns values " + " ".join(f"{rise(c) + SAMPLE_NS:g}" for c in evaluations),
              "let resolved = 0",
              "let t_wl_sae = 0",
              "let n = 0",
              "while n < length(cycle_ns)",
              "  let td = cycle_ns[n] * 1e-9",
              "  let ts = sample_ns[n] * 1e-9",
              "  let row = first_row[n]",
              "  meas tran t_wl when v(wl$&row)=$&half rise=1 td=$&td",
              "  meas tran t_sae when v(sae)=$&half rise=1 td=$&td",
              "  meas tran dv find split at=$&t_sae",
              "  meas tran dlatch find latch at=$&t_sae",
              "  meas tran latch_bl find v(xcol.xsense.sense_bl) at=$&t_sae",
              "  meas tran latch_blb find v(xcol.xsense.sense_blb) at=$&t_sae",
              "  meas tran q_level find v(q) at=$&ts",
              "  let t_wl_sae = max(t_wl_sae, (t_sae - t_wl) * 1e9)",
              "  let resolved = resolved + (abs(dv) ge 0.04)",
              "  let dv_mv = dv * 1000",
              "  let latch_mv = dlatch * 1000",
              "  let bit = q_level gt half",
              '  echo "dv_mv_$&n = $&dv_mv"',
              '  echo "latch_mv_$&n = $&latch_mv"',
              '  echo "latch_bl_v_$&n = $&latch_bl"',
              '  echo "latch_blb_v_$&n = $&latch_blb"',
              '  echo "response_$&n = $&bit"',
              "  let n = n + 1",
              "end",
              "let dv_ok_frac = resolved / length(cycle_ns)",
              'echo "dv_ok_frac = $&dv_ok_frac"',
              'echo "t_wl_sae_ns = $&t_wl_sae"',
              "rusage time", ".endc", "", ".end"]
    return lines


# ==============================================================================
# array and array_puf
# ==============================================================================
def word_bits(word):
    return [(word >> j) & 1 for j in range(16)]


def bits_word(bits):
    return sum(bit << j for j, bit in enumerate(bits))


def checker(row, inverse):
    return [((row + j) & 1) ^ inverse for j in range(16)]


def address(row):
    return {f"a{b}": (row >> b) & 1 for b in range(4)}


def data(bits):
    return {f"d{j}": bits[j] for j in range(16)}


def macro_inputs():
    names = [f"a{b}" for b in range(4)] + ["re", "we", "eval", "acc_load", "acc_rstb"]
    return names + [f"d{j}" for j in range(16)]


def macro(clock="clk"):
    lines = title("Macro") + [
        ".include cells/sram16x16.spice",
        f"Xdut {clock} a0 a1 a2 a3 re we eval acc_load acc_rstb",
        "+ " + " ".join(f"d{j}" for j in range(16)),
        "+ " + " ".join(f"q{j}" for j in range(16)),
        "+ vdd 0 sram16x16"]
    for j in range(16):
        lines += q_load(f"q{j}")
    return lines + [""]


def read_checks(reads, counter, label="read"):
    """Control lines comparing q with the expected word of every read.

    Each word read is printed as LABEL_word_N, N counting the reads from 0.
    """
    # compose makes a scalar of a single value, which cannot be indexed
    values = reads if len(reads) > 1 else reads * 2
    return ["* reads: q sample time and the word expected",
            f"compose {label}_ns values " + " ".join(f"{rise(c) + SAMPLE_NS:g}" for c, _ in values),
            f"compose {label}_expected values " + " ".join(str(bits_word(b)) for _, b in values),
            f"let n = {len(values) - len(reads)}",
            f"while n < length({label}_ns)",
            f"  let ts = {label}_ns[n] * 1e-9",
            f"  let word = {label}_expected[n]",
            "  let word_read = 0",
            "  foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15",
            "    meas tran q_level find v(q$j) at=$&ts",
            "    let expected = floor(word / 2^$j) % 2",
            f"    let {counter} = {counter} + ((q_level gt half) ne expected)",
            "    let word_read = word_read + (q_level gt half) * 2^$j",
            "  end",
            f"  let index = n - {len(values) - len(reads)}",
            f'  echo "{label}_word_$&index = $&word_read"',
            "  let n = n + 1",
            "end", ""]


def array(scale):
    schedule = Schedule(macro_inputs())
    reads = []
    for inverse in (0, 1):
        name = "inverse" if inverse else "checkerboard"
        for row in range(16):
            bits = checker(row, inverse)
            reset = {"acc_rstb": 0} if row == 0 and not inverse else {}
            schedule.add(f"write row {row:2d}, {name} 0x{bits_word(bits):04X}"
                         + (", accumulator reset" if reset else ""),
                         we=1, **address(row), **data(bits), **reset)
        for row in range(16):
            bits = checker(row, inverse)
            cycle = schedule.add(f"read row {row:2d}, expect 0x{bits_word(bits):04X}",
                                 re=1, **address(row))
            reads.append((cycle, bits))
    power_from = reads[-12][0]
    timed_read = reads[15][0]

    lines = header("array: whole macro at 50 MHz, checkerboard and its inverse, read power")
    lines += ["* Row 15 is written and row 0 read in the next cycle, in both patterns.",
              f"* Read power is averaged over the eight back-to-back reads from cycle {power_from}.", ""]
    lines += schedule.table() + supplies() + macro()
    lines += title("Stimulus") + schedule.drivers() + [""]
    lines += schedule.step_control(scale, edges=True)
    lines += [".save " + " ".join(f"v(q{j})" for j in range(16)) + " v(vdd) i(Vdd) v(clk)",
              "+ " + " ".join(f"v(xdut.wl{i})" for i in range(16)),
              "+ " + " ".join(f"v(xdut.xcol{j}.saq)" for j in range(8)),
              "+ " + " ".join(f"v(xdut.xcol{j}.saq)" for j in range(8, 16)),
              "+ " + " ".join(f"v(xdut.xcol{j}.saqb)" for j in range(8)),
              "+ " + " ".join(f"v(xdut.xcol{j}.saqb)" for j in range(8, 16)),
              "+ v(xdut.sae) v(xdut.wen) v(xdut.pchb)", "",
              ".control",
              schedule.tran(scale),
              "meas tran vsup find v(vdd) at=1n",
              "let half = vsup / 2",
              "let bit_errors = 0", ""]
    lines += read_checks(reads, "bit_errors")
    t0 = rise(power_from)
    t1 = t0 + 8 * PERIOD_NS
    lines += ["* read power over eight back-to-back reads",
              f"meas tran i_read avg i(Vdd) from={t0:g}n to={t1:g}n",
              "let p_read_mw = -i_read * vsup * 1000", "",
              f"* Access of the read of row 15 in cycle {timed_read}, which follows a read of",
              "* the inverse word, so every q switches. The worst column at q and at saq.",
              f"meas tran clk_read when v(clk)=$&half rise=1 td={change(timed_read):g}n",
              f"meas tran wl_read when v(xdut.wl15)=$&half rise=1 td={change(timed_read):g}n",
              f"meas tran sae_read when v(xdut.sae)=$&half rise=1 td={change(timed_read):g}n",
              "let t_wl_sae = (sae_read - wl_read) * 1e9",
              "let t_access = 0",
              "let t_access_saq = 0",
              "let t_clk_q = 0",
              "foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15",
              f"  meas tran q_edge when v(q$j)=$&half cross=1 td={change(timed_read):g}n",
              "  let sense_out = v(xdut.xcol{$j}.saq) + v(xdut.xcol{$j}.saqb)",
              f"  meas tran saq_edge when sense_out=$&half rise=1 td={change(timed_read):g}n",
              "  let t_access = max(t_access, (q_edge - wl_read) * 1e9)",
              "  let t_access_saq = max(t_access_saq, (saq_edge - wl_read) * 1e9)",
              "  let t_clk_q = max(t_clk_q, (q_edge - clk_read) * 1e9)",
              "end", ""] + schedule.edge_checks() + [
              'echo "bit_errors = $&bit_errors"',
              'echo "p_read_mw = $&p_read_mw"',
              'echo "t_wl_sae_ns = $&t_wl_sae"',
              'echo "t_access_ns = $&t_access"',
              'echo "t_access_saq_ns = $&t_access_saq"',
              'echo "t_clk_q_ns = $&t_clk_q"',
              "rusage time", ".endc", "", ".end"]
    return lines


# ---- Test-mode sequencer -------------------------------------------------------
# Cycles of the sequencer's RTL, counted from the cycle in which the bench
# pulses start. The deck judges the evaluation, tdo and done at these cycles,
# so a sequencer with other timing fails the bench rather than passing it.
COSIM_VVP = "$ROOT/build/cosim/array_puf.vvp"
START_CYCLE = 3          # reset in cycle 0, then two cycles of reset synchronizer
BRIDGE_DELAY = "1p"
BRIDGE_EDGE = "100p"
# The macro's clock pin: control's 0.42/0.84 clock inverter (1.9 fF) and the
# 0.42/0.42 gate of each wl_driver's clock NAND (1.3 fF, 16 of them) by the
# gate capacitances per um above, and about 17 fF of wire along the rows.
SEQUENCER_CLOCK_LOAD = "40f"
XSPICE_TRTOL = 7         # ngspice's default trtol

# The harness packs the macro inputs into its output vector in this order,
# most significant bit first, as d_cosim lists its nodes.
MACRO_WORD = ["acc_rstb", "acc_load", "eval", "we", "re", "a3", "a2", "a1", "a0"] \
    + [f"d{j}" for j in range(15, -1, -1)]


def sequencer_cycles(schedule, challenge):
    """The cycles that the sequencer drives, from reset to done."""
    schedule.add("sequencer in reset")
    while len(schedule.cycles) < START_CYCLE:
        schedule.add("reset synchronizer")
    schedule.add("start")
    shifts = []
    for k, bit in enumerate(to_bits(challenge)):
        row, part = divmod(k, 2)
        shifts.append(schedule.add(f"shift in {bit}, row {row:2d} {'fill' if part else 'off'} bit"
                                   + (", accumulator reset" if k == 0 else "")))
    for row, c in enumerate(challenge):
        schedule.add(f"sequencer writes row {row:2d} with {c & 1}s" + (" and loads it" if c < 2 else ""),
                     access=("write", row))
    first_active = next(row for row, c in enumerate(challenge) if c < 2)
    evaluation = schedule.add("sequencer evaluates", TICK_SENSE_NS, access=("eval", first_active))
    serial = []
    for j in range(16):
        note = f"column {j:2d} on tdo"
        if j == 0:
            note = "sequencer takes q on the falling edge, " + note
        serial.append(schedule.add(note + (", done" if j == 15 else "")))
    return evaluation, serial, shifts


def macro_word(levels):
    return sum(levels[name] << k for k, name in enumerate(reversed(MACRO_WORD)))


def continued(words, width=88):
    lines, line = [], "+"
    for word in words:
        if len(line) + len(word) + 1 > width and line != "+":
            lines.append(line)
            line = "+"
        line += " " + word
    return lines + [line]


def sequencer_rtl(challenge, bench_levels):
    """d_cosim running the harness and sequencer in Icarus, with its bridges and buffers."""
    arguments = [COSIM_VVP, f"+challenge={format_challenge(challenge)}", f"+start={START_CYCLE}",
                 f"+cycles={len(bench_levels)}"]
    arguments += [f"+cycle{k}={macro_word(levels):07x}" for k, levels in enumerate(bench_levels)]
    inputs = ["clk"] + [f"q{j}" for j in range(15, -1, -1)]
    outputs = ["done", "tdo"] + MACRO_WORD
    digital = [f"{name}_bit" for name in outputs]
    lines = title("Sequencer in Icarus") + [
        "* XSPICE bridges and d_cosim default to 1 ns delays. They are set to 1 ps so that",
        "* the macro inputs follow the falling clk edge as closely as the PWL drivers of the",
        "* other benches, with the same 100 ps edges into the kit's buffers.",
        ".model sequencer_rtl d_cosim simulation=\"ivlng\" delay=" + BRIDGE_DELAY,
        "+ sim_args=["]
    lines += continued(f'"{argument}"' for argument in arguments)
    lines += ["+ ]",
              f".model to_rtl adc_bridge in_low={{vdd/2}} in_high={{vdd/2}}"
              f" rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY}",
              f".model from_rtl dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}}"
              f" t_rise={BRIDGE_EDGE} t_fall={BRIDGE_EDGE}", "",
              "Ato_rtl ["]
    lines += continued(inputs) + ["+ ] ["] + continued(f"{name}_bit" for name in inputs) + ["+ ] to_rtl"]
    lines += ["Artl ["] + continued(f"{name}_bit" for name in inputs) + ["+ ] ["]
    lines += continued(digital) + ["+ ] sequencer_rtl"]
    lines += ["Afrom_rtl ["] + continued(digital) + ["+ ] ["]
    lines += continued(["done", "tdo"] + [f"src_{name}" for name in MACRO_WORD]) + ["+ ] from_rtl", ""]
    lines += ["* The macro inputs pass through the kit's buffers, as in every bench"]
    lines += [f"Xin_{name} src_{name} 0 0 vbench vbench {name} sky130_fd_sc_hd__buf_2"
              for name in macro_inputs()]
    return lines + [""]


def held_text(cycles):
    """Cycle ranges, as "4 to 35 and 53 to 68"."""
    cycles, spans = sorted(cycles), []
    for cycle in cycles:
        if spans and cycle == spans[-1][1] + 1:
            spans[-1][1] = cycle
        else:
            spans.append([cycle, cycle])
    texts = [f"{a} to {b}" if b > a else f"{a}" for a, b in spans]
    return "cycles " + (", ".join(texts[:-1]) + " and " + texts[-1] if len(texts) > 1 else texts[0])


def array_puf(scale):
    challenge = list(draw(4, 1, ARRAY_SEED)[0])
    schedule = Schedule(macro_inputs())
    reads = []
    modes = []

    # the sequencer resets, writes and loads every row, and evaluates at once
    evaluation, serial, shifts = sequencer_cycles(schedule, challenge)
    # cycles in which the sequencer only shifts and the macro is not accessed
    held = set(shifts) | set(serial)
    first_own = len(schedule.cycles)
    fills = {row: [c & 1] * 16 for row, c in enumerate(challenge)}
    inactive = [row for row, c in enumerate(challenge) if c >= 2]
    active = [row for row, c in enumerate(challenge) if c < 2]

    # after done the bench drives the macro through the harness
    for row in inactive:
        cycle = schedule.add(f"read inactive row {row:2d}", re=1, **address(row))
        reads.append((cycle, fills[row]))

    # Two modes at once on an inactive row: re with we writes, eval with we
    # evaluates and writes nothing.
    spare = inactive[0]
    word = word_bits(0xC3A5)
    # One read checks both: the first cycle wrote 0xC3A5 and the second wrote nothing.
    schedule.add(f"read and write row {spare:2d} with 0xC3A5", re=1, we=1, **address(spare), **data(word))
    schedule.add(f"evaluate and write row {spare:2d} with 0x3C5A", TICK_SENSE_NS, access=("eval", active[0]),
                 eval=1, we=1, **address(spare), **data([1 - b for b in word]))
    cycle = schedule.add(f"read row {spare:2d}, expect 0xC3A5", re=1, **address(spare))
    modes.append((cycle, word))

    lines = header("array_puf: whole macro, one unbiased challenge through the test-mode sequencer")
    lines += [f"* Challenge: bitline.challenges.draw(4, 1, {ARRAY_SEED}), row 0 first: "
              + format_challenge(challenge),
              "* The sequencer's RTL runs in Icarus through d_cosim and drives the macro",
              f"* until done. The bench then drives it from cycle {first_own} on.",
              "* A PUF fault is a wordline in the wrong state at evaluation, an output off",
              "* the rails, a changed inactive row, an output against the sign of BL-BLB",
              "* at sae where that split is 100 mV or more, or a response bit on tdo that",
              "* differs from q after evaluation or comes without done on the last one.", ""]
    lines += schedule.table() + supplies() + macro(clock="mclk")
    lines += sequencer_rtl(challenge, schedule.cycles[first_own:])
    lines += title("Stimulus") + [
        "* The sequencer's clock runs every cycle. The macro's clock has the same",
        "* edges but stays low through the cycles that only shift the challenge in or",
        f"* the response out ({held_text(held)}). There the macro is not accessed,",
        "* its inputs hold but for acc_rstb, which clears the accumulators in the first",
        "* shift cycle without the clock, and nothing is judged; the reset and start",
        "* cycles still clock it idle. Cseq_clk stands for the macro's clock pin on the",
        "* sequencer's clock (control's clock buffer and 16 wl_driver gates, 25 fF,",
        "* and wire), so that the sequencer sees the edge the macro sees."]
    lines += driver("clk", pwl_clock(len(schedule.cycles))) + [f"Cseq_clk clk 0 {SEQUENCER_CLOCK_LOAD}"]
    lines += driver("mclk", pwl_clock(len(schedule.cycles), held)) + [""]
    lines += schedule.step_control(scale, edges=True)

    saved = [f"v(q{j})" for j in range(16)] + [f"v(xdut.wl{i})" for i in range(16)]
    saved += [f"v(xdut.xcol{j}.bl) v(xdut.xcol{j}.blb)" for j in range(16)]
    lines += [".save " + " ".join(saved[:16]), "+ " + " ".join(saved[16:32]),
              "+ " + " ".join(saved[32:40]), "+ " + " ".join(saved[40:]),
              "+ v(xdut.sae) v(xdut.wen) v(xdut.pchb) v(tdo) v(done) v(vdd)", "",
              ".control",
              "* Any XSPICE device makes ngspice lower trtol from its default of 7 to 1 for",
              "* the whole circuit. Keep 7, so the step control is that of the other benches.",
              f"set xtrtol={XSPICE_TRTOL}",
              schedule.tran(scale),
              "meas tran vsup find v(vdd) at=1n",
              "let half = vsup / 2",
              "let high = 0.9 * vsup",
              "let low = 0.1 * vsup",
              "let puf_faults = 0",
              "let mode_errors = 0", ""]
    lines += read_checks(reads, "puf_faults")
    lines += read_checks(modes, "mode_errors", label="mode")

    window = f"from={rise(evaluation):g}n to={rise(evaluation) + EVAL_WINDOW_NS:g}n"
    active_word = sum(1 << row for row in active)
    lines += ["* wordlines at evaluation: the active rows high, every other row low",
              f"let active_rows = {active_word}",
              "foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15",
              f"  meas tran wl_peak max v(xdut.wl$i) {window}",
              "  let fires = floor(active_rows / 2^$i) % 2",
              "  let puf_faults = puf_faults + (fires and (wl_peak lt high)) + ((not fires) and (wl_peak gt low))",
              "end", "",
              "* done low before the last response bit and high with it",
              f"meas tran done_before find v(done) at={rise(serial[-2]) + SAMPLE_NS:g}n",
              f"meas tran done_last find v(done) at={rise(serial[-1]) + SAMPLE_NS:g}n",
              "let puf_faults = puf_faults + (done_before gt low) + (done_last lt high)", "",
              "* outputs at a rail, with the sign of BL-BLB at sae, and shifted out on tdo",
              "compose serial_ns values " + " ".join(f"{rise(c) + SAMPLE_NS:g}" for c in serial),
              f"meas tran t_sae when v(xdut.sae)=$&half rise=1 td={change(evaluation):g}n",
              f"let ts = {(rise(evaluation) + SAMPLE_NS) * 1e-9:g}",
              "let response = 0",
              "let response_tdo = 0",
              "foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15",
              "  let split = v(xdut.xcol{$j}.bl) - v(xdut.xcol{$j}.blb)",
              "  let t_serial = serial_ns[$j] * 1e-9",
              "  meas tran dv find split at=$&t_sae",
              "  meas tran out find v(q$j) at=$&ts",
              "  meas tran serial find v(tdo) at=$&t_serial",
              "  let puf_faults = puf_faults + ((out gt low) and (out lt high))",
              "  let puf_faults = puf_faults + ((dv ge 0.1) and (out lt half)) + ((dv le -0.1) and (out gt half))",
              "  let puf_faults = puf_faults + ((serial gt low) and (serial lt high)) + ((serial gt half) ne (out gt half))",
              "  let response = response + (out gt half) * 2^$j",
              "  let response_tdo = response_tdo + (serial gt half) * 2^$j",
              "  let dv_mv = dv * 1000",
              '  echo "dv_mv_$j = $&dv_mv"',
              "end",
              ""] + schedule.edge_checks() + [
              'echo "puf_faults = $&puf_faults"',
              'echo "mode_errors = $&mode_errors"',
              'echo "response = $&response"',
              'echo "response_tdo = $&response_tdo"',
              "rusage time", ".endc", "", ".end"]
    return lines


# ==============================================================================
# pulse_edges
# ==============================================================================
PULSE_EDGES = (("write", "wl", "fall"), ("write", "wen", "fall"), ("write", "pchb", "rise"),
               ("write", "pchb", "fall"), ("read", "wl", "fall"), ("read", "sae", "rise"),
               ("read", "pchb", "rise"), ("read", "pchb", "fall"))
EDGE_STEP_NS = 0.005


def pulse_edges(scale):
    """Pulse edges of a write and a read after clk rise, at a fine fixed step."""
    schedule = Schedule(macro_inputs())
    schedule.add("write row 15 with 0x5555, accumulator reset", we=1, acc_rstb=0, **address(15),
                 **data(checker(15, 0)))
    schedule.add("read row 0", re=1, **address(0))
    write = schedule.add("write row 0 with 0x5555", we=1, **address(0), **data(checker(1, 0)))
    read = schedule.add("read row 15", re=1, **address(15))
    lines = header("pulse_edges: pulse edges of a write and a read after clk rise")
    lines += schedule.table() + supplies() + macro()
    lines += title("Stimulus") + schedule.drivers() + [""]
    lines += [".save v(clk) v(xdut.wl0) v(xdut.wl15) v(xdut.wen) v(xdut.pchb) v(xdut.sae) v(vdd)", "",
              ".control",
              f"tran {EDGE_STEP_NS * scale:g}n {schedule.stop_ns():g}n 0 {EDGE_STEP_NS * scale:g}n",
              "meas tran vsup find v(vdd) at=1n",
              "let half = vsup / 2"]
    for mode, cycle, wordline in (("write", write, "xdut.wl0"), ("read", read, "xdut.wl15")):
        td = change(cycle)
        lines.append(f"meas tran clk_{mode} when v(clk)=$&half rise=1 td={td:g}n")
        for name, node, edge in [(n, w, e) for m, n, e in PULSE_EDGES if m == mode
                                 for w in [wordline if n == "wl" else f"xdut.{n}"]]:
            lines += [f"meas tran t_edge when v({node})=$&half {edge}=1 td={td:g}n",
                      f"let offset = (t_edge - clk_{mode}) * 1e9",
                      f'echo "{mode}_{name}_{edge}_ns = $&offset"']
    return lines + ["rusage time", ".endc", "", ".end"]


BENCHES = {"column_read": column_read, "column_puf": column_puf,
           "array": array, "array_puf": array_puf, "pulse_edges": pulse_edges}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--step-scale", type=float, default=1.0)
    parser.add_argument("--reltol", type=float, help="an .option reltol for the convergence record")
    parser.add_argument("--edge-lead", type=float, help="ns a step window opens before its edge, for records "
                        "whose edges come earlier than at the sign-off corners")
    parser.add_argument("--out", type=Path, default=ROOT / "benches")
    args = parser.parse_args()
    if args.edge_lead is not None:
        global EDGE_LEAD_NS
        EDGE_LEAD_NS = args.edge_lead
    args.out.mkdir(parents=True, exist_ok=True)
    for name, build in BENCHES.items():
        lines = build(args.step_scale)
        if args.reltol:
            lines.insert(lines.index(".control"), f".option reltol={args.reltol:g}")
        path = args.out / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n")
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
