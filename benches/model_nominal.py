# ==============================================================================
# model_nominal.py  model bench: nominal path deck and its figures
# ==============================================================================

import math

import make_benches as mb
from bitline import modelfigures as mf
from model_common import (
    CONDITIONS, FAR_ROW, TRIP_ROW, accumulator_level, active, deck_start, fail, get, initial_cells,
    periphery, save_lines, set_condition, supply_scaled
)


# ---- Fixtures -----------------------------------------------------------------
INJECT_A = 1e-6           # charge injection on the nominal columns
INJECT_DROP_V = 0.15      # injection stops once the common mode fell this far
CAP_SINK_A = 5e-6         # known current on the capacitance column
CAP_WINDOW_NS = (4.5, 5.5)
GAIN_LINEAR_SHARE = 0.5   # of VDD / 2: larger splits at sae compress the gain
# The gain is taken on one 0 and one 1 in each of two mirrored row pairs.
GAIN_CHALLENGE = (2, 2, 2, 2, 0, 1, 2, 2, 2, 2, 1, 0, 2, 2, 2, 2)

# ---- Row parity ------------------------------------------------------------------
# The drawn column's even and odd rows are mirror images, so a nominal column
# splits by an amount that depends on how many of its 0s and 1s sit on even
# rows. Two more nominal columns hold the gain challenge's rows with both 0s on
# the even rows and with both on the odd ones.
PARITY_COLUMNS = {"xeven": -2, "xzero": 0, "xodd": 2}   # even rows holding 1 less those holding 0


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

    columns = ["xplus", "xzero", "xminus", "xeven", "xodd"]
    first = rows[0]
    fills = [c & 1 for c in challenge]
    fills[FAR_ROW] = 1
    parity_fills = {}
    for name, even_excess in PARITY_COLUMNS.items():
        column_fills = list(fills)
        if name != "xzero":
            for i in rows:
                column_fills[i] = int((i % 2 == 0) == (even_excess > 0))
        if parity_of(challenge, column_fills) != even_excess:
            fail(f"{name}: the challenge's rows give no parity of {even_excess}")
        parity_fills[name] = column_fills
    common = "(V(xzero.bl) + V(xzero.blb)) / 2"
    window = smooth_step(f"V(wl{first}) - V(vdd) / 2") + " * " + smooth_step(f"{common} - V(vdd) + {INJECT_DROP_V}")
    lines = deck_start(run, "model: nominal path, timing, trip level, capacitance and gain", run.nominal_header)
    lines += schedule.table() + mb.supplies() + periphery(columns, accumulators)
    lines += initial_cells(["xplus", "xzero", "xminus"], fills)
    for name in ("xeven", "xodd"):
        lines += initial_cells([name], parity_fills[name])[1:]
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
        "Xtrip tbl tblb twl vdd 0 cell_drawn",
        "Vtwl  twl  0 {vdd}",
        "Vtbl  tbl  0 pwl(0 {vdd} 1.5n {vdd} 5.5n 0)",
        "Vtblb tblb 0 pwl(0 0 1n 0 1.05n {vdd})", ""]
    lines += mb.title("Stimulus") + schedule.drivers() + [""] + schedule.step_control(1.0)
    saved = ["v(clk)", f"v(wl{first})", f"v(wl{FAR_ROW})", "v(sae)", "v(vdd)", "v(tbl)", f"v(xtrip.xcell{TRIP_ROW}_q)",
             f"v(xtrip.xcell{TRIP_ROW}_qb)", "v(xcap.bl)", "i(vinjp)", "i(vinjm)"]
    saved += [f"v({name}.{node})" for name in columns for node in ("bl", "blb")]
    lines += save_lines(saved) + ["", ".control"]
    keys = ("v_trip", "t_clk", "t_wl", "t_sae", "t_trip", "plus_sae", "minus_sae", "q_plus",
            "q_minus", "common_sae", "own_sae", "even_sae", "odd_sae", "t_wl_read", "t_sae_read", "split_read", "common_read", "v_early",
            "v_late")
    for name, vdd, temp in CONDITIONS:
        td_eval, td_read = mb.change(evaluation), mb.change(read)
        lines += set_condition(vdd, temp) + [schedule.tran(1.0)] + [
            "let half = v(vdd)[0] / 2",
            f"let flip = v(xtrip.xcell{TRIP_ROW}_q) - v(xtrip.xcell{TRIP_ROW}_qb)",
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
            "let even = v(xeven.bl) - v(xeven.blb)",
            "let odd = v(xodd.bl) - v(xodd.blb)",
            "meas tran even_sae find even at=$&t_sae",
            "meas tran odd_sae find odd at=$&t_sae",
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
              "q_minus", "common_sae", "own_sae", "even_sae", "odd_sae", "t_wl_read", "t_sae_read", "split_read", "common_read",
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
            "parity_splits": {-2: v["even_sae"], 0: v["own_sae"], 2: v["odd_sae"]},
            "v_parity": (v["odd_sae"] - v["even_sae"]) / (4 * gain),
            "v_mid": (vdd + v["v_trip"]) / 2,
            "t_se_read": v["t_sae_read"] - v["t_wl_read"], "v_read": v["split_read"],
            "read_cm": v["common_read"]}
    return figures


def parity_of(challenge, fills):
    """Active even rows holding 1 less active even rows holding 0."""
    return sum((1 if fills[i] else -1) for i in active(challenge) if i % 2 == 0)
