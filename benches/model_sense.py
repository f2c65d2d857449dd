# ==============================================================================
# model_sense.py  sense amplifier decks of the model bench
# ==============================================================================

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import make_benches as mb   # noqa: E402

# ---- Conditions --------------------------------------------------------------
CONDITIONS = (("ref", 1.8, 27), ("v162_t0", 1.62, 0), ("v162_t85", 1.62, 85),
              ("v198_t0", 1.98, 0), ("v198_t85", 1.98, 85))

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# ---- Fixtures ----------------------------------------------------------------
# The bitlines are biased through a large resistor, so the operating point sets
# their levels and they float on their own capacitance through a decision.
R_BIAS = "1meg"
R_NOISE = "100k"            # bitline bias in the noise deck, pole near 100 MHz
AMPLIFIERS_PER_BUFFER = 16
SAE_START_NS = 0.02
SAE_EDGE_NS = 0.1

# ---- Offset search -----------------------------------------------------------
OFFSET_RANGE_V = 0.256
OFFSET_STEPS = 9            # a final interval of 1 mV
OFFSET_STEP_MAX_PS = 20     # 30 ps moved offsets by up to 3 mV

# At the PUF common mode the latch settles near a trip point where both pairs
# are close to threshold, so it regenerates slowly (tau about 90 ps at 1.8 V
# 27 C and 320 ps at 1.62 V 0 C, tt). Each step runs until a 0.5 mV imbalance
# has taken its side at ss.
OFFSET_STOP_NS = {"ref":      1.1,
                  "v162_t0":  2.5,
                  "v162_t85": 1.4,
                  "v198_t0":  0.85,
                  "v198_t85": 0.85}

# ---- Push in a balanced contention --------------------------------------------
# Held at VDD with sense enable low from the operating point, the bitlines are
# then pulled down together by equal sinks, each
# carrying half the nominal contention current, until their mean reaches the
# PUF common mode. The split p(t) that the amplifier makes of that is referred
# to the end of the linear phase through the contention's regeneration,
#   V_push = p(t_SE) e^-(t_SE - t_lin)/tau_c + (1/tau_c) int p(t) e^-(t - t_lin)/tau_c dt
# over t_lin to t_SE, so that dV0 + V_push grows by the gain like the cells' split.
# On the compared columns at tt, a sense enable pulse followed by 3.4 or 20 ns
# of precharge before the release gave the same split within 1%.
PUSH_RELEASE_NS = 5.0
PUSH_EDGE_NS = 0.05
PUSH_STEP_MAX_PS = 50       # 20 ps moved the push by 0.4%
PUSH_HOLD_S = 1e-3          # conductance of the hold and of the common-mode sink

# A shunt of 1 Tohm on every node gives the latch's floating head and tail an
# operating point of their own for every search step. Without it each step's
# operating point went through gmin stepping, and one step on a drawn column
# with a slow sense inverter failed at its first time point. With it, the
# compared columns' search at 1.62 V, 0 C gave the same offsets in a fifth of
# the time. It carries 1.8 pA at most, against the nA of the latch's leakage.
SEARCH_OPTION = ".option rshunt=1e12"

# ---- Noise sweep -------------------------------------------------------------
NOISE_SWEEP = "dec 20 1e3 1e12"
NOISE_FLOOR_SHARE = 0.5     # least plausible sigma_n, as a share of the bitline kT/C

# ---- Timing ------------------------------------------------------------------
SMALL_SPLITS_V = (0.02, 0.01, 0.005)

# The small splits are taken about the mismatch-free amplifier's own balance
# point at the read common mode, found first by a bisection of its own. The
# drawn amplifier's layout gives it a systematic offset of a few millivolts,
# which splits of 5 mV about zero would otherwise meet unequally, and a larger
# one would turn a small split's decision round.
BALANCE_RANGE_V = 0.256
BALANCE_STEPS = 8           # a final interval of 1 mV
BALANCE_STOP_NS = 2.0       # a 1 mV imbalance has taken its side by then at ss
TIMING_STOP_NS = 3.0
TIMING_STEP_MAX_PS = 5
TIMING_AGREEMENT_S = 1e-14  # deck and reader fits must agree this closely
PIN_DELAY_MAX_S = 1e-9      # sense output to q pin, far above any corner's
PIN_SPREAD_S = 1e-12        # the mismatch-free copies of one edge agree this closely

# Output latch inputs of the column, each pair wired as an inverter
LOAD_DEVICES = {"XMSP1": "set_node saq vdd vdd", "XMSN1": "set_node saq vss vss",
                "XMRP1": "reset_node saqb vdd vdd", "XMRN1": "reset_node saqb vss vss"}


# ==============================================================================
# Shared deck pieces
# ==============================================================================
def title(text):
    return [f"* ---- {text} " + "-" * max(4, 72 - len(text))]


def deck_start(run, text, header):
    return [f"* {text}", f".include {header}", f".include {run.netlist}", f".include {run.kit_cells}",
            f".include {run.blocks}", ""]


def output_load():
    """The input devices of the column's NOR set-reset pair, one inverter per output.

    Sizes and junction areas are copied from cells/column.spice. Only the
    gates load the amplifier, so the latch's feedback pair is left out.
    """
    devices = {}
    for line in (ROOT / "cells/column.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].upper() in LOAD_DEVICES:
            devices[words[0].upper()] = " ".join([words[0], LOAD_DEVICES[words[0].upper()]] + words[5:])
    if len(devices) != len(LOAD_DEVICES):
        missing = sorted(set(LOAD_DEVICES) - set(devices))
        raise ValueError(f"cells/column.spice: output latch devices {missing} not found")
    lines = title("Output latch inputs of the column") + [".subckt output_load saq saqb vdd vss"]
    lines += [devices[name] for name in LOAD_DEVICES]
    return lines + [".ends output_load", ""]


def amplifier(run, tag, sae, split, sign=1, pin=False, cm=("cm", "cm")):
    """One sense amplifier of the drawn column with its bitlines, bias and output load.

    The amplifier carries the wire capacitance of the drawn column on its
    nets, bitlines included. The bitlines sit at cm +- V(split) / 2, so sign
    -1 swaps them. With pin, the output is the column's whole output stage into
    the q pin's load. cm names the nodes that bl and blb are split about.
    """
    if pin:
        load = [f"Xout{tag}   q{tag} qb{tag} pin{tag} vdd 0 stage_drawn"] + mb.q_load(f"pin{tag}")
    else:
        load = [f"Xload{tag}  q{tag} qb{tag} vdd 0 output_load"]
    return [f"Xamp{tag}   bl{tag} blb{tag} {sae} q{tag} qb{tag} vdd 0 sense_drawn"] + load + [
            f"Rbl{tag}    src_bl{tag}  bl{tag}  {R_BIAS}",
            f"Rblb{tag}   src_blb{tag} blb{tag} {R_BIAS}",
            f"Ebl{tag}    src_bl{tag}  {cm[0]} {split} 0 {0.5 * sign:g}",
            f"Eblb{tag}   src_blb{tag} {cm[1]} {split} 0 {-0.5 * sign:g}"]


def sae_drivers(count):
    """Kit buffers from a supply-scaled ramp, one for each group of amplifiers.

    Linear controlled sources scale the ramp and set the bitlines. A B-source
    in their place sends every operating point through source stepping.
    """
    end = SAE_START_NS + SAE_EDGE_NS
    lines = title("Sense enable") + [
        f"Vramp ramp 0 pwl(0 0 {SAE_START_NS:g}n 0 {end:g}n 1)",
        "Esae_in sae_in 0 ramp 0 1.8"]
    for group in range(math.ceil(count / AMPLIFIERS_PER_BUFFER)):
        lines.append(f"Xsae{group} sae_in 0 0 vdd vdd sae{group} sky130_fd_sc_hd__buf_8")
    return lines + [""]


def buffer_of(k):
    return f"sae{k // AMPLIFIERS_PER_BUFFER}"


def set_condition(vdd, temp, ramp=True):
    """Supply by alter and temperature by option: a reset would reload the deck."""
    lines = [f"alter vdd = {vdd}", f"option temp={temp} noinit"]
    return lines + [f"alter @esae_in[gain] = {vdd}"] if ramp else lines


def save_lines(nodes):
    lines = []
    for start in range(0, len(nodes), 8):
        lines.append(("+ " if start else ".save ") + " ".join(nodes[start:start + 8]))
    return lines


def figure(records, key):
    """A finite figure from the records, or ValueError."""
    if key not in records:
        raise ValueError(f"missing figure {' '.join(key)}")
    try:
        value = float(records[key])
    except (TypeError, ValueError):
        raise ValueError(f"figure {' '.join(key)} is {records[key]!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"figure {' '.join(key)} is {value}")
    return value


# ==============================================================================
# Push in a balanced contention
# ==============================================================================
def push_drive(c_eff, vdd, v_trip, t_lin, v_cm, t_se, tau_c):
    """Sink current on each bitline, the mean level at which it stops, and the
    times through which the push is referred to t_lin.

    Both sinks together carry the nominal contention current 2 C_eff (VDD -
    V_trip) / t_lin, so the bitlines' mean falls as fast as in the nominal run.
    """
    if not (c_eff > 0 and 0 < t_lin < t_se and tau_c > 0 and 0 < v_cm < vdd and v_trip < vdd):
        raise ValueError(f"push drive from C_eff {c_eff}, t_lin {t_lin}, t_SE {t_se}, tau_c {tau_c}, "
                         f"V_cm {v_cm} at {vdd} V")
    return {"i_half": c_eff * (vdd - v_trip) / t_lin, "v_cm": v_cm, "t_lin": t_lin,
            "t_se": t_se, "tau_c": tau_c}


def push_sources():
    """Mode, hold and sink controls; every push source is off while pmode is 0."""
    end = PUSH_RELEASE_NS + PUSH_EDGE_NS
    return title("Push controls") + [
        "Vpmode pmode 0 0",
        f"Vhold hold 0 pwl(0 1 {PUSH_RELEASE_NS:g}n 1 {end:g}n 0)",
        f"Vsink sink 0 pwl(0 0 {PUSH_RELEASE_NS:g}n 0 {end:g}n 1)",
        "Vihalf ihalf 0 0", "Vvcmt vcmt 0 0", ""]


def push_bitlines(tag, bl, blb):
    """Hold at VDD, then equal sinks set by the pair's mean level."""
    mean = f"(V({bl}) + V({blb})) / 2"
    lines = []
    for side, node in (("bl", bl), ("blb", blb)):
        lines += [f"Bph{side}{tag} 0 {node} I = V(pmode) * V(hold) * {PUSH_HOLD_S:g} * (V(vdd) - V({node}))",
                  f"Bps{side}{tag} {node} 0 I = V(pmode) * V(sink) * "
                  f"min(V(ihalf), {PUSH_HOLD_S:g} * ({mean} - V(vcmt)))"]
    return lines


def push_control(name, vdd, drive, pairs):
    """The push transient of one condition, for each (tag, bl, blb)."""
    at = PUSH_RELEASE_NS + drive["t_lin"] * 1e9
    se = PUSH_RELEASE_NS + drive["t_se"] * 1e9
    tau = drive["tau_c"] * 1e9
    lines = ["alter vpmode = 1", "alter @esae_in[gain] = 0",
             f"alter vihalf = {drive['i_half']:.5g}", f"alter vvcmt = {drive['v_cm']:.5g}",
             f"tran 5p {se + 0.02:.5g}n 0 {PUSH_STEP_MAX_PS:g}p",
             f"let weight = exp(-(time * 1e9 - {at:.5g}) / {tau:.5g}) * (time * 1e9 ge {at:.5g})"]
    for tag, bl, blb in pairs:
        lines += [f"let push = v({bl}) - v({blb})", "let weighted = integ(push * weight)",
                  f"meas tran p_se find push at={se:.5g}n", f"meas tran i_se find weighted at={se:.5g}n",
                  f"let v_push = p_se * {math.exp(-(se - at) / tau):.6g} + i_se / {drive['tau_c']:.6g}",
                  f'echo "@ {name} push {tag} = $&v_push"']
    return lines + ["destroy all", "alter vpmode = 0", f"alter @esae_in[gain] = {vdd}"]


def read_pushes(records, conditions, tags):
    """{(condition, tag): push in volts}; a push as large as the swing fails."""
    pushes = {}
    for name, vdd, _ in conditions:
        for tag in tags:
            value = figure(records, (name, "push", str(tag)))
            if abs(value) >= vdd / 2:
                raise ValueError(f"{name}: push of {tag} is {value * 1e3:.0f} mV, a decision, not a push")
            pushes[(name, tag)] = value
    return pushes


# ==============================================================================
# Offsets at the PUF common mode
# ==============================================================================
def offsets_deck(run, conditions, v_cm, amplifiers, drives, stop_ns=None):
    """Offsets and pushes of the model dies' amplifiers.

    Each amplifier carries the drawn column's wiring, and its bitlines are made
    up to C_eff of the condition, so that the push meets the column's load.
    """
    stop_ns = stop_ns or OFFSET_STOP_NS
    lines = deck_start(run, "model: sense amplifier offsets at the PUF common mode", run.header)
    lines += [SEARCH_OPTION] + output_load()
    lines += ["Vdd vdd 0 1.8", "Vcm cm  0 0.6", ""]
    lines += sae_drivers(amplifiers) + push_sources()

    # Each amplifier is its own instance, so it draws its own mismatch.
    lines += title("Amplifiers")
    for k in range(amplifiers):
        lines += [f"Vd{k} d{k} 0 0"] + amplifier(run, k, buffer_of(k), f"d{k}")
        lines += [f"Cpx{k} bl{k} 0 1f", f"Cpxb{k} blb{k} 0 1f"] + push_bitlines(k, f"bl{k}", f"blb{k}")
    latch = [f"v(xamp{k}.xsense_sense_bl) v(xamp{k}.xsense_sense_blb)" for k in range(amplifiers)]
    latch += [f"v(bl{k}) v(blb{k})" for k in range(amplifiers)]
    lines += [""] + save_lines(latch) + ["", ".control"]

    # Bisection on every amplifier at once. Each step is a transient of its own
    # from an operating point at the tested split, so no decision carries over
    # into the next. A decision for bl moves the split down. The side is read
    # on the latch nodes, because at the PUF common mode both outputs rise
    # while the latch is still unresolved.
    for name, vdd, temp in conditions:
        extra = drives[name]["c_extra"]
        lines += set_condition(vdd, temp) + [f"alter vcm = {v_cm[name]:.5g}"]
        for k in range(amplifiers):
            lines += [f"alter cpx{k} = {extra:.5g}", f"alter cpxb{k} = {extra:.5g}"]
        lines += push_control(name, vdd, drives[name], [(k, f"bl{k}", f"blb{k}") for k in range(amplifiers)])
        lines += [f"let step = {OFFSET_RANGE_V / 2:g}"]
        lines += [f"let split{k} = 0" for k in range(amplifiers)]
        lines += [f"repeat {OFFSET_STEPS}"]
        lines += [f"  alter vd{k} = $&split{k}" for k in range(amplifiers)]
        lines += [f"  tran 1p {stop_ns[name]:g}n 0 {OFFSET_STEP_MAX_PS:g}p", "  let last = length(time) - 1"]
        for k in range(amplifiers):
            side = f"v(xamp{k}.xsense_sense_bl)[last] gt v(xamp{k}.xsense_sense_blb)[last]"
            lines.append(f"  let split{k} = split{k} + step * (1 - 2 * ({side}))")
        lines += ["  destroy all", "  let step = step / 2", "end"]
        lines += [f'echo "@ {name} v_os {k} = $&split{k}"' for k in range(amplifiers)]
    return lines + ["rusage time", ".endc", ".end"]


def read_offsets(records, conditions, amplifiers):
    """{(condition, k): offset in volts}; an offset at the edge of the search fails."""
    edge = OFFSET_RANGE_V * (1 - 0.5 ** OFFSET_STEPS) - 1e-6
    offsets = {}
    for name, _, _ in conditions:
        for k in range(amplifiers):
            value = figure(records, (name, "v_os", str(k)))
            if abs(value) >= edge:
                raise ValueError(f"{name}: offset of amplifier {k} at the edge of the search "
                                 f"({value * 1e3:.1f} mV)")
            offsets[(name, k)] = value
    return offsets


# ==============================================================================
# Sense noise in the tracking phase
# ==============================================================================
def noise_deck(run, conditions, v_cm):
    # Each bitline is biased through a resistor, whose noise on the bitline
    # capacitance integrates to kT/C. Note that the latch inputs carry their own
    # kT/C while sae is low, and with about 10 fF on each node it sets most of
    # sigma_n. The input source is in series with one resistor only, because a
    # common-mode input has no gain to the output.
    lines = deck_start(run, "model: sense noise estimate in the tracking phase", run.noise_header)
    lines += output_load()
    lines += ["Vdd vdd 0 1.8", "Vsae sae 0 0", "Vcm cm 0 0.6", "Vin cm in_bl dc 0 ac 1", ""]
    lines += ["Xamp   bl blb sae q qb vdd 0 sense_drawn",
              "Xload  q qb vdd 0 output_load",
              f"Rbl    in_bl bl  {R_NOISE}",
              f"Rblb   cm    blb {R_NOISE}",
              "", ".control"]
    for name, vdd, temp in conditions:
        ktc = math.sqrt(BOLTZMANN * (temp + KELVIN) * (1 / run.c_bl + 1 / run.c_blb))
        lines += set_condition(vdd, temp, ramp=False) + [
            f"alter vcm = {v_cm[name]:.5g}",
            f"noise v(xamp.xsense_sense_bl, xamp.xsense_sense_blb) vin {NOISE_SWEEP}",
            "let sigma = onoise_total",
            f'echo "@ {name} sigma_n = $&sigma"',
            f'echo "@ {name} ktc = {ktc:.6g}"',
            "destroy all"]
    return lines + ["rusage time", ".endc", ".end"]


def read_noise(records, conditions):
    """{condition: {"sigma_n": volts, "ktc": volts}}, both rms and differential.

    sigma_n is an estimate from .noise in the tracking phase, and ktc is the
    bitline pair's kT/C for comparison.
    """
    noise = {}
    for name, _, _ in conditions:
        sigma = figure(records, (name, "sigma_n"))
        ktc = figure(records, (name, "ktc"))
        if ktc <= 0:
            raise ValueError(f"{name}: kT/C of {ktc} V")
        if sigma < NOISE_FLOOR_SHARE * ktc:
            raise ValueError(f"{name}: sigma_n {sigma * 1e3:.3g} mV is below {NOISE_FLOOR_SHARE} of "
                             f"the bitline kT/C ({ktc * 1e3:.3g} mV)")
        noise[name] = {"sigma_n": sigma, "ktc": ktc}
    return noise


# ==============================================================================
# Balance point of the mismatch-free amplifier at the read common mode
# ==============================================================================
def balance_deck(run, conditions, read_cm):
    """Bisection for the split BL - BLB at which the mismatch-free drawn
    amplifier turns from one side to the other at the read common mode.

    The deck holds the timing deck's sixteen amplifiers on one sae buffer, the
    last eight into the output stage, all at one split, so that sae has the
    timing deck's edge: with one amplifier on the buffer the faster edge moved
    the balance point by more than the smallest timed split. A decision for bl
    moves the split down.
    """
    lines = deck_start(run, "model: balance point of the sense amplifier at the read common mode",
                       run.nominal_header)
    lines += [SEARCH_OPTION] + output_load()
    lines += ["Vdd vdd 0 1.8", "Ebench vbench 0 vdd 0 1", "Vcm cm 0 1.5", "Vd d 0 0", ""]
    cases = timing_cases()
    lines += sae_drivers(len(cases)) + title("Amplifiers")
    for k in range(len(cases)):
        lines += amplifier(run, k, "sae0", "d")
    pins = pin_cases(len(cases))
    for k, _ in pins:
        lines += amplifier(run, k, "sae0", "d", pin=True)
    lines += [f".ic v(xout{k}.{'held' if read == 'one' else 'heldb'})=0" for k, read in pins]
    lines += [""] + save_lines(["v(xamp0.xsense_sense_bl)", "v(xamp0.xsense_sense_blb)"]) + ["", ".control"]
    for name, vdd, temp in conditions:
        side = "v(xamp0.xsense_sense_bl)[last] gt v(xamp0.xsense_sense_blb)[last]"
        lines += set_condition(vdd, temp) + [
            f"alter vcm = {read_cm[name]:.5g}", f"let step = {BALANCE_RANGE_V / 2:g}", "let split = 0",
            f"repeat {BALANCE_STEPS}", "  alter vd = $&split",
            f"  tran 1p {BALANCE_STOP_NS:g}n 0 {OFFSET_STEP_MAX_PS:g}p", "  let last = length(time) - 1",
            f"  let split = split + step * (1 - 2 * ({side}))", "  destroy all", "  let step = step / 2", "end",
            f'echo "@ {name} v_balance = $&split"']
    return lines + ["rusage time", ".endc", ".end"]


def read_balance(records, conditions):
    """{condition: balance split in volts}; a split at the edge of the search fails."""
    edge = BALANCE_RANGE_V * (1 - 0.5 ** BALANCE_STEPS) - 1e-6
    balance = {}
    for name, _, _ in conditions:
        value = figure(records, (name, "v_balance"))
        if abs(value) >= edge:
            raise ValueError(f"{name}: balance point at the edge of the search ({value * 1e3:.1f} mV)")
        balance[name] = value
    return balance


# ==============================================================================
# Regeneration time constant and fixed delay at the read common mode
# ==============================================================================
def timing_cases():
    """(split key, sign, output) of every timed amplifier."""
    cases = []
    for split in ["large"] + [f"{s * 1e3:g}" for s in SMALL_SPLITS_V]:
        cases += [(split, "plus", "q"), (split, "minus", "qb")]
    return cases


def timing_fit(delays, vdd, v_swing):
    """tau_SA and t_0 from the delays {split key: seconds}, signs averaged.

    tau_SA is the slope of the delay over ln(v_swing / split), fitted through
    the large split, and t_0 puts the model's access on the large split.
    """
    large = delays["large"]
    weights = [math.log(v_swing / s) for s in SMALL_SPLITS_V]
    rises = [delays[f"{s * 1e3:g}"] - large for s in SMALL_SPLITS_V]
    tau = sum(w * r for w, r in zip(weights, rises)) / sum(w * w for w in weights)
    return tau, large - tau * math.log((vdd / 2) / v_swing)


def timing_deck(run, conditions, read_cm, v_swing, balance):
    for name, _, _ in conditions:
        if not v_swing[name] > 2 * max(SMALL_SPLITS_V):
            raise ValueError(f"{name}: read split of {v_swing[name]} V is too small to time against")
    cases = timing_cases()
    lines = deck_start(run, "model: sense amplifier regeneration at the read common mode",
                       run.nominal_header)
    lines += output_load()
    lines += ["Vdd vdd 0 1.8", "Ebench vbench 0 vdd 0 1", "Vcm cm 0 1.5", "Vlarge large 0 0.6",
              "Vbal bal 0 0", "Ecmp cmp cm bal 0 0.5", "Ecmn cmn cm bal 0 -0.5"]
    lines += [f"Vsplit{s * 1e3:g} split{s * 1e3:g} 0 {s:g}" for s in SMALL_SPLITS_V] + [""]
    lines += sae_drivers(len(cases))

    # The buffer carries a full group, so sae has the edge of the offset deck.
    lines += title("Timed amplifiers")
    for k, (split, sign, _) in enumerate(cases):
        node = "large" if split == "large" else f"split{split}"
        lines += amplifier(run, k, "sae0", node, 1 if sign == "plus" else -1, cm=("cmp", "cmn"))

    # The load amplifiers drive the column's output stage into the q pin's
    # load, each latch starting from the word that its read overturns.
    lines += [""] + title("Load amplifiers with the output stage")
    pins = pin_cases(len(cases))
    for k, read in pins:
        lines += amplifier(run, k, "sae0", "large", 1 if read == "one" else -1, pin=True, cm=("cmp", "cmn"))
    lines += [f".ic v(xout{k}.{'held' if read == 'one' else 'heldb'})=0" for k, read in pins]
    nodes = ["v(sae0)"] + [f"v({output}{k})" for k, (_, _, output) in enumerate(cases)]
    nodes += [f"v({'q' if read == 'one' else 'qb'}{k}) v(pin{k})" for k, read in pins]
    lines += [""] + save_lines(nodes) + ["", ".control"]

    for name, vdd, temp in conditions:
        swing = v_swing[name]
        lines += set_condition(vdd, temp) + [
            f"alter vcm = {read_cm[name]:.5g}", f"alter vlarge = {swing:.5g}", f"alter vbal = {balance[name]:.5g}",
            f"tran 1p {TIMING_STOP_NS:g}n 0 {TIMING_STEP_MAX_PS:g}p",
            f"meas tran t_sae when v(sae0)={vdd / 2:g} rise=1"]
        for k, (split, sign, output) in enumerate(cases):
            lines += [f"meas tran t_out{k} when v({output}{k})={vdd / 2:g} rise=1",
                      f"let delay{k} = t_out{k} - t_sae",
                      f'echo "@ {name} delay {split} {sign} = $&delay{k}"']
        means = {}
        for k in range(0, len(cases), 2):
            split = cases[k][0]
            means[split] = f"mean_{split.replace('.', 'p')}"
            lines.append(f"let {means[split]} = (delay{k} + delay{k + 1}) / 2")

        # fit through the large split
        terms = [(math.log(swing / s), means[f"{s * 1e3:g}"]) for s in SMALL_SPLITS_V]
        numerator = " + ".join(f"{x:.6g} * ({mean} - {means['large']})" for x, mean in terms)
        denominator = sum(x * x for x, _ in terms)
        lines += [f"let tau = ({numerator}) / {denominator:.6g}",
                  f"let t_fixed = {means['large']} - tau * {math.log((vdd / 2) / swing):.6g}",
                  f'echo "@ {name} v_swing = {swing:.6g}"',
                  f'echo "@ {name} tau_sa = $&tau"',
                  f'echo "@ {name} t_0 = $&t_fixed"']

        # sense output to q pin: a read of 1 raises q, a read of 0 drops it
        for k, read in pins:
            output, edge = ("q", "rise") if read == "one" else ("qb", "fall")
            lines += [f"meas tran t_sense{k} when v({output}{k})={vdd / 2:g} rise=1",
                      f"meas tran t_pin{k} when v(pin{k})={vdd / 2:g} {edge}=1",
                      f"let pin_delay = t_pin{k} - t_sense{k}",
                      f'echo "@ {name} pin {read} {k} = $&pin_delay"']
        lines.append("destroy all")
    return lines + ["rusage time", ".endc", ".end"]


def pin_cases(first):
    """(amplifier, read) of the load amplifiers, alternately a read of 1 and of 0."""
    return [(k, "one" if k % 2 == 0 else "zero") for k in range(first, AMPLIFIERS_PER_BUFFER)]


def read_pin_delays(records, conditions, first=None):
    """{condition: {"one": seconds, "zero": seconds}}, sense output 50% to q 50%.

    Every copy of an edge is the same mismatch-free circuit, so copies that
    disagree mean that a latch started from the wrong word.
    """
    first = len(timing_cases()) if first is None else first
    delays = {}
    for name, _, _ in conditions:
        copies = {"one": [], "zero": []}
        for k, read in pin_cases(first):
            value = figure(records, (name, "pin", read, str(k)))
            if not 0 < value < PIN_DELAY_MAX_S:
                raise ValueError(f"{name}: sense output to q of amplifier {k} is {value} s")
            copies[read].append(value)
        for read, values in copies.items():
            if not values:
                raise ValueError(f"{name}: no read of {read} reaches the q pin")
            if max(values) - min(values) > PIN_SPREAD_S:
                raise ValueError(f"{name}: the copies of the read of {read} differ by "
                                 f"{(max(values) - min(values)) * 1e12:.3g} ps")
        delays[name] = {read: sum(values) / len(values) for read, values in copies.items()}
    return delays


def read_timing(records, conditions):
    """{condition: {"tau_sa": seconds, "t_0": seconds}}, checked against the delays."""
    timing = {}
    for name, vdd, _ in conditions:
        delays = {}
        for split, sign, _ in timing_cases():
            delay = figure(records, (name, "delay", split, sign))
            if delay <= 0:
                raise ValueError(f"{name}: delay at split {split} {sign} is {delay} s")
            delays.setdefault(split, []).append(delay)
        means = {split: sum(values) / len(values) for split, values in delays.items()}
        tau, t_0 = timing_fit(means, vdd, figure(records, (name, "v_swing")))
        deck_tau = figure(records, (name, "tau_sa"))
        deck_t_0 = figure(records, (name, "t_0"))
        if tau <= 0 or deck_tau <= 0:
            raise ValueError(f"{name}: tau_sa is {deck_tau} s, not positive")
        if abs(tau - deck_tau) > TIMING_AGREEMENT_S or abs(t_0 - deck_t_0) > TIMING_AGREEMENT_S:
            raise ValueError(f"{name}: the deck's tau_sa and t_0 disagree with its delays")
        timing[name] = {"tau_sa": deck_tau, "t_0": deck_t_0}
    return timing
