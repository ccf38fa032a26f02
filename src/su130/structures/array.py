# ----------------------------------------------------------------------------
# array.py  array8x8: addressed latches and clock gates, scan readout
# ----------------------------------------------------------------------------

from pathlib import Path

from su130.directions import DIRECTIONS
from su130.structures import scan_flop
from su130.structures.netlist import Module, NetlistError
from su130.structures.ring import load

NAME        = "array8x8"
DESCRIPTION = Path(__file__).resolve().parent / "array8x8.toml"
SIZE        = 8                 # rows and columns
BITS        = 3                 # address bits of a row or a column
LEAST       = 4                 # cells of each type, at least
CLOCK_MHZ   = 10                # test clock and scan clock of the bench page

LATCHES = ("su_dlxtp_1", "su_dlxtn_1", "su_dlrtp_1")
GATES   = ("su_dlclkp_1", "su_dlclkp_2", "su_sdlclkp_1")

# input and output pin of each cell, and the sense of its write pin
DATA   = {"su_dlxtp_1": "D", "su_dlxtn_1": "D", "su_dlrtp_1": "D",
          "su_dlclkp_1": "GATE", "su_dlclkp_2": "GATE", "su_sdlclkp_1": "GATE"}
WRITE  = {"su_dlxtp_1": ("GATE", True), "su_dlxtn_1": ("GATE_N", False),
          "su_dlrtp_1": ("GATE", True), "su_dlclkp_1": ("CLK", False),
          "su_dlclkp_2": ("CLK", False), "su_sdlclkp_1": ("CLK", False)}
STATE  = {"su_dlxtp_1": "Q", "su_dlxtn_1": "Q", "su_dlrtp_1": "Q",
          "su_dlclkp_1": "GCLK", "su_dlclkp_2": "GCLK", "su_sdlclkp_1": "GCLK"}

BUFFER   = "su_clkbuf_4"
INVERTER = "su_inv_1"

INPUTS  = [f"address{bit}" for bit in range(2 * BITS)] + [
    "data", "write", "clock", "reset_b", "sce", "scan_enable", "scan_clock", "scan_in"]
OUTPUTS = ["scan_out"]

# combinational cells of the decode, by pin levels
LOGIC = {
    "su_inv_1":    ("Y", lambda pins: not pins["A"]),
    "su_clkbuf_4": ("X", lambda pins: pins["A"]),
    "su_nand2_1":  ("Y", lambda pins: not (pins["A"] and pins["B"])),
    "su_nor2_1":   ("Y", lambda pins: not (pins["A"] or pins["B"])),
}


class ArrayError(Exception):
    pass


def row(address):
    return address // SIZE


def column(address):
    return address % SIZE


# ----------------------------------------------------------------------------
# description
# ----------------------------------------------------------------------------

def read_description(path=DESCRIPTION):
    """The cell map, a cell name for each address 0 to 63."""
    data = load(path, {"array", "cells"}, "array", ArrayError)
    if data["array"] != NAME:
        raise ArrayError(f"{path}: not a description of {NAME}")

    entries = data["cells"]
    if not isinstance(entries, list):
        raise ArrayError(f"{path}: cells is not a list")
    cells = {}
    for number, entry in enumerate(entries, 1):
        if not isinstance(entry, dict) or set(entry) != {"address", "cell"}:
            raise ArrayError(f"{path}: entry {number} is not {{address, cell}}: {entry!r}")
        address, cell = entry["address"], entry["cell"]
        if isinstance(address, bool) or not isinstance(address, int) \
                or not 0 <= address < SIZE * SIZE:
            raise ArrayError(f"{path}: entry {number} has address {address!r}, outside 0 to "
                             f"{SIZE * SIZE - 1}")
        if cell not in LATCHES + GATES:
            raise ArrayError(f"{path}: entry {number} at address {address} is {cell!r}, "
                             f"neither a latch nor a clock gate of su130")
        if address in cells:
            raise ArrayError(f"{path}: address {address} is given twice, as {cells[address]} "
                             f"and {cell}")
        cells[address] = cell
    check_cells(cells, path)
    return cells


def check_cells(cells, where=NAME):
    missing = sorted(set(range(SIZE * SIZE)) - set(cells))
    if missing:
        raise ArrayError(f"{where}: addresses {missing} hold no cell")
    for kind, types in (("latches", LATCHES), ("clock gates", GATES)):
        count = sum(cell in types for cell in cells.values())
        if count != SIZE * SIZE // 2:
            raise ArrayError(f"{where}: {count} {kind}, not {SIZE * SIZE // 2}")
    for cell in LATCHES + GATES:
        count = sum(found == cell for found in cells.values())
        if count < LEAST:
            raise ArrayError(f"{where}: {cell} is at {count} addresses, fewer than {LEAST}")


# ----------------------------------------------------------------------------
# netlist
# ----------------------------------------------------------------------------

def address_pin(bit):
    return f"address{bit}"


def level(bit, value):
    """The address net that is high when the bit holds the value."""
    return address_pin(bit) if value else f"{address_pin(bit)}_n"


def state(address):
    return f"cell{address}_state"


def write_net(address, cell):
    pin, high = WRITE[cell]
    return f"cell{address}_write" if high else f"cell{address}_write_n"


def module(cells, flop=None):
    """The array's cells, decoders, buffers and scan chain."""
    flop = flop or scan_flop.read()
    check_cells(cells)
    result = Module(NAME, DIRECTIONS, inputs=list(INPUTS), outputs=list(OUTPUTS))
    rows = range(SIZE)

    # address complements, test clock and write strobe
    for bit in range(2 * BITS):
        result.add(f"address{bit}_invert", INVERTER, A=address_pin(bit), Y=level(bit, 0))
    result.add("clock_invert", INVERTER, A="clock", Y="clock_n")
    result.add("strobe", "su_nand2_1", A="write", B="clock_n", Y="strobe_n")

    # row decode: bits 3 and 4 predecoded, bit 5 with the strobe
    for value in range(4):
        result.add(f"rowline{value}_decode", "su_nor2_1", A=level(BITS + 1, not value >> 1 & 1),
                   B=level(BITS, not value & 1), Y=f"rowline{value}")
    for value in range(2):
        result.add(f"rowhalf{value}_decode", "su_nor2_1", A="strobe_n",
                   B=level(BITS + 2, not value), Y=f"rowhalf{value}")

    # column decode: bits 0 and 1 predecoded, bit 2 at the line's gate
    for value in range(4):
        result.add(f"colline{value}_decode", "su_nor2_1", A=level(1, not value >> 1 & 1),
                   B=level(0, not value & 1), Y=f"colline{value}")

    # a line's true level is needed where a cell is written on a low pin
    def true_level(select, index):
        return any(select(address) == index and not WRITE[cell][1]
                   for address, cell in cells.items())

    for index in rows:
        result.add(f"row{index}_decode", "su_nand2_1", A=f"rowline{index & 3}",
                   B=f"rowhalf{index >> 2}", Y=f"row{index}_n")
        if true_level(row, index):
            result.add(f"row{index}_driver", INVERTER, A=f"row{index}_n", Y=f"row{index}")
        result.add(f"col{index}_decode", "su_nand2_1", A=f"colline{index & 3}",
                   B=level(2, index >> 2), Y=f"col{index}_n")
        if true_level(column, index):
            result.add(f"col{index}_driver", INVERTER, A=f"col{index}_n", Y=f"col{index}")

    # shared lines, a buffer for each row where every cell reads them
    for index in rows:
        result.add(f"data{index}_buffer", BUFFER, A="data", X=f"data{index}")
        result.add(f"scan_enable{index}_buffer", BUFFER, A="scan_enable", X=f"scan_enable{index}")
        result.add(f"scan_clock{index}_buffer", BUFFER, A="scan_clock_root",
                   X=f"scan_clock{index}")
    result.add("scan_clock_buffer", BUFFER, A="scan_clock", X="scan_clock_root")
    result.add("reset_buffer", BUFFER, A="reset_b", X="reset_line")
    result.add("sce_buffer", BUFFER, A="sce", X="sce_line")

    # cells, each written when its row and column are selected
    for address, cell in sorted(cells.items()):
        here, there = row(address), column(address)
        pin, high = WRITE[cell]
        if high:
            result.add(f"cell{address}_select", "su_nor2_1", A=f"row{here}_n",
                       B=f"col{there}_n", Y=write_net(address, cell))
        else:
            result.add(f"cell{address}_select", "su_nand2_1", A=f"row{here}",
                       B=f"col{there}", Y=write_net(address, cell))
        pins = {DATA[cell]: f"data{here}", pin: write_net(address, cell),
                STATE[cell]: state(address)}
        if cell == "su_dlrtp_1":
            pins["RESET_B"] = "reset_line"
        if cell == "su_sdlclkp_1":
            pins["SCE"] = "sce_line"
        result.add(f"cell{address}", cell, **pins)

    # scan chain from scan_in through address 63 down to address 0
    last = SIZE * SIZE - 1
    for address in range(last, -1, -1):
        shift = "scan_in" if address == last else f"scan{address + 1}_q"
        scan_flop.place(result, flop, f"scan{address}",
                        {"D": state(address), "SCD": shift,
                         "SCE": f"scan_enable{row(address)}",
                         "CLK": f"scan_clock{row(address)}", "Q": f"scan{address}_q"})
    result.add("out_driver", BUFFER, A="scan0_q", X="scan_out")

    try:
        result.check()
    except NetlistError as error:
        raise ArrayError(str(error)) from None
    return result


# ----------------------------------------------------------------------------
# checks
# ----------------------------------------------------------------------------

def evaluate(array, levels):
    """Levels of the decode's nets for the given input levels; latches and
    flip-flops are left out."""
    values = dict(levels)
    pending = [instance for instance in array.instances if instance.cell in LOGIC]
    while True:
        ready = [instance for instance in pending
                 if all(net in values for pin, net in instance.pins.items()
                        if DIRECTIONS[instance.cell][pin] == "INPUT")]
        if not ready:
            return values
        for instance in ready:
            output, function = LOGIC[instance.cell]
            pins = {pin: values[net] for pin, net in instance.pins.items()
                    if DIRECTIONS[instance.cell][pin] == "INPUT"}
            values[instance.pins[output]] = function(pins)
            pending.remove(instance)


def written(array, address, write=True, clock=False):
    """Addresses whose cell is open for writing at the given address, write
    strobe and test clock."""
    levels = {address_pin(bit): bool(address >> bit & 1) for bit in range(2 * BITS)}
    levels.update({"write": write, "clock": clock})
    values = evaluate(array, levels)
    found = []
    for instance in array.instances:
        if instance.name.startswith("cell") and instance.cell in WRITE:
            pin, high = WRITE[instance.cell]
            net = instance.pins[pin]
            if net not in values:
                raise ArrayError(f"{array.name}: {instance.name}.{pin} is not decoded from "
                                 f"the address")
            if values[net] == high:
                found.append(int(instance.name[len("cell"):]))
    return sorted(found)


def check_decode(array, cells):
    """Each address opens its own cell alone while the strobe is on and the
    test clock low, and no cell opens otherwise."""
    for instance in array.instances:
        if instance.name.startswith("cell") and instance.cell in WRITE:
            address = int(instance.name[len("cell"):])
            if cells.get(address) != instance.cell:
                raise ArrayError(f"{array.name}: {instance.name} is a {instance.cell}, the "
                                 f"description has {cells.get(address)} at address {address}")
    for address in range(SIZE * SIZE):
        opened = written(array, address)
        if opened != [address]:
            raise ArrayError(f"{array.name}: address {address} (row {row(address)}, column "
                             f"{column(address)}) opens {opened or 'no cell'}")
        for write, clock in ((False, False), (True, True), (False, True)):
            opened = written(array, address, write, clock)
            if opened:
                raise ArrayError(f"{array.name}: address {address} with write {int(write)} and "
                                 f"clock {int(clock)} opens {opened}")


def check_scan(array, cells):
    """scan_out reads address 0 after capture, and each shift the next
    address, each flip-flop capturing its own cell's output."""
    drivers = {}
    for instance in array.instances:
        for pin, net in instance.pins.items():
            if DIRECTIONS[instance.cell][pin] == "OUTPUT":
                drivers[net] = (instance, pin)
    states = {instance.pins[STATE[instance.cell]]: int(instance.name[len("cell"):])
              for instance in array.instances
              if instance.name.startswith("cell") and instance.cell in STATE}

    def source(net):
        if net not in drivers:
            raise ArrayError(f"{array.name}: net {net} of the scan chain has no driver")
        return drivers[net][0]

    net = source("scan_out").pins["A"]
    for address in range(SIZE * SIZE):
        slave = source(net)
        master = source(slave.pins["D"])
        select = source(master.pins["D"])
        if (slave.cell, master.cell, select.cell) != ("su_dlxtp_1", "su_dlxtn_1", "su_mux2_1"):
            raise ArrayError(f"{array.name}: scan position {address} is not a scan flop")
        captured = states.get(select.pins["A0"])
        if captured != address:
            raise ArrayError(f"{array.name}: scan position {address} captures "
                             f"{'no cell' if captured is None else f'address {captured}'}")
        net = select.pins["A1"]
    if net != "scan_in":
        raise ArrayError(f"{array.name}: the scan chain starts at {net}, not scan_in")


def design(path=DESCRIPTION):
    cells = read_description(path)
    array = module(cells)
    check_decode(array, cells)
    check_scan(array, cells)
    return array
