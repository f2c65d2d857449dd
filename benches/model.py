#!/usr/bin/env python3
# ==============================================================================
# model.py  model bench: block runs, the column model, its figures
# ==============================================================================
"""Run the model bench at one corner and sample, as signoff calls it.

The block runs are decks of this bench's own, written into $SIGNOFF_DIR and
run there in one ngspice session each, which keeps each deck's mismatch over
the five supply and temperature conditions. Figures go to stdout as
"name = value".
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import make_benches as mb                      # noqa: E402
from bitline import modelfigures as mf         # noqa: E402
from bitline.capsym import read_capacitance    # noqa: E402
from bitline.challenges import draw            # noqa: E402

# ---- Conditions --------------------------------------------------------------
# The reference first. Every process corner's own supply and temperature is
# one of these five.
CONDITIONS = (("ref", 1.8, 27), ("v162_t0", 1.62, 0), ("v162_t85", 1.62, 85),
              ("v198_t0", 1.98, 0), ("v198_t85", 1.98, 85))

# ---- Dies and challenges ------------------------------------------------------
DIES = 4                  # dies a mismatch run holds, each a column instance
COLUMNS = 16
ROWS = 16
FAR_ROW = 15
COMPARE_SEED = 7          # transistor challenges: disjoint rows from draw(4, 400, 7)
COMPARE_COUNT = 3
MODEL_SEED = 11           # model-only challenges: draw(4, 200, 11)
MODEL_COUNT = 200
AGREEMENT_MIN = 0.8       # the bench fails below this share

# ---- Fixtures -----------------------------------------------------------------
R_OPEN = "1e15"           # fixture resistors outside their own analysis
R_FORCE = "1"
DELTA_I = 20e-9           # forced imbalance on the nominal column, amperes
OFFSET_RANGE_V = 0.08     # bisection from -80 to +80 mV, eight steps
SMALL_SPLIT_V = 0.03      # sense timing at a small input
SENSE_STOP_NS = 2.2
SENSE_SAMPLE_NS = 2.0
SAE_FORCED_NS = 0.5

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
        self.dies = DIES if self.mismatch else 1
        own = [name for name, vdd, temp in CONDITIONS
               if abs(vdd - self.vdd) < 1e-6 and abs(temp - self.temp) < 1e-6]
        if not own:
            fail(f"corner at {self.vdd} V {self.temp} C is none of the five conditions")
        self.own = own[0]
        self.nominal_header = self.dir / "header_nominal.spice"
        self.nominal_header.write_text(re.sub(r"^\.param MC_MM_SWITCH=1", ".param MC_MM_SWITCH=0",
                                              text, flags=re.M))
        # KLU breaks .noise, so the noise deck takes the default solver
        self.noise_header = self.dir / "header_noise.spice"
        self.noise_header.write_text(re.sub(r"^(\.option.*?)\s+klu\b", r"\1",
                                            self.nominal_header.read_text(), flags=re.M))
        (self.dir / ".spiceinit").write_text(NGSPICE_INIT)
        caps = read_capacitance(self.netlist)
        if "bl" not in caps or "blb" not in caps:
            fail("no bl or blb capacitance in the extracted column")
        self.c_bl, self.c_blb = caps["bl"], caps["blb"]
        self.kit_cells = self.dir / "kit_cells.spice"
        self.kit_cells.write_text(kit_subcircuits(KIT_CELLS))

    def cell_seed(self, die):
        """Seed of a die's cell deck: each die's deck has the same netlist."""
        return 1000 * (int(self.seed) if self.seed else 0) + 100 + die

    def ngspice(self, name, lines, records=True):
        deck = self.dir / f"{name}.sp"
        deck.write_text("\n".join(with_temperature(lines)) + "\n")
        log = self.dir / f"{name}.log"
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.dir,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        log.write_text(result.stdout)
        bad = [line for line in result.stdout.splitlines()
               if re.search(r"\berror\b|failed|interrupted|no such vector", line, re.I)
               and "gmin" not in line.lower()]
        if result.returncode != 0 or bad:
            fail(f"{name}.sp failed: " + (bad[0] if bad else f"exit {result.returncode}"))
        return parse_records(result.stdout, name) if records else result.stdout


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
        value = float(match.group(2))
        if not math.isfinite(value):
            fail(f"{name}: {match.group(1)} is {value}")
        records[tuple(match.group(1).split())] = value
    if not records:
        fail(f"{name}: no figure in the log")
    return records


def deck_start(run, text, header):
    return [f"* {text}", f".include {header}", f".include {run.netlist}", f".include {run.kit_cells}", ""]


def condition_lines(vdd, temp):
    return [f"set celsius = {temp}", f"alterparam vdd={vdd}"]


def set_condition(vdd, temp):
    """Supplies by alter and the temperature by option: a reset would reload the deck."""
    return [f"alter vdd = {vdd}", f"alter vbench = {vdd}", f"option temp={temp}"]


def supply_scaled(lines):
    """Sources that follow the supply through B-sources, so that alter on Vdd
    and Vbench sets a condition. A PWL at {vdd} becomes a 0-1 shape."""
    out = []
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
                out.append(f"B{name[1:]} {node} 0 V = V(vdd)")
            continue
        rest = line.split(None, 3)[3]
        if not rest.lower().startswith("pwl(") or "{v_mid}" in rest:
            fail(f"can't scale {line!r}")
        supply = "vbench" if node.startswith("src_") else "vdd"
        out.append(f"{name} shape_{node} 0 {rest.replace('{vdd}', '1')}")
        out.append(f"B{name[1:]} {node} 0 V = V(shape_{node}) * V({supply})")
    return out


def with_temperature(lines):
    """Set the temperature again after every reset, which restores the deck's own."""
    out = []
    for line in lines:
        out.append(line)
        if line.strip() == "reset":
            out.append(line[:len(line) - len(line.lstrip())] + "option temp=$celsius")
    return out


def get(records, *key):
    try:
        return records[tuple(str(k) for k in key)]
    except KeyError:
        fail(f"missing figure {' '.join(str(k) for k in key)}")


# ==============================================================================
# Challenges
# ==============================================================================
def compare_challenges():
    """Challenges with disjoint rows and without the far row.

    Each row is then filled once, from the initial state, so the deck needs
    only a reset, a load and an evaluation for each.
    """
    chosen, used = [], {FAR_ROW}
    for challenge in draw(4, 400, COMPARE_SEED):
        rows = {i for i, c in enumerate(challenge) if c < 2}
        if rows & used:
            continue
        chosen.append(list(challenge))
        used |= rows
        if len(chosen) == COMPARE_COUNT:
            return chosen
    fail("too few disjoint challenges")


def active(challenge):
    return [i for i, c in enumerate(challenge) if c < 2]


# ==============================================================================
# Shared circuit pieces
# ==============================================================================
def periphery(columns, rows):
    """Control, row drivers and the loads of the columns and rows left out."""
    share = (COLUMNS - len(columns)) / (COLUMNS - 1)
    lines = mb.title("Periphery") + ["Xcontrol clk re we eval pchb wlen wen sae rdwr vdd 0 control"]
    for i in rows:
        lines.append(f"Xrow{i:<2d} sel{i:<2d} clk acc_load acc_rstb eval rdwr wlen wl{i:<2d} vdd 0 wl_driver")
        lines.append(f"Cother_wl{i:<2d} wl{i:<2d} 0 {scaled(mb.OTHER_COLUMNS_LOAD['wl'], share)}")
    for net, cap in mb.OTHER_COLUMNS_LOAD.items():
        if net != "wl":
            lines.append(f"Cother_{net} {net} 0 {scaled(cap, share)}")
    for net in ("clk", "eval", "acc_load", "acc_rstb", "wlen", "rdwr"):
        lines.append(f"Cother_{net} {net} 0 {mb.OTHER_ROWS_LOAD}")
    lines += [""] + mb.title("Columns")
    for name in columns:
        wordlines = [f"wl{i}" if i in rows else "0" for i in range(ROWS)]
        lines += [f"{name} {' '.join(wordlines)}", f"+ pchb wen sae d q_{name} vdd 0 column"]
        lines += mb.q_load(f"q_{name}")
    return lines + [""]


def scaled(cap, share):
    return f"{float(cap.rstrip('f')) * share:.3g}f"


def initial_cells(columns, fills):
    lines = mb.title("Initial cell states")
    for name in columns:
        for i, bit in enumerate(fills):
            lines.append(f".ic v({name}.xcell{i}_q)={mb.level(bit)} v({name}.xcell{i}_qb)={mb.level(1 - bit)}")
    return lines + [""]


def evaluation_cycles(schedule, challenge, rows):
    schedule.add("accumulator reset", acc_rstb=0)
    schedule.add(f"load {mb.rows_text(active(challenge))}", acc_load=1,
                 **{rows[i]: 1 for i in active(challenge)})
    return schedule.add("evaluate challenge " + "".join(map(str, challenge)), mb.TICK_EVAL_NS, eval=1)


# ==============================================================================
# Nominal column: regeneration gain, trip level, PUF common mode, timing
# ==============================================================================
def nominal_deck(run, challenge):
    rows = active(challenge)
    names = {i: f"sel{i}" for i in rows}
    schedule = mb.Schedule(list(names.values()) + ["re", "we", "eval", "acc_load", "acc_rstb", "d"])
    evaluation = evaluation_cycles(schedule, challenge, names)
    schedule.add()
    columns = ["xplus", "xzero", "xminus"]
    t_step = mb.change(evaluation)
    lines = deck_start(run, "model: nominal column, forced imbalance and trip level", run.nominal_header)
    lines += mb.supplies() + periphery(columns, rows)
    lines += initial_cells(columns, [c & 1 for c in challenge])
    lines += mb.title("Forced imbalance") + [
        "* A current step into one bitline from the start of the evaluation cycle;",
        "* the pair of columns with opposite steps cancels the layout's own split.",
        f"Iplus  0 xplus.bl  pwl(0 0 {t_step:g}n 0 {t_step + 0.1:g}n {DELTA_I:g})",
        f"Iminus xminus.bl 0 pwl(0 0 {t_step:g}n 0 {t_step + 0.1:g}n {DELTA_I:g})", ""]
    lines += mb.title("Trip level of a cell") + [
        "* The cell holds 1 and its bl is ramped down with wl high; the trip level",
        "* is the bl level at which q and qb cross.",
        "Xtrip tbl tblb twl vdd 0 bitcell",
        "Vtwl  twl  0 {vdd}",
        "Vtbl  tbl  0 pwl(0 {vdd} 1.5n {vdd} 5.5n 0)",
        "Vtblb tblb 0 pwl(0 0 1n 0 1.05n {vdd})", ""]
    lines += mb.title("Stimulus") + schedule.drivers() + [""] + schedule.step_control(1.0)
    first = rows[0]
    lines += [f".save v(clk) v(wl{first}) v(sae) v(vdd) v(tbl) v(xtrip.q) v(xtrip.qb)"]
    for name in columns:
        lines.append(f"+ v({name}.bl) v({name}.blb)")
    lines += ["", ".control"]
    for index, (name, vdd, temp) in enumerate(CONDITIONS):
        lines += set_condition(vdd, temp) + [schedule.tran(1.0)] + [
            "let half = v(vdd)[0] / 2",
            "let flip = v(xtrip.q) - v(xtrip.qb)",
            "meas tran v_trip find v(tbl) when flip=0 fall=1 td=1.5n",
            f"meas tran t_clk when v(clk)=$&half rise=1 td={t_step:g}n",
            f"meas tran t_wl when v(wl{first})=$&half rise=1 td={t_step:g}n",
            f"meas tran t_sae when v(sae)=$&half rise=1 td={t_step:g}n",
            "let common = (v(xzero.bl) + v(xzero.blb)) / 2",
            "let split = ((v(xplus.bl) - v(xplus.blb)) - (v(xminus.bl) - v(xminus.blb))) / 2",
            "let own = v(xzero.bl) - v(xzero.blb)",
            "meas tran t_trip when common=$&v_trip fall=1 td=$&t_wl",
            "meas tran split_trip find split at=$&t_trip",
            "meas tran split_sae find split at=$&t_sae",
            "meas tran common_sae find common at=$&t_sae",
            "meas tran own_sae find own at=$&t_sae"]
        for key in ("v_trip", "t_clk", "t_wl", "t_sae", "t_trip", "split_trip", "split_sae",
                    "common_sae", "own_sae"):
            lines.append(f'echo "@ {name} {key} = $&{key}"')
        lines.append("destroy all")
    lines += ["rusage time", ".endc", ".end"]
    return supply_scaled(lines)


def nominal_figures(records):
    figures = {}
    for name, vdd, _ in CONDITIONS:
        v = {key: get(records, name, key) for key in
             ("v_trip", "t_clk", "t_wl", "t_sae", "t_trip", "split_trip", "split_sae", "common_sae")}
        if v["split_trip"] <= 0 or v["split_sae"] <= v["split_trip"]:
            fail(f"{name}: forced imbalance not amplified ({v['split_trip']:.3g} V to {v['split_sae']:.3g} V)")
        gain = v["split_sae"] / v["split_trip"]
        t_se = v["t_sae"] - v["t_wl"]
        t_lin = v["t_trip"] - v["t_wl"]
        if not 0 < t_lin < t_se:
            fail(f"{name}: trip at {t_lin * 1e9:.3f} ns lies outside wl to sae ({t_se * 1e9:.3f} ns)")
        figures[name] = {
            "vdd": vdd, "v_trip": v["v_trip"], "t_se": t_se, "t_lin": t_lin,
            "gain": gain, "tau_c": (t_se - t_lin) / math.log(gain),
            "t_wl": v["t_wl"] - v["t_clk"], "v_cm": v["common_sae"],
            "v_mid": (vdd + v["v_trip"]) / 2}
    return figures


# ==============================================================================
# Dies: compared columns with their read currents, offsets and decisions
# ==============================================================================
def read_slot(row, start):
    on = start + 0.25 * row
    return on + 0.03, on + 0.21, on + 0.19


def current_shapes():
    """Wordline shapes and bitline levels of the current analysis, in ns.

    Every cell is written 0 at once, then each row is read alone with both
    bitlines at the middle of the linear phase; then 1s, then reads.
    """
    wl = {}
    for row in range(ROWS):
        points = [(0, 0), (0.5, 0), (0.55, 1), (1.45, 1), (1.5, 0)]
        for start in (2.5, 8.5):
            on, off, _ = read_slot(row, start)
            points += [(on - 0.02, 0), (on, 1), (off, 1), (off + 0.02, 0)]
            if start == 2.5:
                points += [(6.5, 0), (6.55, 1), (7.45, 1), (7.5, 0)]
        wl[row] = " ".join(f"{t:g}n {v}" for t, v in points)
    # shares of vdd and of the middle level on each bitline
    bl = ("0 1 0.5n 1 0.55n 0 1.45n 0 1.5n 0 6.5n 0 6.55n 1 7.45n 1 7.5n 0",
          "0 0 1.45n 0 1.5n 1 6.5n 1 6.55n 0 7.45n 0 7.5n 1")
    blb = ("0 1 1.45n 1 1.5n 0",
           "0 0 1.45n 0 1.5n 1 6.5n 1 6.55n 0 7.45n 0 7.5n 1")
    return wl, bl, blb


# Sense pulses: sae high from 0.5 to 0.95 ns of each 1 ns step, decision at 0.9 ns
SENSE_STEPS = 16
COARSE_MV = [-60 + 8 * k for k in range(SENSE_STEPS)]
FINE_MV = [-7.5 + 1.0 * k for k in range(SENSE_STEPS)]


def stair(levels_mv):
    points = []
    for k, level in enumerate(levels_mv):
        points += [(k + 0.0, level), (k + 0.02, level)] if k == 0 else [(k, levels_mv[k - 1]), (k + 0.02, level)]
    return " ".join(f"{t:g}n {v * 1e-3:.5g}" for t, v in points)


def sae_pulses(count):
    points = [(0, 0)]
    for k in range(count):
        points += [(k + 0.5, 0), (k + 0.55, 1), (k + 0.93, 1), (k + 0.98, 0)]
    return " ".join(f"{t:g}n {v}" for t, v in points)


def offset_from_zeros(zeros, levels_mv):
    """Offset from the count of steps decided 0 on a rising staircase."""
    step = levels_mv[1] - levels_mv[0]
    return (levels_mv[0] + step * zeros - step / 2) * 1e-3


def dies_deck(run, challenges, nominal):
    columns = [f"xd{d}" for d in range(run.dies)]
    rows = list(range(ROWS))
    names = {i: f"sel{i}" for i in rows}
    schedule = mb.Schedule(list(names.values()) + ["re", "we", "eval", "acc_load", "acc_rstb", "d"])
    evaluations = [evaluation_cycles(schedule, c, names) for c in challenges]
    schedule.add("write 1 to row 15", we=1, d=1, **{names[FAR_ROW]: 1})
    read_one = schedule.add("read row 15", mb.TICK_EVAL_NS, re=1, **{names[FAR_ROW]: 1})
    schedule.add("write 0 to row 15", we=1, d=0, **{names[FAR_ROW]: 1})
    read_zero = schedule.add("read row 15", mb.TICK_EVAL_NS, re=1, **{names[FAR_ROW]: 1})
    schedule.add()

    fills = [0] * ROWS
    for challenge in challenges:
        for i in active(challenge):
            fills[i] = challenge[i] & 1

    wl_shape, bl_shape, blb_shape = current_shapes()
    vdd_own = nominal[run.own]["vdd"]
    timing = {"big_plus": (vdd_own, vdd_own / 2), "big_minus": (vdd_own / 2, vdd_own),
              "small_plus": (vdd_own, vdd_own - SMALL_SPLIT_V),
              "small_minus": (vdd_own - SMALL_SPLIT_V, vdd_own)}
    lines = deck_start(run, "model: dies, read currents, offsets and decisions", run.header)
    lines += mb.supplies() + periphery(columns, rows) + initial_cells(columns, fills)

    # Fixture resistors stay open (1e15 ohm) outside their own analysis, where
    # the control section sets them to 1 ohm with alter, which needs no reset.
    current_set, sense_set = [], []
    lines += mb.title("Current fixture") + [
        "* Forces every wordline and both bitlines of each die, with precharge held off.",
        "Vmid vmid 0 1.2",
        f"Vabl abl 0 pwl({bl_shape[0]})", f"Vbbl bbl 0 pwl({bl_shape[1]})",
        f"Vablb ablb 0 pwl({blb_shape[0]})", f"Vbblb bblb 0 pwl({blb_shape[1]})",
        "Bcbl  cbl  0 V = V(abl) * V(vdd) + V(bbl) * V(vmid)",
        "Bcblb cblb 0 V = V(ablb) * V(vdd) + V(bblb) * V(vmid)"]
    for row in rows:
        lines += [f"Vawl{row} awl{row} 0 pwl({wl_shape[row]})", f"Bcwl{row} cwl{row} 0 V = V(awl{row}) * V(vdd)",
                  f"Rcwl{row} cwl{row} wl{row} {R_OPEN}"]
        current_set.append(f"rcwl{row}")
    lines += [f"Rcpchb vdd pchb {R_OPEN}", f"Rcsae 0 sae {R_OPEN}"]
    current_set += ["rcpchb", "rcsae"]
    for d, name in enumerate(columns):
        lines += [f"Vmbl{d}  cbl  mbl{d}  0", f"Rcbl{d}  mbl{d}  {name}.bl  {R_OPEN}",
                  f"Vmblb{d} cblb mblb{d} 0", f"Rcblb{d} mblb{d} {name}.blb {R_OPEN}"]
        current_set += [f"rcbl{d}", f"rcblb{d}"]

    lines += [""] + mb.title("Sense fixture") + [
        "* Sae pulses once a nanosecond while the bitline split steps up a staircase",
        "* about a centre set for each die (offset), or through four set levels (timing).",
        "Vcm vcm 0 0.7", "Vselect select 0 1", "Vtiming timing 0 0",
        f"Vcoarse coarse 0 pwl({stair(COARSE_MV)})", f"Vfine fine 0 pwl({stair(FINE_MV)})",
        "Vtbl tbl 0 pwl(" + stair([1e3 * high for high, _ in timing.values()]) + ")",
        "Vtblb tblb 0 pwl(" + stair([1e3 * low for _, low in timing.values()]) + ")",
        f"Vasae asae 0 pwl({sae_pulses(SENSE_STEPS)})", "Bssae ssae 0 V = V(asae) * V(vdd)",
        f"Rspchb vdd pchb {R_OPEN}", f"Rssae ssae sae {R_OPEN}"]
    sense_set += ["rspchb", "rssae"]
    for row in rows:
        lines += [f"Rswl{row} wl{row} 0 {R_OPEN}"]
        sense_set.append(f"rswl{row}")
    for d, name in enumerate(columns):
        split = f"(V(centre{d}) + V(select) * V(coarse) + (1 - V(select)) * V(fine))"
        lines += [f"Vcentre{d} centre{d} 0 0",
                  f"Bsbl{d}  sbl{d}  0 V = V(timing) * V(tbl) + (1 - V(timing)) * min(V(vcm) + {split} / 2, V(vdd))",
                  f"Bsblb{d} sblb{d} 0 V = V(timing) * V(tblb) + (1 - V(timing)) * min(V(vcm) - {split} / 2, V(vdd))",
                  f"Rsbl{d}  sbl{d}  {name}.bl  {R_OPEN}", f"Rsblb{d} sblb{d} {name}.blb {R_OPEN}"]
        sense_set += [f"rsbl{d}", f"rsblb{d}"]
    lines += [""] + mb.title("Stimulus") + schedule.drivers() + [""] + schedule.step_control(1.0)

    saved = ["v(vdd)", "v(sae)", "v(clk)"] + [f"v(wl{r})" for r in sorted({active(c)[0] for c in challenges} | {FAR_ROW})]
    for d, name in enumerate(columns):
        saved += [f"v({name}.bl)", f"v({name}.blb)", f"v({name}.saq)", f"v({name}.saqb)", f"v(q_{name})",
                  f"i(vmbl{d})", f"i(vmblb{d})"]
    lines += [".save " + " ".join(saved[:8])] + ["+ " + " ".join(saved[k:k + 8]) for k in range(8, len(saved), 8)]
    lines += ["", ".control"]

    def switch(names, value):
        return [f"alter {name} = {value}" for name in names]

    def count_zeros(name, stage):
        out = []
        for d, col in enumerate(columns):
            out.append(f"let zeros{d} = 0")
            for k in range(SENSE_STEPS):
                out += [f"meas tran hi find v({col}.saq) at={k + 0.9:g}n",
                        f"meas tran lo find v({col}.saqb) at={k + 0.9:g}n",
                        f"let zeros{d} = zeros{d} + (hi < lo)"]
            out.append(f'echo "@ {name} {stage} {d} = $&zeros{d}"')
        return out

    for name, vdd, temp in CONDITIONS:
        n = nominal[name]
        lines += set_condition(vdd, temp) + [f"alter vmid = {n['v_mid']:.5g}"]

        # read currents
        lines += switch(current_set, R_FORCE) + ["tran 20p 12.6n"]
        for d in range(run.dies):
            lines += [f"meas tran base0 find i(vmbl{d}) at=2.4n", f"meas tran base1 find i(vmblb{d}) at=8.4n"]
            for row in rows:
                lines += [f"meas tran zero find i(vmbl{d}) at={read_slot(row, 2.5)[2]:g}n",
                          f"meas tran one find i(vmblb{d}) at={read_slot(row, 8.5)[2]:g}n",
                          "let zero = zero - base0", "let one = one - base1",
                          f'echo "@ {name} i0 {d} {row} = $&zero"', f'echo "@ {name} i1 {d} {row} = $&one"']
        lines += ["destroy all"] + switch(current_set, R_OPEN) + switch(sense_set, R_FORCE)

        # offsets at the PUF common mode: a coarse staircase, then a fine one
        # about each die's coarse offset
        lines += [f"alter vcm = {n['v_cm']:.5g}", "alter vselect = 1"]
        lines += [f"alter vcentre{d} = 0" for d in range(run.dies)]
        lines += [f"tran 20p {SENSE_STEPS}n"] + count_zeros(name, "coarse")
        step = (COARSE_MV[1] - COARSE_MV[0]) * 1e-3
        for d in range(run.dies):
            lines += [f"let centre = {COARSE_MV[0] * 1e-3:g} + {step:g} * zeros{d} - {step / 2:g}",
                      f"alter vcentre{d} = $&centre"]
        lines += ["destroy all"]
        lines += ["alter vselect = 0", f"tran 20p {SENSE_STEPS}n"] + count_zeros(name, "fine") + ["destroy all"]

        # sense timing at the corner's own condition: a half-supply split gives
        # t_0, a small one tau_sa; the model compares access times there alone
        if name == run.own:
            lines += ["alter vtiming = 1", f"tran 5p {len(timing)}n", "let half = v(vdd)[0] / 2"]
            for k, (case, (high, low)) in enumerate(timing.items()):
                output = "saq" if high > low else "saqb"
                lines.append(f"meas tran t_sae when v(sae)=$&half rise=1 td={k + 0.3:g}n")
                for d, col in enumerate(columns):
                    lines += [f"meas tran t_out when v({col}.{output})=$&half rise=1 td={k + 0.3:g}n",
                              "let delay = t_out - t_sae", f'echo "@ {name} {case} {d} = $&delay"']
            lines += ["destroy all", "alter vtiming = 0"]
        lines += switch(sense_set, R_OPEN)

        # decisions and reads at the corner's own condition
        if name == run.own:
            lines += [schedule.tran(1.0), "let half = v(vdd)[0] / 2"]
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
            for case, cycle, output in (("one", read_one, "saq"), ("zero", read_zero, "saqb")):
                td = mb.change(cycle)
                lines += [f"meas tran t_wl when v(wl{FAR_ROW})=$&half rise=1 td={td:g}n",
                          f"meas tran t_sae when v(sae)=$&half rise=1 td={td:g}n",
                          "let t_se = t_sae - t_wl", f'echo "@ {name} t_se_read_{case} = $&t_se"']
                for d, col in enumerate(columns):
                    lines += [f"meas tran t_out when v({col}.{output})=$&half rise=1 td={td:g}n",
                              "let access = t_out - t_wl", f'echo "@ {name} access_{case} {d} = $&access"']
            lines += ["destroy all"]
    lines += ["rusage time", ".endc", ".end"]
    return supply_scaled(lines), evaluations


# ==============================================================================
# The other fifteen columns of each die: schematic cells and amplifiers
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
    """Read currents of the other fifteen columns of one die, at each condition.

    Each die has a deck of its own to bound the memory of a run; the decks
    share one netlist, so each takes its own seed.
    """
    header = run.dir / f"header_cells{die}.spice"
    header.write_text(re.sub(r"^\.option seed=\d+", f".option seed={run.cell_seed(die)}",
                             run.header.read_text(), flags=re.M))
    lines = deck_start(run, f"model: read currents of the other columns' cells, die {die}", header)
    lines += read_paths()
    lines += ["* Supplies and the middle level are set with alter for each condition.",
              "Vdd  vdd  0 1.8", "Vmid vmid 0 1.2", ""]
    lines += mb.title("Cells, each side on its own ammeter")
    tags = [f"{c}_{r}" for c in range(1, COLUMNS) for r in range(ROWS)]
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
    expected = len(CONDITIONS) * 2 * (COLUMNS - 1) * ROWS
    if len(records) != expected:
        fail(f"cells{die}: {len(records)} currents, {expected} expected")
    return records


def sense_deck(run, nominal):
    amps = [(d, c) for d in range(run.dies) for c in range(1, COLUMNS)]
    lines = deck_start(run, "model: offsets of the other columns' sense amplifiers", run.header)
    lines += ["* Supplies are set with alter for each condition, since a reset reloads the deck.",
              "Vdd vdd 0 1.8", "Vbench vbench 0 1.8",
              f"Vasae asae 0 pwl(0 0 {SAE_FORCED_NS}n 0 {SAE_FORCED_NS + 0.1}n 1)",
              "Bsae sae_in 0 V = V(asae) * V(vbench)"]
    lines += mb.title("Amplifiers, each with its bitline capacitance and output load")
    for k, (d, c) in enumerate(amps):
        tag = f"{d}_{c}"
        if k % 15 == 0:
            lines.append(f"Xsae{k // 15} sae_in 0 0 vbench vbench sae{k // 15} sky130_fd_sc_hd__buf_8")
        lines += [f"Xs{tag} bl{tag} blb{tag} sae{k // 15} q{tag} qb{tag} vdd 0 sense_amp",
                  f"Vbl{tag}  sbl{tag}  0 0", f"Rbl{tag}  sbl{tag}  bl{tag}  10k",
                  f"Vblb{tag} sblb{tag} 0 0", f"Rblb{tag} sblb{tag} blb{tag} 10k",
                  f"Cbl{tag} bl{tag} 0 {run.c_bl:.4g}", f"Cblb{tag} blb{tag} 0 {run.c_blb:.4g}",
                  f"Cq{tag} q{tag} 0 2f", f"Cqb{tag} qb{tag} 0 2f"]
    saved = [f"v(q{d}_{c}) v(qb{d}_{c})" for d, c in amps]
    lines += [".save " + saved[0]] + ["+ " + s for s in saved[1:]] + ["", ".control"]
    for name, vdd, temp in CONDITIONS:
        lines += [f"alter vdd = {vdd}", f"alter vbench = {vdd}", f"option temp={temp}",
                  f"let v_cm = {nominal[name]['v_cm']:.5g}"]
        for d, c in amps:
            lines += [f"let low{d}_{c} = {-OFFSET_RANGE_V}", f"let high{d}_{c} = {OFFSET_RANGE_V}"]
        lines += ["let step = 0", "while step < 8"]
        for d, c in amps:
            tag = f"{d}_{c}"
            lines += [f"  let middle = (low{tag} + high{tag}) / 2",
                      "  let level = v_cm + middle / 2", f"  alter vbl{tag} = $&level",
                      "  let level = v_cm - middle / 2", f"  alter vblb{tag} = $&level"]
        lines += [f"  tran 20p {SENSE_STOP_NS}n", "  let last = length(time) - 1"]
        for d, c in amps:
            tag = f"{d}_{c}"
            lines += [f"  let middle = (low{tag} + high{tag}) / 2",
                      f"  if v(q{tag})[last] > v(qb{tag})[last]", f"    let high{tag} = middle",
                      "  else", f"    let low{tag} = middle", "  end"]
        lines += ["  destroy all", "  let step = step + 1", "end"]
        for d, c in amps:
            tag = f"{d}_{c}"
            lines += [f"let offset = (low{tag} + high{tag}) / 2", f'echo "@ {name} v_os {d} {c} = $&offset"']
    lines += ["rusage time", ".endc", ".end"]
    return lines


def noise_deck(run, nominal):
    lines = deck_start(run, "model: sense noise estimate from .noise", run.noise_header)
    lines += [".param v_cm=0.6", "Vdd vdd 0 {vdd}",
              "* Tracking phase, sae low: the noise on the latch inputs is what sae samples.",
              "Vsae sae 0 0",
              "Vbl  bl  0 dc {v_cm} ac 1", "Vblb blb 0 dc {v_cm}",
              f"Cbl bl 0 {run.c_bl:.4g}", f"Cblb blb 0 {run.c_blb:.4g}",
              "Xn bl blb sae q qb vdd 0 sense_amp", "Cq q 0 2f", "Cqb qb 0 2f", "", ".control"]
    for name, vdd, temp in CONDITIONS:
        lines += condition_lines(vdd, temp) + [f"alterparam v_cm={nominal[name]['v_cm']:.5g}", "reset",
                                               "noise v(xn.sense_bl, xn.sense_blb) vbl dec 20 1k 100g",
                                               "let sigma = onoise_total",
                                               f'echo "@ {name} sigma_n = $&sigma"', "destroy all"]
    lines += ["rusage time", ".endc", ".end"]
    return lines


# ==============================================================================
# Model runs
# ==============================================================================
def die_offset(dies, name, die):
    coarse = offset_from_zeros(get(dies, name, "coarse", die), COARSE_MV)
    return coarse + offset_from_zeros(get(dies, name, "fine", die), FINE_MV)


def die_parameters(run, name, die, nominal, dies, cells, sense, noise):
    n = nominal[name]
    own = lambda case: get(dies, run.own, case, die)  # noqa: E731
    t_0 = (own("big_plus") + own("big_minus")) / 2
    taus = []
    v_os = die_offset(dies, run.own, die)
    for case, split in (("small_plus", SMALL_SPLIT_V), ("small_minus", -SMALL_SPLIT_V)):
        drive = abs(split - v_os)
        big = own("big_plus" if split > 0 else "big_minus")
        taus.append((own(case) - big) / math.log((nominal[run.own]["vdd"] / 2) / drive))
    v_os = die_offset(dies, name, die)
    tau_sa = max(float(np.mean(taus)), 1e-13)
    sigma_n = get(noise, name, "sigma_n")
    t_se_read = get(dies, name, "t_se_read_one") if name == run.own else n["t_se"]
    lines = [f"# generated by benches/model.py: condition {name}, die {die}",
             f"vdd {n['vdd']}", f"v_trip {n['v_trip']:.6g}", f"t_se {n['t_se']:.6g}",
             f"t_se_read {t_se_read:.6g}", f"t_wl {n['t_wl']:.6g}", f"tau_c {n['tau_c']:.6g}",
             f"v_swing {n['vdd'] / 2:.6g}"]
    for c in range(COLUMNS):
        if c == 0:
            os_c, currents = v_os, [(get(dies, name, "i0", die, r), get(dies, name, "i1", die, r)) for r in range(ROWS)]
        else:
            os_c = get(sense, name, "v_os", die, c)
            currents = [(get(cells, name, "i0", die, c, r), get(cells, name, "i1", die, c, r)) for r in range(ROWS)]
        for i0, i1 in currents:
            if i0 <= 0 or i1 <= 0:
                fail(f"{name}: a read current of die {die} column {c} is not positive")
        lines.append(f"column {c} {run.c_bl:.6g} {run.c_blb:.6g} {os_c:.6g} {sigma_n:.6g} {tau_sa:.6g} {t_0:.6g}")
        lines += [f"cell {c} {r} {i0:.6g} {i1:.6g}" for r, (i0, i1) in enumerate(currents)]
    return lines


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
    challenge_file = run.dir / "challenges.txt"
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
        elif words[0] == "access":
            access[words[1]] = [float(v) for v in words[2:]]
        else:
            fail(f"model run {tag}: unparsed line {line!r}")
    if len(bits) != len(challenges) or set(access) != {"one", "zero"}:
        fail(f"model run {tag}: incomplete output")
    return np.array(bits), np.array(splits), access


# ==============================================================================
# Main
# ==============================================================================
def main():
    run = Run()
    compared = compare_challenges()
    model_challenges = compared + [list(c) for c in draw(4, MODEL_COUNT, MODEL_SEED)]

    nominal = nominal_figures(run.ngspice("nominal", nominal_deck(run, compared[0])))
    dies_lines, _ = dies_deck(run, compared, nominal)
    dies = run.ngspice("dies", dies_lines)
    cells = {}
    for die in range(run.dies):
        text = run.ngspice(f"cells{die}", cells_deck(run, nominal, die), records=False)
        cells.update(cells_records(text, die))
    sense = run.ngspice("sense", sense_deck(run, nominal))
    noise = run.ngspice("noise", noise_deck(run, nominal))

    responses, splits, access = {}, {}, {}
    for index, (name, _, _) in enumerate(CONDITIONS):
        per_die = []
        for die in range(run.dies):
            params = die_parameters(run, name, die, nominal, dies, cells, sense, noise)
            bits, split, times = run_model(run, params, model_challenges, 100 * index + die + 1, f"{name}_{die}")
            per_die.append((bits, split, times))
        responses[name] = np.array([p[0] for p in per_die])
        splits[name] = np.array([p[1] for p in per_die])
        access[name] = [p[2] for p in per_die]

    # ---- Figures ---------------------------------------------------------------
    own = run.own
    reference = responses["ref"]
    others = {name: responses[name] for name, _, _ in CONDITIONS[1:]}
    ber, worst, rates = mf.worst_bit_error_rate(reference, others)
    print(f"ber = {ber:.5g}")
    for name, rate in rates.items():
        print(f"ber_{name} = {rate:.5g}")
    if run.dies >= 2:
        print(f"hd_frac = {mf.between_die_distance(reference):.5g}")

    count = len(compared)
    transistor_bits = np.array([[get(dies, own, "bit", k, d) for k in range(count)] for d in range(run.dies)])
    transistor_split = np.array([[get(dies, own, "dv", k, d) for k in range(count)] for d in range(run.dies)])
    model_bits = responses[own][:, :count, 0]
    share, judged = mf.agreement(model_bits, transistor_bits, transistor_split)
    print(f"agreement = {share:.5g}")
    print(f"agreement_judged = {judged}")
    print(f"transistor_unresolved_share = {mf.unresolved_share(transistor_split):.5g}")
    print(f"model_unresolved_share = {mf.unresolved_share(splits[own][:, :, 0]):.5g}")
    print(f"model_unresolved_share_all = {mf.unresolved_share(splits[own]):.5g}")

    model_ns, transistor_ns = [], []
    for d in range(run.dies):
        for case in ("one", "zero"):
            model_ns.append(access[own][d][case][0] * 1e9)
            transistor_ns.append(get(dies, own, f"access_{case}", d) * 1e9)
    print(f"access_error_pct = {mf.access_error_pct(model_ns, transistor_ns):.4g}")
    print(f"access_transistor_ns = {max(transistor_ns):.4g}")
    print(f"access_model_ns = {max(model_ns):.4g}")

    n = nominal[own]
    print(f"gain = {n['gain']:.4g}")
    print(f"tau_c_ps = {n['tau_c'] * 1e12:.4g}")
    print(f"v_trip_v = {n['v_trip']:.4g}")
    print(f"v_cm_v = {n['v_cm']:.4g}")
    print(f"sigma_n_mv = {get(noise, own, 'sigma_n') * 1e3:.4g}")
    for d in range(run.dies):
        print(f"v_os_mv_die{d} = {die_offset(dies, own, d) * 1e3:.4g}")
        print(f"dv_mv_die{d} = {transistor_split[d][0] * 1e3:.4g}")
    print(f"c_bl_ff = {run.c_bl * 1e15:.4g}")
    print(f"c_blb_ff = {run.c_blb * 1e15:.4g}")

    if run.mismatch and share < AGREEMENT_MIN:
        print(f"model bench: agreement {share:.3f} is below {AGREEMENT_MIN}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
