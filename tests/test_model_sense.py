# ------------------------------------------------------------------------------
# test_model_sense.py  readers of the sense amplifier decks
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model_sense as ms   # noqa: E402

CONDITIONS = (("ref", 1.8, 27), ("v162_t0", 1.62, 0))
BALANCE = {"ref": 0.0031, "v162_t0": -0.0124}   # mismatch-free amplifier, volts


# ---- Offsets and pushes ---------------------------------------------------------
# Per-amplifier figures of the two search decks, read by the same rules
VALUES = {"v_os": (0.0125, -0.0035, 0.0155, -0.0005), "push": (0.0518, -0.0184, 0.0612, -0.0023)}
READERS = {"v_os": lambda records: ms.read_offsets(records, CONDITIONS, 2),
           "push": lambda records: ms.read_pushes(records, CONDITIONS, range(2))}
KEYS = (("ref", 0), ("ref", 1), ("v162_t0", 0), ("v162_t0", 1))


def amplifier_records(kind):
    return {(name, kind, str(k)): value for (name, k), value in zip(KEYS, VALUES[kind])}


def offset_records():
    return amplifier_records("v_os")


def push_records():
    return amplifier_records("push")


@pytest.mark.parametrize("kind", ["v_os", "push"])
def test_amplifier_figures_known_answer(kind):
    assert READERS[kind](amplifier_records(kind)) == dict(zip(KEYS, VALUES[kind]))


@pytest.mark.parametrize("kind", ["v_os", "push"])
@pytest.mark.parametrize("key", [("v162_t0", "1"), ("ref", "0")])
def test_amplifier_figures_missing_value_fails(kind, key):
    records = amplifier_records(kind)
    del records[(key[0], kind, key[1])]
    with pytest.raises(ValueError, match="missing"):
        READERS[kind](records)


@pytest.mark.parametrize("value", ["0.01.5", float("nan"), float("inf"), None])
def test_offsets_garbled_value_fails(value):
    records = offset_records()
    records[("ref", "v_os", "0")] = value
    with pytest.raises(ValueError):
        ms.read_offsets(records, CONDITIONS, 2)


@pytest.mark.parametrize("sign", [1, -1])
def test_offset_at_the_edge_of_the_search_fails(sign):
    records = offset_records()
    edge = ms.OFFSET_RANGE_V * (1 - 0.5 ** ms.OFFSET_STEPS)
    records[("ref", "v_os", "1")] = sign * edge
    with pytest.raises(ValueError, match="edge"):
        ms.read_offsets(records, CONDITIONS, 2)


def test_offset_one_step_inside_the_edge_passes():
    records = offset_records()
    inside = ms.OFFSET_RANGE_V * (1 - 0.5 ** ms.OFFSET_STEPS) - ms.OFFSET_RANGE_V * 2 ** (1 - ms.OFFSET_STEPS)
    records[("ref", "v_os", "1")] = -inside
    assert ms.read_offsets(records, CONDITIONS, 2)[("ref", 1)] == pytest.approx(-inside)


# ---- Push -----------------------------------------------------------------------
@pytest.mark.parametrize("value", ["5.2e-2V", float("nan"), None])
def test_push_garbled_value_fails(value):
    records = push_records()
    records[("v162_t0", "push", "0")] = value
    with pytest.raises(ValueError):
        ms.read_pushes(records, CONDITIONS, range(2))


@pytest.mark.parametrize("sign", [1, -1])
def test_push_of_half_the_supply_is_a_decision(sign):
    records = push_records()
    records[("v162_t0", "push", "1")] = sign * 0.81
    with pytest.raises(ValueError, match="decision"):
        ms.read_pushes(records, CONDITIONS, range(2))
    records[("v162_t0", "push", "1")] = sign * 0.80
    assert ms.read_pushes(records, CONDITIONS, range(2))[("v162_t0", 1)] == sign * 0.80


def test_push_drive_known_answer():
    drive = ms.push_drive(40e-15, 1.8, 0.66, 0.15e-9, 0.74, 1.13e-9, 0.25e-9)
    assert drive["i_half"] == pytest.approx(304e-6, rel=1e-9)
    assert drive["v_cm"] == 0.74 and drive["t_lin"] == 0.15e-9 and drive["t_se"] == 1.13e-9


@pytest.mark.parametrize("args", [(0.0, 1.8, 0.66, 0.15e-9, 0.74, 1.13e-9, 0.25e-9),
                                  (40e-15, 1.8, 0.66, -0.15e-9, 0.74, 1.13e-9, 0.25e-9),
                                  (40e-15, 1.8, 0.66, 0.15e-9, 1.9, 1.13e-9, 0.25e-9),
                                  (40e-15, 1.8, 1.9, 0.15e-9, 0.74, 1.13e-9, 0.25e-9),
                                  (40e-15, 1.8, 0.66, 1.2e-9, 0.74, 1.13e-9, 0.25e-9),
                                  (40e-15, 1.8, 0.66, 0.15e-9, 0.74, 1.13e-9, 0.0)])
def test_push_drive_refuses_impossible_figures(args):
    with pytest.raises(ValueError, match="push drive"):
        ms.push_drive(*args)


# ---- Noise ---------------------------------------------------------------------
def noise_records():
    return {("ref", "sigma_n"): 0.93e-3, ("ref", "ktc"): 0.735e-3,
            ("v162_t0", "sigma_n"): 0.88e-3, ("v162_t0", "ktc"): 0.701e-3}


def test_noise_known_answer():
    noise = ms.read_noise(noise_records(), CONDITIONS)
    assert noise["ref"] == {"sigma_n": 0.93e-3, "ktc": 0.735e-3}
    assert noise["v162_t0"]["sigma_n"] == pytest.approx(0.88e-3)


def test_noise_missing_ktc_fails():
    records = noise_records()
    del records[("v162_t0", "ktc")]
    with pytest.raises(ValueError, match="missing"):
        ms.read_noise(records, CONDITIONS)


def test_noise_garbled_value_fails():
    records = noise_records()
    records[("ref", "sigma_n")] = "9.3e-4V"
    with pytest.raises(ValueError):
        ms.read_noise(records, CONDITIONS)


def test_noise_far_below_ktc_fails():
    records = noise_records()
    records[("ref", "sigma_n")] = 0.2e-3
    with pytest.raises(ValueError, match="kT/C"):
        ms.read_noise(records, CONDITIONS)


# ---- Timing --------------------------------------------------------------------
TAU = 20e-12
T_0 = 150e-12
SWING = 0.6


def delay(vdd, split):
    """The model's sense delay for a split of at most the swing."""
    return T_0 + TAU * math.log((vdd / 2) / min(split, SWING))


def timing_records(tau=TAU, t_0=T_0):
    records = {}
    for name, vdd, _ in CONDITIONS:
        records[(name, "v_swing")] = SWING
        records[(name, "tau_sa")] = tau
        records[(name, "t_0")] = t_0
        for split, sign, _ in ms.timing_cases():
            size = SWING if split == "large" else float(split) * 1e-3
            skew = 0.3e-12 if sign == "plus" else -0.3e-12
            records[(name, "delay", split, sign)] = delay(vdd, size) + skew
    return records


def test_timing_fit_recovers_tau_and_t_0():
    for _, vdd, _ in CONDITIONS:
        means = {"large": delay(vdd, SWING)}
        means.update({f"{s * 1e3:g}": delay(vdd, s) for s in ms.SMALL_SPLITS_V})
        tau, t_0 = ms.timing_fit(means, vdd, SWING)
        assert tau == pytest.approx(TAU, rel=1e-9)
        assert t_0 == pytest.approx(T_0, rel=1e-9)


def test_timing_known_answer():
    timing = ms.read_timing(timing_records(), CONDITIONS)
    for name, _, _ in CONDITIONS:
        assert timing[name]["tau_sa"] == pytest.approx(TAU, rel=1e-6)
        assert timing[name]["t_0"] == pytest.approx(T_0, rel=1e-6)


@pytest.mark.parametrize("tau, t_0", [(2 * TAU, T_0), (TAU / 2, T_0), (TAU, 2 * T_0),
                                      (TAU, T_0 + 2 * TAU * math.log(1.5))])
def test_timing_deck_figures_off_by_a_factor_fail(tau, t_0):
    with pytest.raises(ValueError, match="disagree"):
        ms.read_timing(timing_records(tau, t_0), CONDITIONS)


def test_timing_swapped_splits_give_negative_tau():
    records = timing_records()
    for name, _, _ in CONDITIONS:
        for sign in ("plus", "minus"):
            records[(name, "delay", "large", sign)], records[(name, "delay", "5", sign)] = \
                records[(name, "delay", "5", sign)], records[(name, "delay", "large", sign)]
    with pytest.raises(ValueError):
        ms.read_timing(records, CONDITIONS)


def test_timing_non_positive_tau_fails():
    records = timing_records()
    for name, _, _ in CONDITIONS:
        for split in [f"{s * 1e3:g}" for s in ms.SMALL_SPLITS_V]:
            for sign in ("plus", "minus"):
                records[(name, "delay", split, sign)] = records[(name, "delay", "large", sign)]
        records[(name, "tau_sa")] = 0.0
        records[(name, "t_0")] = records[(name, "delay", "large", "plus")] - 0.3e-12
    with pytest.raises(ValueError, match="not positive"):
        ms.read_timing(records, CONDITIONS)


def test_timing_missing_delay_fails():
    records = timing_records()
    del records[("v162_t0", "delay", "10", "minus")]
    with pytest.raises(ValueError, match="missing"):
        ms.read_timing(records, CONDITIONS)


def test_timing_garbled_value_fails():
    records = timing_records()
    records[("ref", "t_0")] = "1.5e-10s"
    with pytest.raises(ValueError):
        ms.read_timing(records, CONDITIONS)


def sense_run():
    return SimpleNamespace(netlist=Path("cells.spice"), kit_cells=Path("kit.spice"),
                           nominal_header=Path("header.spice"), blocks=Path("drawn_blocks.spice"))


def test_timing_deck_refuses_a_small_read_split():
    run = sense_run()
    read_cm = {name: vdd - 0.3 for name, vdd, _ in CONDITIONS}
    lines = ms.timing_deck(run, CONDITIONS, read_cm, {name: SWING for name, _, _ in CONDITIONS}, BALANCE)
    assert lines[0].startswith("* ") and lines[1].startswith(".include")
    with pytest.raises(ValueError, match="too small"):
        ms.timing_deck(run, CONDITIONS, read_cm, {"ref": SWING, "v162_t0": 0.03}, BALANCE)


# ---- Sense output to q pin -------------------------------------------------------
PIN_ONE = 203e-12
PIN_ZERO = 341e-12


def pin_records(one=PIN_ONE, zero=PIN_ZERO):
    records = {}
    for name, _, _ in CONDITIONS:
        for k, read in ms.pin_cases(8):
            records[(name, "pin", read, str(k))] = one if read == "one" else zero
    return records


def test_pin_cases_alternate_from_a_read_of_one():
    assert ms.pin_cases(8) == [(8, "one"), (9, "zero"), (10, "one"), (11, "zero"),
                               (12, "one"), (13, "zero"), (14, "one"), (15, "zero")]


def test_pin_delays_known_answer():
    delays = ms.read_pin_delays(pin_records(), CONDITIONS)
    for name, _, _ in CONDITIONS:
        assert delays[name]["one"] == pytest.approx(PIN_ONE, rel=1e-9)
        assert delays[name]["zero"] == pytest.approx(PIN_ZERO, rel=1e-9)


def test_pin_delays_missing_copy_fails():
    records = pin_records()
    del records[("v162_t0", "pin", "zero", "13")]
    with pytest.raises(ValueError, match="missing"):
        ms.read_pin_delays(records, CONDITIONS)


@pytest.mark.parametrize("value", ["2.0e-10s", float("nan"), None, -PIN_ONE, 0.0, 2e-9])
def test_pin_delays_garbled_or_impossible_value_fails(value):
    records = pin_records()
    records[("ref", "pin", "one", "10")] = value
    with pytest.raises(ValueError):
        ms.read_pin_delays(records, CONDITIONS)


def test_pin_delay_copies_that_disagree_fail():
    records = pin_records()
    records[("ref", "pin", "zero", "15")] = PIN_ZERO + 5e-12
    with pytest.raises(ValueError, match="differ"):
        ms.read_pin_delays(records, CONDITIONS)


def test_amplifier_is_the_drawn_block_with_its_load():
    lines = ms.amplifier(sense_run(), 3, "sae0", "large", sign=-1)
    assert lines[0].split() == ["Xamp3", "bl3", "blb3", "sae0", "q3", "qb3", "vdd", "0", "sense_drawn"]
    assert lines[1].split()[-1] == "output_load"
    assert "Ebl3    src_bl3  cm large 0 -0.5" in lines
    pin = ms.amplifier(sense_run(), 4, "sae0", "large", pin=True)
    assert pin[1].split() == ["Xout4", "q4", "qb4", "pin4", "vdd", "0", "stage_drawn"]


def test_timing_deck_includes_the_drawn_blocks():
    lines = ms.timing_deck(sense_run(), CONDITIONS, {name: vdd - 0.3 for name, vdd, _ in CONDITIONS},
                           {name: SWING for name, _, _ in CONDITIONS}, BALANCE)
    assert ".include drawn_blocks.spice" in lines


def test_timing_deck_splits_about_each_conditions_balance_point():
    lines = ms.timing_deck(sense_run(), CONDITIONS, {name: vdd - 0.3 for name, vdd, _ in CONDITIONS},
                           {name: SWING for name, _, _ in CONDITIONS}, BALANCE)
    assert "Ecmp cmp cm bal 0 0.5" in lines and "Ecmn cmn cm bal 0 -0.5" in lines
    assert "alter vbal = 0.0031" in lines and "alter vbal = -0.0124" in lines
    assert "Ebl0    src_bl0  cmp large 0 0.5" in lines
    assert "Eblb1   src_blb1 cmn large 0 0.5" in lines


def test_balance_known_answer():
    records = {(name, "v_balance"): str(value) for name, value in BALANCE.items()}
    assert ms.read_balance(records, CONDITIONS) == pytest.approx(BALANCE, rel=1e-9)


@pytest.mark.parametrize("value", ["3mV", float("nan"), None])
def test_balance_garbled_value_fails(value):
    records = {(name, "v_balance"): str(v) for name, v in BALANCE.items()}
    records[("v162_t0", "v_balance")] = value
    with pytest.raises(ValueError):
        ms.read_balance(records, CONDITIONS)


def test_balance_missing_condition_fails():
    records = {(name, "v_balance"): str(v) for name, v in BALANCE.items() if name != "ref"}
    with pytest.raises(ValueError, match="missing"):
        ms.read_balance(records, CONDITIONS)


@pytest.mark.parametrize("sign", [1, -1])
def test_balance_at_the_edge_of_the_search_fails(sign):
    records = {(name, "v_balance"): str(v) for name, v in BALANCE.items()}
    records[("v162_t0", "v_balance")] = str(sign * ms.BALANCE_RANGE_V * (1 - 0.5 ** ms.BALANCE_STEPS))
    with pytest.raises(ValueError, match="edge"):
        ms.read_balance(records, CONDITIONS)


def test_balance_deck_bisects_the_timing_decks_amplifiers_at_the_read_common_mode():
    lines = ms.balance_deck(sense_run(), CONDITIONS, {name: vdd - 0.3 for name, vdd, _ in CONDITIONS})
    assert sum(line.startswith("Xamp") for line in lines) == 16
    assert sum(line.startswith("Xout") for line in lines) == 8
    assert sum(line.startswith("Xsae") for line in lines) == 1
    assert lines.count(f"repeat {ms.BALANCE_STEPS}") == len(CONDITIONS)
    assert ("  let split = split + step * (1 - 2 * (v(xamp0.xsense_sense_bl)[last] gt "
            "v(xamp0.xsense_sense_blb)[last]))") in lines
    assert 'echo "@ v162_t0 v_balance = $&split"' in lines


def test_timing_deck_starts_each_latch_against_its_read():
    lines = ms.timing_deck(sense_run(), CONDITIONS, {name: vdd - 0.3 for name, vdd, _ in CONDITIONS},
                           {name: SWING for name, _, _ in CONDITIONS}, BALANCE)
    assert ".ic v(xout8.held)=0" in lines and ".ic v(xout9.heldb)=0" in lines
    assert "meas tran t_sense8 when v(q8)=0.9 rise=1" in lines
    assert "meas tran t_pin8 when v(pin8)=0.9 rise=1" in lines
    assert "meas tran t_sense9 when v(qb9)=0.9 rise=1" in lines
    assert "meas tran t_pin9 when v(pin9)=0.9 fall=1" in lines
    assert "Xload_pin9 pin9 0 0 vbench vbench pin9_out sky130_fd_sc_hd__buf_1" in lines
