# ------------------------------------------------------------------------------
# extracted.py  blocks cut out of the extracted column
# ------------------------------------------------------------------------------
"""Blocks of the drawn column as subcircuits of their own.

The model bench takes its cells and sense amplifiers from the extracted
column: each block keeps the column's own devices, with their drawn junction
areas, and the wire capacitance of its nets. A coupling to a net outside the
block goes to ground.
"""

import re
from pathlib import Path

DEVICE_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")


def spice_value(text):
    """A capacitor value as Magic writes it (1.5e-16, 1.5f)."""
    suffixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnua]?)", text.strip().lower())
    if not match:
        raise ValueError(f"unparsed capacitance {text!r}")
    return float(match.group(1)) * suffixes.get(match.group(2), 1.0)


class Subcircuit:
    """Devices (name, [d, g, s, b], model, parameters) and capacitors
    (name, a, b, farads) of one .subckt of an extracted netlist."""

    def __init__(self, ports, devices, capacitors):
        self.ports, self.devices, self.capacitors = ports, devices, capacitors


def read_subcircuit(path, cell="column"):
    lines, inside, found = [], False, False
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    ports, devices, capacitors = None, [], []
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, found, ports = True, True, words[2:]
            continue
        if not inside:
            continue
        if keyword == ".ends":
            inside = False
            continue
        if keyword.startswith("x"):
            if len(words) < 6 or words[5] not in DEVICE_MODELS:
                raise ValueError(f"{path}: unexpected instance in {cell}: {line!r}")
            devices.append((words[0], words[1:5], words[5], words[6:]))
        elif keyword.startswith("c"):
            if len(words) != 4:
                raise ValueError(f"{path}: unparsed capacitor in {cell}: {line!r}")
            capacitors.append((words[0], words[1], words[2], spice_value(words[3])))
        else:
            raise ValueError(f"{path}: unexpected line in {cell}: {line!r}")
    if not found:
        raise ValueError(f"{path}: no subcircuit {cell}")
    if inside:
        raise ValueError(f"{path}: {cell} has no .ends")
    if not devices:
        raise ValueError(f"{path}: {cell} holds no device")
    return Subcircuit(ports, devices, capacitors)


def cut_out(column, name, ports, keep, port_capacitors=True, owned_elsewhere=(), gates=None):
    """A subcircuit of the devices for which keep(nets) is true.

    Every net of a kept device must be a port or belong to kept devices only.
    A capacitor is kept where one end is an inner net of the block, or, with
    port_capacitors, where one end is a port; its other end goes to ground
    when it lies outside the block. Capacitors on nets in owned_elsewhere
    belong to another block and are left out. gates maps a net to the net
    that replaces it at the gates of the kept devices.
    """
    kept = [device for device in column.devices if keep(device[1])]
    if not kept:
        raise ValueError(f"{name}: no device kept")
    nets = {net for _, terminals, _, _ in kept for net in terminals}
    inner = nets - set(ports)
    for device, terminals, _, _ in column.devices:
        if not keep(terminals) and inner & set(terminals):
            shared = sorted(inner & set(terminals))
            raise ValueError(f"{name}: inner net {shared[0]} also reaches {device}, outside the block")
    gates = gates or {}
    mapped = nets | {gates.get(terminals[1], terminals[1]) for _, terminals, _, _ in kept}
    missing = [port for port in ports if port not in mapped]
    if missing:
        raise ValueError(f"{name}: port {missing[0]} reaches no kept device")

    lines = [f".subckt {name} {' '.join(ports)}"]
    for device, (drain, gate, source, body), model, parameters in kept:
        terminals = [drain, gates.get(gate, gate), source, body]
        lines.append(" ".join([device] + terminals + [model] + parameters))
    block = set(ports) | inner
    skip = set(owned_elsewhere)
    totals = {}
    for _, first, second, value in column.capacitors:
        if first in skip or second in skip:
            continue
        ends = {first, second}
        if not (ends & inner or (port_capacitors and ends & set(ports))):
            continue
        pair = tuple(sorted(net if net in block else "0" for net in ends))
        if len(pair) == 1 or pair[0] == pair[1]:
            continue
        totals[pair] = totals.get(pair, 0.0) + value

    # parallel capacitors merged, one for each pair of nets
    for index, (pair, value) in enumerate(sorted(totals.items())):
        lines.append(f"C{index} {pair[0]} {pair[1]} {value:.5g}")
    return lines + [f".ends {name}", ""]


# ---- Blocks of the column -----------------------------------------------------
SENSE_PORTS = ("bl", "blb", "sae", "saq", "saqb", "vdd", "vss")
STAGE_PORTS = ("saq", "saqb", "q", "vdd", "vss")
STAGE_NETS = ("held", "heldb", "setm", "resm")


def sense_block(column):
    """The sense amplifier, every device on an xsense_ net.

    The coupling of saq and saqb to the output stage's inner nets stays with
    the stage, so that a deck holding both counts it once.
    """
    return cut_out(column, "sense_drawn", SENSE_PORTS,
                   lambda nets: any(net.startswith("xsense_") for net in nets), owned_elsewhere=STAGE_NETS)


def stage_block(column):
    """The output latch and inverter from saq and saqb to q."""
    def keep(nets):
        return bool(set(nets) & set(STAGE_NETS)) or "q" in nets
    return cut_out(column, "stage_drawn", STAGE_PORTS, keep, port_capacitors=False)


def cell_block(column, row):
    """One whole cell with its own wiring, as cell_drawn."""
    q, qb = f"xcell{row}_q", f"xcell{row}_qb"
    lines = cut_out(column, "cell_drawn", ("bl", "blb", f"wl{row}", "vdd", "vss"),
                    lambda nets: bool({q, qb} & set(nets)), port_capacitors=False)
    devices = [line for line in lines if line.lower().startswith("x")]
    if len(devices) != 6:
        raise ValueError(f"cell_drawn: {len(devices)} devices in row {row}, 6 expected")
    return lines


def read_path_block(column, row):
    """Access and pull-down devices of one cell, pull-down gates at vdd.

    Reading a stored 0, the left pull-down has its gate at qb, which the cell
    holds at vdd, so tying both pull-down gates to vdd gives both read
    currents of the cell in one operating point, with no stored state. The
    pull-up devices carry no read current and are left out.
    """
    q, qb = f"xcell{row}_q", f"xcell{row}_qb"
    wordline = f"wl{row}"

    def keep(nets):
        drain, gate, source, body = nets
        if body != "vss":
            return False
        return gate == wordline or (gate in (q, qb) and "vss" in (drain, source))
    cell = Subcircuit(column.ports, [device for device in column.devices
                                     if {q, qb} & set(device[1]) and device[2] == DEVICE_MODELS[0]], [])
    lines = cut_out(cell, f"read_path{row}", ("bl", "blb", wordline, "vdd", "vss"), keep,
                    port_capacitors=False, gates={q: "vdd", qb: "vdd"})
    devices = [line for line in lines if line.lower().startswith("x")]
    if len(devices) != 4:
        raise ValueError(f"read_path{row}: {len(devices)} devices, 4 expected")
    return lines
