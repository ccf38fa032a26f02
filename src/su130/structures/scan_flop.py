# ----------------------------------------------------------------------------
# scan_flop.py  Scan flip-flop read from its schematic
# ----------------------------------------------------------------------------

from pathlib import Path

from su130.char.spice import SimulationError, read_ports
from su130.directions import DIRECTIONS
from su130.structures.netlist import Module

ROOT      = Path(__file__).resolve().parents[3]
SCHEMATIC = ROOT / "cells/composite/scan_flop.spice"
CELLS     = ROOT / "cells"
NAME      = "scan_flop"
SUPPLIES  = ("VGND", "VNB", "VPB", "VPWR")

INPUTS  = ["D", "SCD", "SCE", "CLK"]
OUTPUTS = ["Q"]


class ScanFlopError(Exception):
    pass


def _lines(path):
    """Lines of a SPICE file with comments dropped and continuations joined."""
    if not path.is_file():
        raise ScanFlopError(f"{path}: no schematic")
    lines = []
    for number, text in enumerate(path.read_text().splitlines(), 1):
        text = text.split("$")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise ScanFlopError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((number, text))
    return lines


def cell_ports(cell, folder=CELLS):
    """Port order of an su130 cell's own schematic."""
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise ScanFlopError(f"{path}: no schematic")
    try:
        return read_ports(path, cell)
    except SimulationError as error:
        raise ScanFlopError(str(error)) from None


def read(path=SCHEMATIC, folder=CELLS):
    """The flip-flop as a module of su130 instances, each pin named."""
    path = Path(path)
    ports, instances, ended = None, [], False
    for number, text in _lines(path):
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if ports is not None or len(words) < 2 or words[1] != NAME:
                raise ScanFlopError(f"{path}:{number}: not the one subcircuit {NAME}")
            ports = words[2:]
        elif keyword == ".ends":
            ended = True
        elif keyword.startswith("x") and ports is not None and not ended:
            if len(words) < 3:
                raise ScanFlopError(f"{path}:{number}: instance with no nets")
            cell, nets = words[-1], words[1:-1]
            if cell not in DIRECTIONS:
                raise ScanFlopError(f"{path}:{number}: {cell} is not an su130 row cell")
            order = cell_ports(cell, folder)
            if len(order) != len(nets):
                raise ScanFlopError(f"{path}:{number}: {len(nets)} nets for the "
                                    f"{len(order)} ports of {cell}")
            pins = dict(zip(order, nets))
            for supply in SUPPLIES:
                if pins.pop(supply) != supply:
                    raise ScanFlopError(f"{path}:{number}: {supply} of {words[0]} is not on "
                                        f"{supply}")
            instances.append((words[0][1:], cell, pins))
        else:
            raise ScanFlopError(f"{path}:{number}: unparsed line {text.strip()!r}")
    if ports is None or not ended:
        raise ScanFlopError(f"{path}: no whole subcircuit {NAME}")
    if ports != INPUTS + list(SUPPLIES) + OUTPUTS:
        raise ScanFlopError(f"{path}: ports {' '.join(ports)}, not "
                            f"{' '.join(INPUTS + list(SUPPLIES) + OUTPUTS)}")

    result = Module(NAME, DIRECTIONS, inputs=list(INPUTS), outputs=list(OUTPUTS))
    for name, cell, pins in instances:
        result.add(name, cell, **pins)
    result.check()
    return result


def place(target, flop, prefix, ports):
    """Adds the flip-flop's instances to a module, inner nets and instance
    names prefixed, ports on the nets that `ports` gives."""
    for instance in flop.instances:
        pins = {pin: ports.get(net, f"{prefix}_{net}") for pin, net in instance.pins.items()}
        target.add(f"{prefix}_{instance.name}", instance.cell, **pins)
