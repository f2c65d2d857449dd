# ------------------------------------------------------------------------------
# test_extracted.py  blocks cut out of the extracted column
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from bitline import extracted

CASES = Path(__file__).resolve().parent / "cases"
SMALL = CASES / "extracted_small.spice"


def block_lines(lines, kind):
    return {line.split()[0]: line.split()[1:] for line in lines if line.lower().startswith(kind)}


def capacitances(lines):
    """{(net, net): farads}, each pair sorted."""
    found = {}
    for line in lines:
        if line.lower().startswith("c"):
            _, first, second, value = line.split()
            found[tuple(sorted((first, second)))] = float(value)
    return found


def test_sense_block_keeps_its_devices_and_wiring():
    lines = extracted.sense_block(extracted.read_subcircuit(SMALL))
    assert lines[0] == ".subckt sense_drawn bl blb sae saq saqb vdd vss"
    assert set(block_lines(lines, "x")) == {"X6", "X7", "X8", "X9"}
    capacitors = capacitances(lines)
    # coupling to sae stays a coupling; to a wordline and a cell node it goes to
    # ground, merged with the other grounded ones
    assert capacitors[("sae", "xsense_sense_bl")] == pytest.approx(2.4e-15)
    assert capacitors[("0", "xsense_sense_bl")] == pytest.approx(1.2e-16)
    # port to port, merged, and port to a cell node, grounded
    assert capacitors[("bl", "blb")] == pytest.approx(6.0e-16)
    assert capacitors[("0", "bl")] == pytest.approx(5.0e-17)
    assert capacitors[("0", "xsense_sense_blb")] == pytest.approx(2.2e-15)
    # saq to the output stage belongs to the stage
    assert len(capacitors) == 5


def test_stage_block_keeps_only_its_own_couplings():
    lines = extracted.stage_block(extracted.read_subcircuit(SMALL))
    assert lines[0] == ".subckt stage_drawn saq saqb q vdd vss"
    assert set(block_lines(lines, "x")) == {"X10", "X11", "X12"}
    assert capacitances(lines) == {("held", "saq"): pytest.approx(3.0e-17), ("held", "q"): pytest.approx(2.0e-17)}
    # a continuation line is joined to its device
    assert block_lines(lines, "x")["X12"][-1] == "l=0.15"


def test_read_path_ties_the_pull_down_gates_high():
    lines = extracted.read_path_block(extracted.read_subcircuit(SMALL), 0)
    assert lines[0] == ".subckt read_path0 bl blb wl0 vdd vss"
    devices = block_lines(lines, "x")
    assert set(devices) == {"X0", "X1", "X2", "X3"}
    assert devices["X1"][:4] == ["xcell0_q", "vdd", "vss", "vss"]
    assert devices["X2"][:4] == ["vss", "vdd", "xcell0_qb", "vss"]
    assert devices["X0"][:4] == ["xcell0_q", "wl0", "bl", "vss"]
    assert not block_lines(lines, "c")


def test_inner_net_reaching_outside_fails(tmp_path):
    text = SMALL.read_text().replace("X8 saq xsense_sense_blb", "X8 held xsense_sense_blb")
    netlist = tmp_path / "column.spice"
    netlist.write_text(text)
    with pytest.raises(ValueError, match="outside the block"):
        extracted.sense_block(extracted.read_subcircuit(netlist))


def test_cell_without_its_pull_down_fails(tmp_path):
    netlist = tmp_path / "column.spice"
    netlist.write_text("\n".join(line for line in SMALL.read_text().splitlines()
                                 if not line.startswith("X2 ")) + "\n")
    with pytest.raises(ValueError, match="3 devices"):
        extracted.read_path_block(extracted.read_subcircuit(netlist), 0)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(".ends column", ""), "no .ends"),
    (lambda text: text.replace(".subckt column", ".subckt other"), "no subcircuit column"),
    (lambda text: text.replace("C2 bl blb 1.0e-16", "C2 bl blb"), "unparsed capacitor"),
    (lambda text: text.replace("C2 bl blb 1.0e-16", "R2 bl blb 10"), "unexpected line"),
    (lambda text: text.replace("C2 bl blb 1.0e-16", "C2 bl blb 1.0x"), "unparsed capacitance"),
    (lambda text: text.replace("sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15\nX11",
                               "nokit_nfet ad=0.12\nX11"), "unexpected instance"),
])
def test_garbled_netlist_fails(tmp_path, edit, message):
    netlist = tmp_path / "column.spice"
    netlist.write_text(edit(SMALL.read_text()))
    with pytest.raises(ValueError, match=message):
        extracted.read_subcircuit(netlist)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        extracted.read_subcircuit(tmp_path / "none.spice")
