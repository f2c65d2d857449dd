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

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model_sense                                                   # noqa: E402
from bitline import modelfigures as mf                               # noqa: E402
from bitline.challenges import draw                                  # noqa: E402
from model_cells import cells_deck, cells_records                    # noqa: E402
from model_common import COLUMNS, CONDITIONS, ROWS, Run, fail, get   # noqa: E402
from model_dies import (COMPARED, compared_currents, compared_offsets, dies_deck,  # noqa: E402
                        offsets_deck, partition_challenges)
from model_nominal import GAIN_CHALLENGE, nominal_deck, nominal_figures  # noqa: E402
from model_run import column_lines, condition_lines, run_model       # noqa: E402

# ---- Dies and challenges ------------------------------------------------------
DIES = 4                  # model dies of 16 columns, for the BER and hd_frac
MODEL_SEED = 11           # model-only challenges: draw(4, 200, 11)
MODEL_COUNT = 200
# The bench fails where its decisions are no better than a coin's, which
# unrelated dies or a sign slip would give, and with fewer resolved transistor
# decisions than it needs; the row model_agreement judges the share itself.
AGREEMENT_MIN = 0.65
JUDGED_MIN = 24
COMPARISON_AT_REFERENCE = "v162_t0"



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
    # After the nominal deck, three chains of decks that share nothing run side
    # by side, each ngspice run on one thread: the sense decks, the cell decks
    # with the die deck, and the compared columns' offsets.
    nominal = nominal_figures(run.ngspice("nominal", nominal_deck(run, list(GAIN_CHALLENGE))))
    v_cm = {name: nominal[name]["v_cm"] for name, _, _ in CONDITIONS}
    amplifiers = DIES * COLUMNS
    drives = {}
    for name, vdd, _ in CONDITIONS:
        n = nominal[name]
        try:
            drives[name] = model_sense.push_drive(n["c_eff"], vdd, n["v_trip"], n["t_lin"], n["v_cm"],
                                                  n["t_se"], n["tau_c"])
        except ValueError as error:
            fail(f"sense decks: {error}")
        drives[name]["c_extra"] = n["c_eff"] - (run.c_bl + run.c_blb) / 2
        if drives[name]["c_extra"] <= 0:
            fail(f"{name}: C_eff {n['c_eff']:.4g} F is below the extracted wire")
    deck_conditions = [(name, vdd, temp, nominal[name]["v_mid"], nominal[name]["v_cm"])
                       for name, vdd, temp in CONDITIONS if name in judged_conditions]
    dies_lines, fills = dies_deck(run, compared, deck_conditions, reads_at=run.own)

    def sense_chain():
        try:
            read_cm = {k: v["read_cm"] for k, v in nominal.items()}
            balance = model_sense.read_balance(
                run.ngspice("balance", model_sense.balance_deck(run, CONDITIONS, read_cm)), CONDITIONS)
            timing_records = run.ngspice("timing", model_sense.timing_deck(
                run, CONDITIONS, read_cm, {k: v["v_read"] for k, v in nominal.items()}, balance))
            timing = model_sense.read_timing(timing_records, CONDITIONS)
            pin = model_sense.read_pin_delays(timing_records, CONDITIONS)
            noise = model_sense.read_noise(run.ngspice("noise", model_sense.noise_deck(run, CONDITIONS, v_cm)),
                                           CONDITIONS)
            records = run.ngspice("offsets", model_sense.offsets_deck(run, CONDITIONS, v_cm, amplifiers, drives))
            offsets = model_sense.read_offsets(records, CONDITIONS, amplifiers)
            pushes = model_sense.read_pushes(records, CONDITIONS, range(amplifiers))
        except ValueError as error:
            fail(f"sense decks: {error}")
        return balance, timing, pin, noise, offsets, pushes

    def cells_and_dies():
        cells = {}
        for die in range(DIES):
            text = run.ngspice(f"cells{die}", cells_deck(run, nominal, die), records=False)
            cells.update(cells_records(text, die))
        return cells, run.ngspice("dies", dies_lines)

    def compared_deck():
        return run.ngspice("compared_offsets", offsets_deck(run, deck_conditions, fills, drives))

    with ThreadPoolExecutor(max_workers=3) as pool:
        chains = [pool.submit(sense_chain), pool.submit(cells_and_dies), pool.submit(compared_deck)]
        (balance, timing, pin, noise, offsets, pushes), (cells, dies), compared_records = \
            [chain.result() for chain in chains]
    try:
        for case, bit in (("one", 1), ("zero", 0)):
            mf.check_read_switches([get(dies, run.own, f"q_before_{case}", d) for d in range(COMPARED)],
                                   [get(dies, run.own, f"q_after_{case}", d) for d in range(COMPARED)], bit)
    except ValueError as error:
        fail(f"dies.sp, read of {case}: {error}")
    own_offsets, own_pushes, same_die = compared_offsets(compared_records, dies, deck_conditions, fills)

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
        early, late = ([[get(dies, name, key, k, d) for k in range(count)] for d in range(COMPARED)]
                       for key in ("dv_early", "dv_late"))
        try:
            shift_share, shift_judged = mf.sae_shift_share(transistor_split[name], early, late)
        except ValueError as error:
            fail(f"sae shift, {name}: {error}")
        print(f"sae_shift_share_{name} = {shift_share:.5g}")
        print(f"sae_shift_judged_{name} = {shift_judged}")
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
    for excess, split in sorted(n["parity_splits"].items()):
        label = {-2: "even", 0: "mixed", 2: "odd"}[excess]
        print(f"parity_split_{label}_mv = {split * 1e3:.4g}")
    print(f"v_parity_mv = {n['v_parity'] * 1e3:.4g}")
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
    print(f"v_balance_mv = {balance[run.own] * 1e3:.4g}")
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
