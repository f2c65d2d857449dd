# ------------------------------------------------------------------------------
# test_model_shared.py  pieces the model bench's decks share
# ------------------------------------------------------------------------------
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model_common   # noqa: E402
import model_run   # noqa: E402


def test_accumulator_level_known_answer():
    assert model_common.accumulator_level([]) == "0n 0"
    assert model_common.accumulator_level([(30, 61), (90, None)]) == \
        "0n 0 30n 0 30.1n {vdd} 61n {vdd} 61.1n 0 90n 0 90.1n {vdd}"


@pytest.mark.parametrize("spans", [[(30, 30.05)], [(30, 61), (60, None)], [(0.0, None)]])
def test_accumulator_level_out_of_order_fails(spans):
    with pytest.raises(ValueError):
        model_common.accumulator_level(spans)


def test_periphery_drives_every_row_from_a_gate():
    accumulators = {4: model_common.accumulator_level([(30, None)]), 15: model_common.accumulator_level([])}
    lines = model_common.periphery(["xa", "xb"], accumulators, columns_first=True)
    text = "\n".join(lines)
    assert "wl_driver" not in text and "acc_load" not in text and "acc_rstb" not in text
    assert "Xrow4  sel4  acc4  eval rdwr wlen wl4  vdd 0 wl_gate" in lines
    assert "Xacc_acc15 src_acc15 0 0 vdd vdd acc15 sky130_fd_sc_hd__buf_1" in lines
    # 51 fF stands for 15 rows: clk has all 16, the gate inputs the 14 left out
    assert "Cother_clk clk 0 54.4f" in lines
    for net in ("eval", "wlen", "rdwr"):
        assert f"Cother_{net} {net} 0 47.6f" in lines
    # 14 of the 15 other columns on sae
    assert "Cother_sae sae 0 301.5f" in lines
    # the compared columns head the netlist
    assert lines[1].startswith("xa ") and lines[3].startswith("xb ")


# ---- Access at the q pin in the model -------------------------------------------
DIE = Path(__file__).resolve().parent / "cases" / "model_die.txt"
CHALLENGE = [0, 1, 2, 2, 1, 0] + [2] * 10


def die_figures():
    return {line.split()[0]: float(line.split()[1]) for line in DIE.read_text().splitlines()
            if line.split()[0] in ("t_q_one", "t_q_zero")}


def test_model_adds_the_output_stage_by_edge(tmp_path):
    params = DIE.read_text().splitlines()
    _, _, access = model_run.run_model(SimpleNamespace(dir=tmp_path), params, [CHALLENGE], 1, "pin")
    figures = die_figures()
    assert figures["t_q_one"] < 0.8 * figures["t_q_zero"]
    for case, delay in (("one", figures["t_q_one"]), ("zero", figures["t_q_zero"])):
        for saq, pin in zip(access[("saq", case)], access[("q", case)]):
            assert pin - saq == pytest.approx(delay, rel=1e-4)


def test_model_without_a_pin_delay_fails(tmp_path):
    params = [line for line in DIE.read_text().splitlines() if not line.startswith("t_q_zero")]
    with pytest.raises(SystemExit):
        model_run.run_model(SimpleNamespace(dir=tmp_path), params, [CHALLENGE], 1, "pin")
