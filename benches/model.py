#!/usr/bin/env python3
# ==============================================================================
# model.py  model bench: block runs, the column model, its figures
# ==============================================================================
"""Run the model bench at one corner and sample, as signoff calls it.

The block runs are decks of this bench's own, written into $SIGNOFF_DIR and
run there in one ngspice session each, which keeps each deck's mismatch over
its supply and temperature conditions. Figures go to stdout as
"name = value".
"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import make_benches as mb                      # noqa: E402
import model_sense                             # noqa: E402
from bitline import modelfigures as mf         # noqa: E402
from bitline.capsym import read_capacitance    # noqa: E402
from bitline.challenges import draw            # noqa: E402

# ---- Conditions --------------------------------------------------------------
# The reference first. Every process corner's own supply and temperature is
# one of these five.
CONDITIONS = (("ref", 1.8, 27), ("v162_t0", 1.62, 0), ("v162_t85", 1.62, 85),
              ("v198_t0", 1.98, 0), ("v198_t85", 1.98, 85))

# ---- Dies and challenges ------------------------------------------------------
DIES = 4                  # model dies of 16 columns, for the BER and hd_frac
COMPARED = 6              # compared columns in the die deck, each its own die
COLUMNS = 16
ROWS = 16
FAR_ROW = 15
PARTITION_SEED = 7        # four disjoint four-row challenges over all 16 rows
MODEL_SEED = 11           # model-only challenges: draw(4, 200, 11)
MODEL_COUNT = 200
# The bench fails where its decisions are no better than a coin's, which
# unrelated dies or a sign slip would give, and with fewer resolved transistor
# decisions than it needs; the row model_agreement judges the share itself.
AGREEMENT_MIN = 0.65
JUDGED_MIN = 24
COMPARISON_AT_REFERENCE = "v162_t0"

# ---- Fixtures -----------------------------------------------------------------
INJECT_A = 1e-6           # charge injection on the nominal columns
INJECT_DROP_V = 0.15      # injection stops once the common mode fell this far
CAP_SINK_A = 5e-6         # known current on the capacitance column
CAP_WINDOW_NS = (4.5, 5.5)
GAIN_LINEAR_SHARE = 0.5   # of VDD / 2: larger splits at sae compress the gain
# The drawn column's even and odd rows differ slightly, so that a challenge whose
# 0s and 1s sit on rows of unequal parity splits a nominal column by hundreds of
# millivolts at sae. The gain is taken on one 0 and one 1 in each of two
# mirrored row pairs.
GAIN_CHALLENGE = (2, 2, 2, 2, 0, 1, 2, 2, 2, 2, 1, 0, 2, 2, 2, 2)

KIT_CELLS = ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_8")

NGSPICE_INIT = "set ngbehavior=hsa\nset num_threads=1\n"


def fail(message):
    print(f"model bench: {message}", file=sys.stderr)
    sys.exit(1)


# ==============================================================================
# Environment
# ==============================================================================
class Run:
    def __init__(self):
        try:
            self.dir = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            fail(f"{missing} is not set; the bench runs under signoff")
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        text = self.header.read_text()
        self.mismatch = re.search(r"^\.param MC_MM_SWITCH=1\s*$", text, re.M) is not None
        if not self.mismatch:
            fail("the model rows run on mismatch samples only; this run has none")
        own = [name for name, vdd, temp in CONDITIONS
               if abs(vdd - self.vdd) < 1e-6 and abs(temp - self.temp) < 1e-6]
        if not own:
            fail(f"corner at {self.vdd} V {self.temp} C is none of the five conditions")
        self.own = own[0]
        # Without mismatch no random draw reaches a device, so the nominal
        # header carries no seed and is the same for every sample of a corner.
        self.nominal_header = self.dir / "header_nominal.spice"
        nominal = re.sub(r"^\.param MC_MM_SWITCH=1", ".param MC_MM_SWITCH=0", text, flags=re.M)
        self.nominal_header.write_text(re.sub(r"^(\.option.*?)\s+seed=\S+", r"\1", nominal, flags=re.M))
        # KLU breaks .noise, so the noise deck takes the default solver
        self.noise_header = self.dir / "header_noise.spice"
        noise = re.sub(r"^(\.option.*?)\s+klu\b", r"\1", self.nominal_header.read_text(), flags=re.M)
        self.noise_header.write_text(re.sub(r"^\.option\s*\n", "", noise, flags=re.M))
        (self.dir / ".spiceinit").write_text(NGSPICE_INIT)
        caps = read_capacitance(self.netlist)
        if "bl" not in caps or "blb" not in caps:
            fail("no bl or blb capacitance in the extracted column")
        self.c_bl, self.c_blb = caps["bl"], caps["blb"]
        # the sense decks carry the drawn column's wiring on the amplifier's nets
        nets = {"sense_bl": "xsense_sense_bl", "sense_blb": "xsense_sense_blb", "sae_b": "xsense_sae_b",
                "q": "saq", "qb": "saqb"}
        nets.update(model_sense.STAGE_WIRING)
        missing = [net for net in nets.values() if net not in caps]
        if missing:
            fail(f"no capacitance on {', '.join(missing)} in the extracted column")
        self.sense_wiring = {key: caps[net] for key, net in nets.items()}
        self.kit_cells = self.dir / "kit_cells.spice"
        self.kit_cells.write_text(kit_subcircuits(KIT_CELLS))
        self.cpu = {}

    def cell_seed(self, die):
        """Seed of a die's cell deck: each die's deck has the same netlist."""
        return 1000 * (int(self.seed) if self.seed else 0) + 100 + die

    def ngspice(self, name, lines, records=True):
        """Run a deck in this run's folder."""
        deck = self.dir / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        log = self.dir / f"{name}.log"
        stdout, stderr, returncode = self._simulate(name, deck)
        log.write_text(stdout + "\n---- stderr ----\n" + stderr)
        bad = [line for line in (stdout + "\n" + stderr).splitlines()
               if re.search(r"\berror\b|failed|interrupted|no such vector|timestep too small", line, re.I)
               and "gmin" not in line.lower()]
        if returncode != 0 or bad:
            fail(f"{name}.sp failed: " + (bad[0] if bad else f"exit {returncode}"))
        return parse_records(stdout, name) if records else stdout

    def _simulate(self, name, deck):
        before = os.times()
        # notes on stderr would otherwise land inside the echoed figure lines
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.dir,
                                stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
        after = os.times()
        self.cpu[name] = after.children_user - before.children_user + after.children_system - before.children_system
        return result.stdout, result.stderr, result.returncode


def kit_subcircuits(names):
    """The kit's own netlists of the named standard cells."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / \
        "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not library.is_file():
        fail(f"no standard-cell netlist at {library}")
    found, keep, lines = set(), False, []
    for line in library.read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"] and words[1] in names:
            keep = True
            found.add(words[1])
        if keep:
            lines.append(line)
        if keep and words[:1] == [".ends"]:
            keep = False
    if found != set(names):
        fail(f"kit cells missing: {sorted(set(names) - found)}")
    return "\n".join(lines) + "\n"


def parse_records(text, name):
    """Lines "@ KIND KEY... = VALUE" that the decks echo."""
    records = {}
    for line in text.splitlines():
        if not line.startswith("@ "):
            continue
        match = re.match(r"^@ (.+?) = (\S+)\s*$", line)
        if not match:
            fail(f"{name}: unparsed line {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            fail(f"{name}: unparsed value in {line!r}")
        if not math.isfinite(value):
            fail(f"{name}: {match.group(1)} is {value}")
        records[tuple(match.group(1).split())] = value
    if not records:
        fail(f"{name}: no figure in the log")
    return records


def deck_start(run, text, header):
    return [f"* {text}", f".include {header}", f".include {run.netlist}", f".include {run.kit_cells}", ""]


def set_condition(vdd, temp):
    """Supplies by alter and the temperature by option: a reset would reload the deck."""
    return [f"alter vdd = {vdd}", f"alter vbench = {vdd}", f"option temp={temp}"]


def supply_scaled(lines):
    """Sources that follow the supply, so that alter on Vdd and Vbench sets a
    condition. A PWL at {vdd} becomes a 0-1 shape scaled by a linear
    controlled source, whose gain each "alter vdd" line also sets; a B-source
    in its place sends every operating point through source stepping."""
    out, scaled = [], []
    for line in lines:
        words = line.split()
        if not line.startswith("V") or "{vdd}" not in line:
            out.append(line)
            continue
        name, node = words[0], words[1]
        if words[3] == "{vdd}" and len(words) == 4:
            if name.lower() in ("vdd", "vbench"):
                out.append(f"{name} {node} 0 1.8")
            else:
                out.append(f"E{name[1:]} {node} 0 vdd 0 1")
            continue
        rest = line.split(None, 3)[3]
        if not rest.lower().startswith("pwl("):
            fail(f"can't scale {line!r}")
        out.append(f"{name} shape_{node} 0 {rest.replace('{vdd}', '1')}")
        out.append(f"E{name[1:]} {node} 0 shape_{node} 0 1.8")
        scaled.append(f"e{name[1:]}".lower())
    final = []
    for line in out:
        final.append(line)
        match = re.match(r"^alter vdd = (\S+)$", line)
        if match:
            final += [f"alter @{source}[gain] = {match.group(1)}" for source in scaled]
    return final


def get(records, *key):
    try:
        return records[tuple(str(k) for k in key)]
    except KeyError:
        fail(f"missing figure {' '.join(str(k) for k in key)}")


# ==============================================================================
# Challenges
# ==============================================================================
def partition_challenges(seed=PARTITION_SEED):
    """Four unbiased four-row challenges whose rows cover the array once.

    Each row is then filled once, from the initial state, so the die deck
    needs only a reset, a load and an evaluation for each. An inactive row
    keeps what it holds, which bears on the contention by leakage alone.
    """
    rng = np.random.default_rng(seed)
    order = rng.permutation(ROWS)
    challenges = []
    for k in range(4):
        rows = sorted(int(r) for r in order[4 * k:4 * k + 4])
        fills = rng.permutation([0, 0, 1, 1])
        challenge = [2] * ROWS
        for row, bit in zip(rows, fills):
            challenge[row] = int(bit)
        challenges.append(challenge)
    return challenges


def active(challenge):
    return [i for i, c in enumerate(challenge) if c < 2]


# ==============================================================================
# Shared circuit pieces
# ==============================================================================
def column_instances(columns, rows):
    """The columns alone, without their output loads.

    The kit draws each device's mismatch in netlist order, so columns that
    head a netlist carry the same dies in every deck that starts with these
    lines under the same seed.
    """
    lines = mb.title("Columns")
    for name in columns:
        wordlines = [f"wl{i}" if i in rows else "0" for i in range(ROWS)]
        lines += [f"{name} {' '.join(wordlines)}", f"+ pchb wen sae d q_{name} vdd 0 column"]
    return lines + [""]


def periphery(columns, accumulators, columns_first=False):
    """Control, row gates and the loads of the columns and rows left out.

    accumulators maps each row that has a gate to the PWL of its
    accumulator's level. No row holds a flip-flop, so clk carries the load
    of all 16 rows.
    """
    rows = sorted(accumulators)
    share = (COLUMNS - len(columns)) / (COLUMNS - 1)
    lines = column_instances(columns, rows) if columns_first else []
    lines += mb.title("Periphery") + ["Xcontrol clk re we eval pchb wlen wen sae rdwr vdd 0 control"]
    for i in rows:
        lines += mb.accumulator(f"acc{i}", accumulators[i])
        lines.append(f"Xrow{i:<2d} sel{i:<2d} acc{i:<2d} eval rdwr wlen wl{i:<2d} vdd 0 wl_gate")
        lines.append(f"Cother_wl{i:<2d} wl{i:<2d} 0 {scaled(mb.OTHER_COLUMNS_LOAD['wl'], share)}")
    for net, cap in mb.OTHER_COLUMNS_LOAD.items():
        if net != "wl":
            lines.append(f"Cother_{net} {net} 0 {scaled(cap, share)}")
    lines.append(f"Cother_clk clk 0 {scaled(mb.OTHER_ROWS_LOAD, ROWS / (ROWS - 1))}")
    rows_share = (ROWS - len(rows)) / (ROWS - 1)
    for net in mb.GATE_INPUTS:
        lines.append(f"Cother_{net} {net} 0 {scaled(mb.OTHER_ROWS_LOAD, rows_share)}")
    if not columns_first:
        lines += [""] + column_instances(columns, rows)[:-1]
    lines += [""] + mb.title("Output loads")
    for name in columns:
        lines += mb.q_load(f"q_{name}")
    return lines + [""]


def scaled(cap, share):
    return f"{max(float(cap.rstrip('f')) * share, 1e-3):.4g}f"


def accumulator_level(spans):
    """PWL of an accumulator's level, set and cleared at the given times (ns).

    Each span is (set, clear), with clear None for a level that stays set.
    """
    points = [(0.0, 0)]
    for on, off in spans:
        if on < points[-1][0] + mb.EDGE_NS:
            raise ValueError(f"accumulator set at {on:g} ns, before its last change")
        points += [(on, 0), (on + mb.EDGE_NS, 1)]
        if off is not None:
            if off < on + mb.EDGE_NS:
                raise ValueError(f"accumulator cleared at {off:g} ns, before it was set")
            points += [(off, 1), (off + mb.EDGE_NS, 0)]
    return " ".join(f"{t:g}n {mb.level(v)}" for t, v in points)


def initial_cells(columns, fills):
    lines = mb.title("Initial cell states")
    for name in columns:
        for i, bit in enumerate(fills):
            lines.append(f".ic v({name}.xcell{i}_q)={mb.level(bit)} v({name}.xcell{i}_qb)={mb.level(1 - bit)}")
    return lines + [""]


def save_lines(saved):
    return [".save " + " ".join(saved[:8])] + ["+ " + " ".join(saved[k:k + 8]) for k in range(8, len(saved), 8)]


# ==============================================================================
# Nominal path: timing, trip level, bitline capacitance, regeneration gain
# ==============================================================================
def smooth_step(expression):
    return f"(0.5 + 0.5 * tanh(({expression}) / 0.02))"


def nominal_deck(run, challenge):
    rows = active(challenge)
    path_rows = sorted(set(rows) | {FAR_ROW})
    names = {i: f"sel{i}" for i in path_rows}
    schedule = mb.Schedule(list(names.values()) + ["re", "we", "eval", "d"])
    read = schedule.add("read row 15, accumulator reset", mb.TICK_SENSE_NS, re=1, **{names[FAR_ROW]: 1})
    load = schedule.add(f"load {mb.rows_text(rows)}", **{names[i]: 1 for i in rows})
    evaluation = schedule.add("evaluate challenge " + "".join(map(str, challenge)), mb.TICK_SENSE_NS, eval=1)
    accumulators = {i: accumulator_level([(mb.rise(load), None)] if i in rows else []) for i in path_rows}

    columns = ["xplus", "xzero", "xminus"]
    first = rows[0]
    fills = [c & 1 for c in challenge]
    fills[FAR_ROW] = 1
    common = "(V(xzero.bl) + V(xzero.blb)) / 2"
    window = smooth_step(f"V(wl{first}) - V(vdd) / 2") + " * " + smooth_step(f"{common} - V(vdd) + {INJECT_DROP_V}")
    lines = deck_start(run, "model: nominal path, timing, trip level, capacitance and gain", run.nominal_header)
    lines += schedule.table() + mb.supplies() + periphery(columns, accumulators)
    lines += initial_cells(columns, fills)
    lines += mb.title("Charge injection") + [
        "* Equal charges into BL of xplus and into BLB of xminus while the wordline",
        "* rises, ending long before the cells' trip level. The two columns' splits",
        "* differ by the regenerated injection alone.",
        f"Binjp 0 injp I = {INJECT_A:g} * {window}", "Vinjp injp xplus.bl 0",
        f"Binjm 0 injm I = {INJECT_A:g} * {window}", "Vinjm injm xminus.blb 0", ""]
    lines += mb.title("Capacitance column") + [
        "* Precharge released at 3 ns with every wordline low, then a known current",
        "* discharges BL; the slope gives its whole capacitance.",
        "Xcap 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0", "+ pchb_cap 0 0 0 q_cap vdd 0 column"]
    lines += mb.q_load("q_cap")
    lines += mb.driver("pchb_cap", "0 0 3n 0 3.1n {vdd}")
    lines += [f"Icap xcap.bl 0 pwl(0 0 4n 0 4.05n {CAP_SINK_A:g} 6n {CAP_SINK_A:g} 6.05n 0)", ""]
    lines += mb.title("Trip level of a cell") + [
        "* The cell holds 1 and its BL is ramped down with WL high; the trip level",
        "* is the BL level at which q and qb cross.",
        "Xtrip tbl tblb twl vdd 0 bitcell",
        "Vtwl  twl  0 {vdd}",
        "Vtbl  tbl  0 pwl(0 {vdd} 1.5n {vdd} 5.5n 0)",
        "Vtblb tblb 0 pwl(0 0 1n 0 1.05n {vdd})", ""]
    lines += mb.title("Stimulus") + schedule.drivers() + [""] + schedule.step_control(1.0)
    saved = ["v(clk)", f"v(wl{first})", f"v(wl{FAR_ROW})", "v(sae)", "v(vdd)", "v(tbl)", "v(xtrip.q)",
             "v(xtrip.qb)", "v(xcap.bl)", "i(vinjp)", "i(vinjm)"]
    saved += [f"v({name}.{node})" for name in columns for node in ("bl", "blb")]
    lines += save_lines(saved) + ["", ".control"]
    keys = ("v_trip", "t_clk", "t_wl", "t_sae", "t_trip", "plus_sae", "minus_sae", "q_plus",
            "q_minus", "common_sae", "own_sae", "t_wl_read", "t_sae_read", "split_read", "common_read", "v_early",
            "v_late")
    for name, vdd, temp in CONDITIONS:
        td_eval, td_read = mb.change(evaluation), mb.change(read)
        lines += set_condition(vdd, temp) + [schedule.tran(1.0)] + [
            "let half = v(vdd)[0] / 2",
            "let flip = v(xtrip.q) - v(xtrip.qb)",
            "meas tran v_trip find v(tbl) when flip=0 fall=1 td=1.5n",
            f"meas tran t_clk when v(clk)=$&half rise=1 td={td_eval:g}n",
            f"meas tran t_wl when v(wl{first})=$&half rise=1 td={td_eval:g}n",
            f"meas tran t_sae when v(sae)=$&half rise=1 td={td_eval:g}n",
            "let common = (v(xzero.bl) + v(xzero.blb)) / 2",
            "let own = v(xzero.bl) - v(xzero.blb)",
            "meas tran t_trip when common=$&v_trip fall=1 td=$&t_wl",
            "let plus = v(xplus.bl) - v(xplus.blb)",
            "let minus = v(xminus.bl) - v(xminus.blb)",
            "meas tran plus_sae find plus at=$&t_sae",
            "meas tran minus_sae find minus at=$&t_sae",
            f"meas tran q_plus integ i(vinjp) from={td_eval:g}n to={td_eval + 20:g}n",
            f"meas tran q_minus integ i(vinjm) from={td_eval:g}n to={td_eval + 20:g}n",
            "meas tran common_sae find common at=$&t_sae",
            "meas tran own_sae find own at=$&t_sae",
            f"meas tran t_wl_read when v(wl{FAR_ROW})=$&half rise=1 td={td_read:g}n",
            f"meas tran t_sae_read when v(sae)=$&half rise=1 td={td_read:g}n",
            "meas tran split_read find own at=$&t_sae_read",
            "meas tran common_read find common at=$&t_sae_read",
            f"meas tran v_early find v(xcap.bl) at={CAP_WINDOW_NS[0]:g}n",
            f"meas tran v_late find v(xcap.bl) at={CAP_WINDOW_NS[1]:g}n"]
        lines += [f'echo "@ {name} {key} = $&{key}"' for key in keys]
        lines.append("destroy all")
    lines += ["rusage time", ".endc", ".end"]
    return supply_scaled(lines)


def nominal_figures(records):
    figures = {}
    for name, vdd, _ in CONDITIONS:
        v = {key: get(records, name, key) for key in
             ("v_trip", "t_clk", "t_wl", "t_sae", "t_trip", "plus_sae", "minus_sae", "q_plus",
              "q_minus", "common_sae", "own_sae", "t_wl_read", "t_sae_read", "split_read", "common_read",
              "v_early", "v_late")}
        seconds = (CAP_WINDOW_NS[1] - CAP_WINDOW_NS[0]) * 1e-9
        charge = (abs(v["q_plus"]) + abs(v["q_minus"])) / 2
        try:
            c_eff = mf.capacitance_from_slope(CAP_SINK_A, v["v_early"], v["v_late"], seconds)
            gain = max(mf.regeneration_gain(v["plus_sae"], v["minus_sae"], charge, c_eff), 1.0 + 1e-6)
        except ValueError as error:
            fail(f"{name}: {error}")
        injected = charge / c_eff
        # A split near the rail at sae compresses the gain: the figure is then a lower bound
        saturated = max(abs(v["plus_sae"]), abs(v["minus_sae"])) > GAIN_LINEAR_SHARE * vdd / 2
        t_se = v["t_sae"] - v["t_wl"]
        t_lin = v["t_trip"] - v["t_wl"]
        if not 0 < t_lin < t_se:
            fail(f"{name}: trip at {t_lin * 1e9:.3f} ns lies outside wl to sae ({t_se * 1e9:.3f} ns)")
        if v["split_read"] <= 0:
            fail(f"{name}: the nominal read of a 1 gave {v['split_read'] * 1e3:.3g} mV at sae")
        figures[name] = {
            "vdd": vdd, "v_trip": v["v_trip"], "t_se": t_se, "t_lin": t_lin, "c_eff": c_eff,
            "gain": gain, "saturated": saturated, "injected": injected, "tau_c": (t_se - t_lin) / math.log(gain),
            "t_wl": v["t_wl"] - v["t_clk"], "v_cm": v["common_sae"], "own_sae": v["own_sae"],
            "v_mid": (vdd + v["v_trip"]) / 2,
            "t_se_read": v["t_sae_read"] - v["t_wl_read"], "v_read": v["split_read"],
            "read_cm": v["common_read"]}
    return figures


# ==============================================================================
# Dies: compared columns with their read currents, offsets and decisions
# ==============================================================================
# ---- Die deck timeline, ns ---------------------------------------------------
# Pins hold the wordlines, bitlines, pchb and sae of every compared column from
# the operating point until PIN_RELEASE_NS for the read currents; the clocked
# cycles follow with the pins released.
SLOT_NS = 0.3
SLOT_START_NS = 0.5
SLOT_READ_NS = 0.2        # after the slot opens
BASE_NS = 0.4             # every wordline low
SLOTS = ROWS + 3          # every row, the far row written and read, written back
PIN_RELEASE_NS = SLOT_START_NS + SLOT_NS * SLOTS + 0.3
PIN_EDGE_NS = 0.1
PIN_BITLINE_S = 1e-3      # 40 uA of cell current holds a bitline 40 mV low
SAME_DIE_SHARE = 0.005    # rms share by which the two decks' read currents may differ
IDLE_CYCLES = 1           # covers the pinned stretch, accumulators cleared
RESET_NS = 1.0            # accumulator reset after a load cycle opens


def slot(index):
    start = SLOT_START_NS + SLOT_NS * index
    return start, start + 0.25


def pulse_points(windows, edge=0.02):
    points = [(0.0, 0)]
    for on, off in windows:
        points += [(on - edge, 0), (on, 1), (off, 1), (off + edge, 0)]
    return " ".join(f"{t:.4g}n {v}" for t, v in points)


def wordline_shape(row):
    """Share of VDD on a wordline: its own slot; the far row also writes, reads
    and writes back."""
    indices = [row] + ([ROWS, ROWS + 1, ROWS + 2] if row == FAR_ROW else [])
    return pulse_points([slot(index) for index in indices])


def dies_deck(run, challenges, conditions, reads_at):
    columns = [f"xd{d}" for d in range(COMPARED)]
    rows = list(range(ROWS))
    names = {i: f"sel{i}" for i in rows}
    schedule = mb.Schedule(list(names.values()) + ["re", "we", "eval", "d"])
    for _ in range(IDLE_CYCLES):
        schedule.add("pinned: read currents and sense offsets, accumulators cleared")
    evaluations, loads = [], []
    for k, challenge in enumerate(challenges):
        loads.append(schedule.add(f"load {mb.rows_text(active(challenge))}"
                                  + (", accumulator reset early" if k else ""),
                                  **{names[i]: 1 for i in active(challenge)}))
        evaluations.append(schedule.add("evaluate challenge " + "".join(map(str, challenge)),
                                        mb.TICK_SENSE_NS, eval=1))
    last_evaluation = evaluations[-1]

    # The output latch holds the last response, so a read of 0 comes first
    # and each timed read then overturns the word on q.
    schedule.add("write 0 to row 15", we=1, d=0, **{names[FAR_ROW]: 1})
    schedule.add("read row 15, q to 0", re=1, **{names[FAR_ROW]: 1})
    schedule.add("write 1 to row 15", we=1, d=1, **{names[FAR_ROW]: 1})
    read_one = schedule.add("read row 15, q rises", mb.TICK_SENSE_NS, re=1, **{names[FAR_ROW]: 1})
    schedule.add("write 0 to row 15", we=1, d=0, **{names[FAR_ROW]: 1})
    read_zero = schedule.add("read row 15, q falls", mb.TICK_SENSE_NS, re=1, **{names[FAR_ROW]: 1})

    fills = [0] * ROWS
    for challenge in challenges:
        for i in active(challenge):
            fills[i] = challenge[i] & 1

    # Each row is set by the rising edge of its load cycle and cleared early in
    # the next challenge's load cycle, as acc_rstb does in the macro.
    spans = {i: [] for i in rows}
    for k, (load, challenge) in enumerate(zip(loads, challenges)):
        clear = mb.change(loads[k + 1]) + RESET_NS if k + 1 < len(loads) else None
        for i in active(challenge):
            spans[i].append((mb.rise(load), clear))
    accumulators = {i: accumulator_level(spans[i]) for i in rows}

    lines = deck_start(run, "model: compared columns, read currents and decisions", run.header)
    lines += schedule.table() + mb.supplies() + periphery(columns, accumulators, columns_first=True)
    lines += initial_cells(columns, fills)

    # ---- Pins -------------------------------------------------------------------
    # Current sources that pull a node to a target through a set conductance
    # while Vpin is high, released over PIN_EDGE_NS at PIN_RELEASE_NS.
    far = fills[FAR_ROW]
    write_slot, back_slot = slot(ROWS), slot(ROWS + 2)
    release = PIN_RELEASE_NS
    if release >= mb.rise(0) - 1:
        fail(f"the pinned stretch ({release:.1f} ns) runs into the first rising edge")
    lines += mb.title("Pins") + [
        "* Each wordline alone with both bitlines held near the middle of the linear",
        "* phase through 1 kohm, every cell holding its fill; the far row is written",
        "* to its other state, read and written back.",
        f"Vpin pin 0 pwl(0 1 {release:g}n 1 {release + PIN_EDGE_NS:g}n 0)",
        "Vmid vmid 0 1.2",
        f"Vawrite awrite 0 pwl({pulse_points([write_slot])})",
        f"Vaback aback 0 pwl({pulse_points([back_slot])})"]
    # the far row's cells are written to the other state, then back to the fill
    to_other = "V(awrite)" if far == 1 else "V(aback)"
    to_one = "V(aback)" if far == 1 else "V(awrite)"
    reading = "(1 - V(awrite) - V(aback))"
    for row in rows:
        up = f"V(pin) * V(awl{row})"
        lines += [f"Vawl{row} awl{row} 0 pwl({wordline_shape(row)})",
                  f"Bwlup{row} vdd wl{row} I = {up} * (V(vdd) - V(wl{row}))",
                  f"Bwldn{row} wl{row} 0 I = V(pin) * (1 - V(awl{row})) * V(wl{row})"]
    lines += ["Bpchb vdd pchb I = V(pin) * (V(vdd) - V(pchb))",
              "Bsaedn sae 0 I = V(pin) * V(sae)"]
    for d, name in enumerate(columns):
        for side, write_high in (("bl", to_one), ("blb", to_other)):
            lines += [f"Bt{side}{d} t{side}{d} 0 V = {reading} * V(vmid) + {write_high} * V(vdd)",
                      f"Bp{side}{d} 0 {name}.{side} I = V(pin) * {PIN_BITLINE_S:g} * (V(t{side}{d}) - V({name}.{side}))"]
    lines += [""] + mb.title("Stimulus") + schedule.drivers() + [""] + schedule.step_control(1.0)

    first_rows = sorted({active(c)[0] for c in challenges} | {FAR_ROW})
    saved = ["v(vdd)", "v(sae)"] + [f"v(wl{r})" for r in first_rows]
    for d, name in enumerate(columns):
        saved += [f"v({name}.bl)", f"v({name}.blb)", f"v({name}.saq)", f"v({name}.saqb)", f"v(q_{name})",
                  f"v(tbl{d})", f"v(tblb{d})"]
    lines += save_lines(saved) + [""] + nodesets(columns) + ["", ".control"]

    for name, vdd, temp, v_mid, _ in conditions:
        reads = name == reads_at
        stop = schedule.stop_ns() if reads else mb.change(last_evaluation + 1) + 2.0
        lines += set_condition(vdd, temp) + [f"alter vmid = {v_mid:.5g}",
                                             f"tran {mb.TSTEP_NS:g}n {stop:g}n 0 {mb.TMAX_NS:g}n"]

        # read currents, each cell in its fill state, the far row in both;
        # the pin's current is its conductance times the bitline's shortfall
        for d, col in enumerate(columns):
            for side in ("bl", "blb"):
                lines += [f"let pin_{side} = {PIN_BITLINE_S:g} * (v(t{side}{d}) - v({col}.{side}))",
                          f"meas tran base_{side} find pin_{side} at={BASE_NS}n"]
            for index in list(range(ROWS)) + [ROWS + 1]:
                row = min(index, FAR_ROW)
                state = fills[row] if index < ROWS else 1 - fills[row]
                side, key = ("blb", "i1") if state else ("bl", "i0")
                lines += [f"meas tran current find pin_{side} at={slot(index)[0] + SLOT_READ_NS:.4g}n",
                          f"let current = current - base_{side}",
                          f'echo "@ {name} {key} {d} {row} = $&current"']

        # decisions at both conditions, reads at one
        lines.append("let half = v(vdd)[0] / 2")
        for k, (cycle, challenge) in enumerate(zip(evaluations, challenges)):
            td = mb.change(cycle)
            lines += [f"meas tran t_wl when v(wl{active(challenge)[0]})=$&half rise=1 td={td:g}n",
                      f"meas tran t_sae when v(sae)=$&half rise=1 td={td:g}n"]
            for d, col in enumerate(columns):
                lines += [f"let split = v({col}.bl) - v({col}.blb)",
                          "meas tran dv find split at=$&t_sae",
                          f"meas tran level find v(q_{col}) at={mb.rise(cycle) + mb.SAMPLE_NS:g}n",
                          "let bit = level gt half",
                          f'echo "@ {name} dv {k} {d} = $&dv"', f'echo "@ {name} bit {k} {d} = $&bit"']
        if reads:
            for case, cycle, output, edge in (("one", read_one, "saq", "rise"), ("zero", read_zero, "saqb", "fall")):
                td = mb.change(cycle)
                lines += [f"meas tran t_wl when v(wl{FAR_ROW})=$&half rise=1 td={td:g}n"]
                for d, col in enumerate(columns):
                    lines += [f"meas tran t_saq when v({col}.{output})=$&half rise=1 td={td:g}n",
                              "let access = t_saq - t_wl", f'echo "@ {name} access_saq_{case} {d} = $&access"',
                              f"meas tran t_pin when v(q_{col})=$&half {edge}=1 td={td:g}n",
                              "let access = t_pin - t_wl", f'echo "@ {name} access_q_{case} {d} = $&access"',
                              f"meas tran level find v(q_{col}) at={mb.rise(cycle):g}n",
                              "let bit = level gt half", f'echo "@ {name} q_before_{case} {d} = $&bit"',
                              f"meas tran level find v(q_{col}) at={mb.rise(cycle) + mb.SAMPLE_NS:g}n",
                              "let bit = level gt half", f'echo "@ {name} q_after_{case} {d} = $&bit"']
        lines += ["destroy all"]
    lines += ["rusage time", ".endc", ".end"]
    return supply_scaled(lines), fills


def nodesets(columns):
    """Starting guesses for the operating point: precharged, idle, latches set.

    Without them the operating point of six columns, control and sixteen row
    drivers goes through gmin stepping that takes minutes.
    """
    lines = [".nodeset " + " ".join(f"v(wl{r})=0" for r in range(ROWS)) + " v(pchb)=0 v(sae)=0 v(wlen)=0 v(wen)=0"]
    for name in columns:
        lines.append(f".nodeset v({name}.held)=0 v({name}.heldb)=1.8 v({name}.saq)=0 v({name}.saqb)=0")
    return lines


def compared_currents(dies, name, column, row, fill):
    """Both read currents of a compared cell.

    Each cell is read in its fill state only, and the far row in both. The
    state a row never holds in the compared challenges carries the same
    figure, since the model never reads it there.
    """
    if row == FAR_ROW:
        return get(dies, name, "i0", column, row), get(dies, name, "i1", column, row)
    current = get(dies, name, "i1" if fill else "i0", column, row)
    return current, current


def offsets_deck(run, conditions, fills, drives):
    """Offsets and pushes of the compared columns' amplifiers.

    The deck opens with the die deck's own column lines under the same seed,
    so its columns are the same dies. It checks that by repeating the die
    deck's read currents of every row through the same pins. Each bisection
    step is a transient of its own from an operating point at the tested
    split, as in the sense block's search. The push runs on the columns'
    own bitlines, with the precharge off and the wordlines low.
    """
    columns = [f"xd{d}" for d in range(COMPARED)]
    lines = deck_start(run, "model: compared columns, sense offsets at the PUF common mode", run.header)
    lines += [model_sense.SEARCH_OPTION] + column_instances(columns, range(ROWS))
    lines += ["Vdd vdd 0 1.8", "Ebench vbench 0 vdd 0 1", "Vcm cm 0 0.6", "Vmid mid 0 1.2",
              "Epchb pchb 0 vdd 0 1", "Vwen wen 0 0", "Vd d 0 0", "Vcheck check 0 0"]
    lines += [line.replace(" sae0 ", " sae ") for line in model_sense.sae_drivers(1)]
    lines += model_sense.push_sources()
    lines += mb.title("Output loads")
    for name in columns:
        lines += mb.q_load(f"q_{name}")
    lines += [""] + initial_cells(columns, fills)
    lines += mb.title("Wordline pins") + [
        "* Low, but for the die deck's read slots while Vcheck is 1."]
    for row in range(ROWS):
        up = f"V(check) * V(awl{row})"
        lines += [f"Vawl{row} awl{row} 0 pwl({wordline_shape(row)})",
                  f"Bwlup{row} vdd wl{row} I = {up} * (V(vdd) - V(wl{row}))",
                  f"Bwldn{row} wl{row} 0 I = (1 - {up}) * V(wl{row})"]
    lines += [""] + mb.title("Bitline bias") + [
        "* Through 1 Mohm about the common mode for the search; through the die",
        "* deck's 1 kohm pins from the middle level for the check."]
    for d, name in enumerate(columns):
        lines += [f"Vsplit{d} split{d} 0 0",
                  f"Ebl{d}  src_bl{d}  cm split{d} 0 0.5", f"Eblb{d} src_blb{d} cm split{d} 0 -0.5",
                  f"Rbl{d}  src_bl{d}  {name}.bl  {model_sense.R_BIAS}",
                  f"Rblb{d} src_blb{d} {name}.blb {model_sense.R_BIAS}"]
        for side in ("bl", "blb"):
            lines.append(f"Bp{side}{d} 0 {name}.{side} I = V(check) * {PIN_BITLINE_S:g} * (V(mid) - V({name}.{side}))")
        lines += model_sense.push_bitlines(d, f"{name}.bl", f"{name}.blb")
    saved = [f"v({name}.xsense_sense_bl) v({name}.xsense_sense_blb)" for name in columns]
    saved += [f"v({name}.bl) v({name}.blb)" for name in columns] + ["v(mid)"]
    lines += [""] + save_lines(saved) + ["", ".control"]
    for name, vdd, temp, v_mid, v_cm in conditions:
        lines += model_sense.set_condition(vdd, temp)

        # same-die check: the die deck's read slots, sae held low
        lines += ["alter @esae_in[gain] = 0", "alter vcheck = 1", f"alter vmid = {v_mid:.5g}",
                  f"alter vcm = {v_mid:.5g}", f"tran 20p {slot(ROWS - 1)[1] + 0.2:.4g}n 0 50p"]
        for d, column in enumerate(columns):
            for row in range(ROWS):
                side = "blb" if fills[row] else "bl"
                lines += [f"let pin = {PIN_BITLINE_S:g} * (v(mid) - v({column}.{side}))",
                          f"meas tran base find pin at={BASE_NS}n",
                          f"meas tran current find pin at={slot(row)[0] + SLOT_READ_NS:.4g}n",
                          "let current = current - base",
                          f'echo "@ {name} check {d} {row} = $&current"']
        lines += ["destroy all", "alter vcheck = 0", f"alter @esae_in[gain] = {vdd}", f"alter vcm = {v_cm:.5g}"]
        lines += model_sense.push_control(name, vdd, drives[name],
                                          [(d, f"{column}.bl", f"{column}.blb") for d, column in enumerate(columns)])

        # bisection of every column at once, the side read on the latch nodes
        stop = model_sense.OFFSET_STOP_NS[name]
        lines += [f"let step = {model_sense.OFFSET_RANGE_V / 2:g}"]
        lines += [f"let split{d} = 0" for d in range(COMPARED)]
        lines += [f"repeat {model_sense.OFFSET_STEPS}"]
        lines += [f"  alter vsplit{d} = $&split{d}" for d in range(COMPARED)]
        lines += [f"  tran 1p {stop:g}n 0 {model_sense.OFFSET_STEP_MAX_PS:g}p", "  let last = length(time) - 1"]
        for d, column in enumerate(columns):
            high = f"v({column}.xsense_sense_bl)[last] gt v({column}.xsense_sense_blb)[last]"
            lines.append(f"  let split{d} = split{d} + step * (1 - 2 * ({high}))")
        lines += ["  destroy all", "  let step = step / 2", "end"]
        lines += [f'echo "@ {name} v_os {d} = $&split{d}"' for d in range(COMPARED)]
    return lines + ["rusage time", ".endc", ".end"]


def compared_offsets(records, dies, conditions, fills):
    """{(condition, column): offset}, {(condition, column): push} and the rms
    share by which the two decks' read currents differ, after the same-die check."""
    edge = model_sense.OFFSET_RANGE_V * (1 - 0.5 ** model_sense.OFFSET_STEPS) - 1e-6
    offsets, differences = {}, []
    for name, *_ in conditions:
        for d in range(COMPARED):
            for row in range(ROWS):
                deck = get(dies, name, "i1" if fills[row] else "i0", d, row)
                differences.append(get(records, name, "check", d, row) / deck - 1)
            value = get(records, name, "v_os", d)
            if abs(value) >= edge:
                fail(f"{name}: offset of compared column {d} at the edge of the search ({value * 1e3:.1f} mV)")
            offsets[(name, d)] = value
    rms = float(np.sqrt(np.mean(np.square(differences))))
    if rms > SAME_DIE_SHARE:
        fail(f"the read currents of the offsets deck differ from the die deck's by {rms:.2%} rms, "
             "so the two decks do not hold the same dies")
    try:
        pushes = model_sense.read_pushes(records, [c[:3] for c in conditions], range(COMPARED))
    except ValueError as error:
        fail(f"compared pushes: {error}")
    return offsets, pushes, rms


# ==============================================================================
# Model dies: read currents of every cell of the schematic bitcell
# ==============================================================================
def read_paths():
    """The bitcell's access and pull-down devices as a read-current cell.

    Only these two pairs carry a read current: reading a stored 0, the left
    pull-down has its gate at qb, which the cell holds at vdd, and the current
    flows from bl through the left pair; a stored 1 reads through the right
    pair the same way. Tying both pull-down gates to vdd gives both currents of
    a cell in one operating point, with no stored state to set. The devices are
    taken from cells/bitcell.spice, so their sizes follow the cell.
    """
    devices = {}
    for line in (ROOT / "cells/bitcell.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].upper() in ("XMAL", "XMAR", "XMNL", "XMNR"):
            devices[words[0].upper()] = words
    if len(devices) != 4:
        fail("cells/bitcell.spice: access and pull-down devices not found")
    nodes = {"XMAL": "bl wl q vss", "XMAR": "blb wl qb vss", "XMNL": "q vdd vss vss", "XMNR": "qb vdd vss vss"}
    lines = [".subckt read_paths bl blb wl vdd vss"]
    for name in ("XMAL", "XMAR", "XMNL", "XMNR"):
        words = devices[name]
        lines.append(" ".join([name, nodes[name]] + words[5:]))
    return lines + [".ends read_paths", ""]


def cells_deck(run, nominal, die):
    """Read currents of the 256 cells of one model die, at each condition.

    Each die has a deck of its own to bound the memory of a run; the decks
    share one netlist, so each takes its own seed.
    """
    header = run.dir / f"header_cells{die}.spice"
    header.write_text(re.sub(r"^\.option seed=\d+", f".option seed={run.cell_seed(die)}",
                             run.header.read_text(), flags=re.M))
    lines = deck_start(run, f"model: read currents of the cells of model die {die}", header)
    lines += read_paths()
    lines += ["* Supplies and the middle level are set with alter for each condition.",
              "Vdd  vdd  0 1.8", "Vmid vmid 0 1.2", ""]
    lines += mb.title("Cells, each side on its own ammeter")
    tags = [f"{c}_{r}" for c in range(COLUMNS) for r in range(ROWS)]
    for tag in tags:
        lines += [f"Xc{tag} bl{tag} blb{tag} vdd vdd 0 read_paths",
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


# ==============================================================================
# Model runs
# ==============================================================================
def condition_lines(run, n, pin, tag):
    return [f"# generated by benches/model.py: {tag}",
            f"vdd {n['vdd']}", f"v_trip {n['v_trip']:.6g}", f"t_se {n['t_se']:.6g}",
            f"t_se_read {n['t_se_read']:.6g}", f"t_wl {n['t_wl']:.6g}", f"tau_c {n['tau_c']:.6g}",
            f"v_swing {n['vdd'] / 2:.6g}", f"v_read {n['v_read']:.6g}",
            f"t_q_one {pin['one']:.6g}", f"t_q_zero {pin['zero']:.6g}"]


def column_lines(run, n, column, v_os, sigma_n, timing, currents, push):
    """One column of a parameter file: C_eff split by the extracted wire difference."""
    half_difference = (run.c_bl - run.c_blb) / 2
    c_bl, c_blb = n["c_eff"] + half_difference, n["c_eff"] - half_difference
    for i0, i1 in currents:
        if i0 <= 0 or i1 <= 0:
            fail(f"a read current of column {column} is not positive")
    lines = [f"column {column} {c_bl:.6g} {c_blb:.6g} {v_os:.6g} {sigma_n:.6g} "
             f"{timing['tau_sa']:.6g} {timing['t_0']:.6g} {push:.6g}"]
    return lines + [f"cell {column} {r} {i0:.6g} {i1:.6g}" for r, (i0, i1) in enumerate(currents)]


def run_model(run, params, challenges, noise_seed, tag):
    build = run.dir / "model_sim"
    if not build.exists():
        sources = [ROOT / "model/column.sv", ROOT / "model/sram16x16.sv", ROOT / "benches/model_driver.sv"]
        result = subprocess.run(["iverilog", "-g2012", "-o", str(build)] + [str(s) for s in sources],
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if result.returncode != 0:
            fail("iverilog: " + result.stdout.strip())
    param_file = run.dir / f"die_{tag}.txt"
    param_file.write_text("\n".join(params) + "\n")
    challenge_file = run.dir / f"challenges_{tag}.txt"
    challenge_file.write_text("\n".join("".join(map(str, c)) for c in challenges) + "\n")
    out = run.dir / f"model_{tag}.txt"
    result = subprocess.run(["vvp", "-n", str(build), f"+model_params={param_file}",
                             f"+challenges={challenge_file}", f"+out={out}", f"+noise_seed={noise_seed}"],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout or not out.exists():
        fail(f"model run {tag}: " + result.stdout.strip()[-400:])
    bits, splits, access = [], [], {}
    for line in out.read_text().splitlines():
        words = line.split()
        if words[0] == "evaluation":
            bits.append([int(b) for b in words[2]])
            splits.append([float(v) for v in words[3:]])
        elif words[0] == "access" and len(words) == 3 + COLUMNS:
            access[(words[1], words[2])] = [float(v) for v in words[3:]]
        else:
            fail(f"model run {tag}: unparsed line {line!r}")
    if len(bits) != len(challenges) or set(access) != {(node, case) for node in ("saq", "q")
                                                       for case in ("one", "zero")}:
        fail(f"model run {tag}: incomplete output")
    return np.array(bits), np.array(splits), access


# ==============================================================================
# Main
# ==============================================================================
def main():
    start = time.time()
    run = Run()
    compared = partition_challenges()
    model_challenges = [list(c) for c in draw(4, MODEL_COUNT, MODEL_SEED)]
    # The corner's own condition beside the reference; tt, whose own condition
    # is the reference, takes the slow and cold one for its flips.
    other = run.own if run.own != "ref" else COMPARISON_AT_REFERENCE
    judged_conditions = ["ref", other]

    # ---- Block runs -------------------------------------------------------------
    nominal = nominal_figures(run.ngspice("nominal", nominal_deck(run, list(GAIN_CHALLENGE))))
    v_cm = {name: nominal[name]["v_cm"] for name, _, _ in CONDITIONS}
    try:
        timing_records = run.ngspice("timing", model_sense.timing_deck(
            run, CONDITIONS, {k: v["read_cm"] for k, v in nominal.items()},
            {k: v["v_read"] for k, v in nominal.items()}))
        timing = model_sense.read_timing(timing_records, CONDITIONS)
        pin = model_sense.read_pin_delays(timing_records, CONDITIONS)
        noise = model_sense.read_noise(run.ngspice("noise", model_sense.noise_deck(run, CONDITIONS, v_cm)),
                                       CONDITIONS)
        amplifiers = DIES * COLUMNS
        drives = {}
        for name, vdd, _ in CONDITIONS:
            n = nominal[name]
            drives[name] = model_sense.push_drive(n["c_eff"], vdd, n["v_trip"], n["t_lin"], n["v_cm"],
                                                  n["t_se"], n["tau_c"])
            drives[name]["c_extra"] = n["c_eff"] - (run.c_bl + run.c_blb) / 2
            if drives[name]["c_extra"] <= 0:
                fail(f"{name}: C_eff {n['c_eff']:.4g} F is below the extracted wire")
        records = run.ngspice("offsets", model_sense.offsets_deck(run, CONDITIONS, v_cm, amplifiers, drives))
        offsets = model_sense.read_offsets(records, CONDITIONS, amplifiers)
        pushes = model_sense.read_pushes(records, CONDITIONS, range(amplifiers))
    except ValueError as error:
        fail(f"sense decks: {error}")
    cells = {}
    for die in range(DIES):
        text = run.ngspice(f"cells{die}", cells_deck(run, nominal, die), records=False)
        cells.update(cells_records(text, die))
    deck_conditions = [(name, vdd, temp, nominal[name]["v_mid"], nominal[name]["v_cm"])
                       for name, vdd, temp in CONDITIONS if name in judged_conditions]
    dies_lines, fills = dies_deck(run, compared, deck_conditions, reads_at=run.own)
    dies = run.ngspice("dies", dies_lines)
    try:
        for case, bit in (("one", 1), ("zero", 0)):
            mf.check_read_switches([get(dies, run.own, f"q_before_{case}", d) for d in range(COMPARED)],
                                   [get(dies, run.own, f"q_after_{case}", d) for d in range(COMPARED)], bit)
    except ValueError as error:
        fail(f"dies.sp, read of {case}: {error}")
    own_offsets, own_pushes, same_die = compared_offsets(
        run.ngspice("compared_offsets", offsets_deck(run, deck_conditions, fills, drives)),
        dies, deck_conditions, fills)

    # ---- Model dies over the five conditions ------------------------------------
    responses, splits = {}, {}
    for index, (name, _, _) in enumerate(CONDITIONS):
        n = nominal[name]
        per_die = []
        for die in range(DIES):
            params = condition_lines(run, n, pin[name], f"condition {name}, model die {die}")
            for c in range(COLUMNS):
                currents = [(get(cells, name, "i0", die, c, r), get(cells, name, "i1", die, c, r))
                            for r in range(ROWS)]
                params += column_lines(run, n, c, offsets[(name, die * COLUMNS + c)],
                                       noise[name]["sigma_n"], timing[name], currents,
                                       pushes[(name, die * COLUMNS + c)])
            per_die.append(run_model(run, params, model_challenges, 100 * index + die + 1, f"{name}_{die}"))
        responses[name] = np.array([p[0] for p in per_die])
        splits[name] = np.array([p[1] for p in per_die])

    # ---- Model of the compared columns ------------------------------------------
    compared_bits, compared_split, compared_access = {}, {}, {}
    for index, name in enumerate(judged_conditions):
        n = nominal[name]
        params = condition_lines(run, n, pin[name], f"condition {name}, compared columns")
        for c in range(COLUMNS):
            d = c % COMPARED
            currents = [compared_currents(dies, name, d, r, fills[r]) for r in range(ROWS)]
            params += column_lines(run, n, c, own_offsets[(name, d)], noise[name]["sigma_n"],
                                   timing[name], currents, own_pushes[(name, d)])
        bits, split, access = run_model(run, params, compared, 900 + index, f"compared_{name}")
        compared_bits[name] = bits[:, :COMPARED].T
        compared_split[name] = split[:, :COMPARED].T
        compared_access[name] = access

    # ---- Figures ---------------------------------------------------------------------
    reference = responses["ref"]
    others = {name: responses[name] for name, _, _ in CONDITIONS[1:]}
    ber, _, rates = mf.worst_bit_error_rate(reference, others)
    print(f"ber = {ber:.5g}")
    for name, rate in rates.items():
        print(f"ber_{name} = {rate:.5g}")
    print(f"hd_frac = {mf.between_die_distance(reference):.5g}")
    print(f"model_unresolved_share = {mf.unresolved_share(splits[run.own]):.5g}")

    count = len(compared)
    transistor_bits = {name: np.array([[get(dies, name, "bit", k, d) for k in range(count)]
                                       for d in range(COMPARED)]) for name in judged_conditions}
    transistor_split = {name: np.array([[get(dies, name, "dv", k, d) for k in range(count)]
                                        for d in range(COMPARED)]) for name in judged_conditions}
    try:
        share, judged = mf.agreement(np.array([compared_bits[name] for name in judged_conditions]),
                                     np.array([transistor_bits[name] for name in judged_conditions]),
                                     np.array([transistor_split[name] for name in judged_conditions]))
    except ValueError as error:
        fail(f"agreement: {error}")
    print(f"agreement = {share:.5g}")
    print(f"agreement_judged = {judged}")
    flips_transistor = mf.flips(transistor_bits["ref"], transistor_bits[other])
    flips_model = mf.flips(compared_bits["ref"], compared_bits[other])
    print(f"flips_transistor = {flips_transistor}")
    print(f"flips_model = {flips_model}")
    for name in judged_conditions:
        print(f"transistor_unresolved_share_{name} = {mf.unresolved_share(transistor_split[name]):.5g}")
        print(f"compared_unresolved_share_{name} = {mf.unresolved_share(compared_split[name]):.5g}")
    for name in judged_conditions:
        for d in range(COMPARED):
            for k in range(count):
                print(f"dv_mv_transistor_{name}_{d}_{k} = {transistor_split[name][d][k] * 1e3:.4g}")
                print(f"dv_mv_model_{name}_{d}_{k} = {compared_split[name][d][k] * 1e3:.4g}")

    # access at the q pin judges the row; at saq it is kept for the record
    for node, suffix in (("q", ""), ("saq", "_saq")):
        model_ns, transistor_ns = [], []
        for d in range(COMPARED):
            for case in ("one", "zero"):
                model_ns.append(compared_access[run.own][(node, case)][d] * 1e9)
                transistor_ns.append(get(dies, run.own, f"access_{node}_{case}", d) * 1e9)
        print(f"access_error_pct{suffix} = {mf.access_error_pct(model_ns, transistor_ns):.4g}")
        print(f"access_transistor{suffix}_ns = {max(transistor_ns):.4g}")
        print(f"access_model{suffix}_ns = {max(model_ns):.4g}")

    n = nominal[run.own]
    print(f"gain = {n['gain']:.4g}")
    print(f"gain_saturated = {int(n['saturated'])}")
    print(f"injected_mv = {n['injected'] * 1e3:.4g}")
    print(f"tau_c_ps = {n['tau_c'] * 1e12:.4g}")
    print(f"t_lin_ns = {n['t_lin'] * 1e9:.4g}")
    print(f"t_se_ns = {n['t_se'] * 1e9:.4g}")
    print(f"t_se_read_ns = {n['t_se_read'] * 1e9:.4g}")
    print(f"v_trip_v = {n['v_trip']:.4g}")
    print(f"v_cm_v = {n['v_cm']:.4g}")
    print(f"v_read_mv = {n['v_read'] * 1e3:.4g}")
    print(f"c_eff_ff = {n['c_eff'] * 1e15:.4g}")
    print(f"c_bl_wire_ff = {run.c_bl * 1e15:.4g}")
    print(f"c_blb_wire_ff = {run.c_blb * 1e15:.4g}")
    print(f"sigma_n_mv = {noise[run.own]['sigma_n'] * 1e3:.4g}")
    print(f"ktc_mv = {noise[run.own]['ktc'] * 1e3:.4g}")
    print(f"tau_sa_ps = {timing[run.own]['tau_sa'] * 1e12:.4g}")
    print(f"t_0_ps = {timing[run.own]['t_0'] * 1e12:.4g}")
    print(f"t_q_one_ps = {pin[run.own]['one'] * 1e12:.4g}")
    print(f"t_q_zero_ps = {pin[run.own]['zero'] * 1e12:.4g}")
    for name in judged_conditions:
        for d in range(COMPARED):
            print(f"v_os_mv_compared_{name}_{d} = {own_offsets[(name, d)] * 1e3:.4g}")
            print(f"push_mv_compared_{name}_{d} = {own_pushes[(name, d)] * 1e3:.4g}")
    own_pushes_mv = [pushes[(run.own, k)] * 1e3 for k in range(amplifiers)]
    print(f"push_mv_sigma = {np.std(own_pushes_mv):.4g}")
    print(f"same_die_rms_pct = {same_die * 100:.3g}")
    for deck, seconds in run.cpu.items():
        print(f"cpu_s_{deck} = {seconds:.1f}")
    print(f"cpu_s_decks = {sum(run.cpu.values()):.1f}")
    child = os.times()
    print(f"cpu_s = {child.children_user + child.children_system:.1f}")
    print(f"wall_s = {time.time() - start:.1f}")

    if judged < JUDGED_MIN:
        fail(f"only {judged} transistor decisions are resolved, {JUDGED_MIN} are needed")
    if share < AGREEMENT_MIN:
        fail(f"agreement {share:.3f} is below {AGREEMENT_MIN}")


if __name__ == "__main__":
    main()
