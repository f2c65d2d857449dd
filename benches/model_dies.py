# ==============================================================================
# model_dies.py  model bench: compared columns on the same dies
# ==============================================================================


import numpy as np

import make_benches as mb
import model_sense
from model_common import (
    FAR_ROW, ROWS, accumulator_level, active, column_instances, deck_start, fail, get,
    initial_cells, periphery, save_lines, set_condition, supply_scaled
)


# ---- Compared columns -----------------------------------------------------------
COMPARED = 6              # compared columns in the die deck, each its own die
PARTITION_SEED = 7        # four disjoint four-row challenges over all 16 rows

# ==============================================================================
# Dies: compared columns with their read currents, offsets and decisions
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
# Each decision's split is also read this long before and after sae, on the
# same waveform; a sign change there marks a decision that a shift of sae by
# as much could turn (design review, R23). It is not a run with sae moved.
SAE_SHIFT_NS = 0.1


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
                      f"meas tran t_sae when v(sae)=$&half rise=1 td={td:g}n",
                      f"let t_early = t_sae - {SAE_SHIFT_NS:g}e-9", f"let t_late = t_sae + {SAE_SHIFT_NS:g}e-9"]
            for d, col in enumerate(columns):
                lines += [f"let split = v({col}.bl) - v({col}.blb)",
                          "meas tran dv find split at=$&t_sae",
                          "meas tran dv_early find split at=$&t_early",
                          "meas tran dv_late find split at=$&t_late",
                          f'echo "@ {name} dv_early {k} {d} = $&dv_early"',
                          f'echo "@ {name} dv_late {k} {d} = $&dv_late"',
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


