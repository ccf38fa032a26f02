# ----------------------------------------------------------------------------
# die.py  Test die su_testdie: rings, select decode, output
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

from su130.directions import DIRECTIONS
from su130.structures import array as arrays
from su130.structures import chain as chains
from su130.structures import ring as rings
from su130.structures.netlist import Module, NetlistError
from su130.structures.scan_flop import ScanFlopError

NAME      = "su_testdie"
GENERATOR = "src/su130/structures/die.py"
PIN_LIMIT = 24                  # signal pins of the die, chain64 and array8x8 included

ENABLE    = "ring_enable"
OUTPUT    = "ring_out"
BITS      = 4                   # ring_select0 to ring_select3
DRIVER    = "su_clkbuf_4"       # drives ring_out off the die

# One code for each ring and for the chain64 loop. Every other code enables
# nothing.
SELECT = {
    0: "ring_su_inv_1",
    1: "ring_su_inv_2",
    2: "ring_su_clkbuf_4",
    3: "ring_su_dlxtp_1",
    4: "ring_su_dlxtn_1",
    5: "ring_su_dlrtp_1",
    6: "ring_su_dlclkp_1",
    7: "ring_su_sdlclkp_1",
    8: "ring_su_dlclkp_2",
    9: chains.NAME,
}

# structures with a divided output, and those among them whose code also
# sets a mode while ring_enable is low
STRUCTURES = {rings.name(cell) for cell in rings.RINGS} | {chains.NAME}
MODES      = {chains.NAME}

# chain64's own pins
CHAIN_IN  = "chain_in"
CHAIN_OUT = "chain_out"
PHASES    = ("chain_phase1", "chain_phase2")

# array8x8's pins. Its address bits 0 to 3 are the ring select pins, which
# select no ring while ring_enable is low.
ARRAY_PINS = {
    **{arrays.address_pin(bit): f"ring_select{bit}" for bit in range(BITS)},
    arrays.address_pin(4): "array_address4",
    arrays.address_pin(5): "array_address5",
    "data":        "array_data",
    "write":       "array_write",
    "clock":       "array_clock",
    "reset_b":     "array_reset_b",
    "sce":         "array_sce",
    "scan_enable": "scan_enable",
    "scan_clock":  "scan_clock",
    "scan_in":     "scan_in",
    "scan_out":    "scan_out",
}

# Predecode pairs of select bits, low bit first. Each code's enable is the
# AND of one line of each pair and ring_enable.
GROUPS = ((0, 1), (2, 3))

# combinational cells of the select logic, by pin levels
LOGIC = {
    "su_inv_1":    ("Y", lambda pins: not pins["A"]),
    "su_nand2_1":  ("Y", lambda pins: not (pins["A"] and pins["B"])),
    "su_nor2_1":   ("Y", lambda pins: not (pins["A"] or pins["B"])),
}


class DieError(Exception):
    pass


def select_pin(bit):
    return f"ring_select{bit}"


def divided(structure):
    return f"{structure}_divided"


def enable(structure):
    return f"{structure}_enable"


def mode(structure):
    return f"{structure}_mode"


# ----------------------------------------------------------------------------
# select table
# ----------------------------------------------------------------------------

def check_select(select):
    """Every structure has exactly one code, and every code one structure."""
    reached = {}
    for code, structure in sorted(select.items()):
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2 ** BITS:
            raise DieError(f"{NAME}: select code {code!r} reaches no structure, "
                           f"{BITS} select pins give codes 0 to {2 ** BITS - 1}")
        if structure not in STRUCTURES:
            raise DieError(f"{NAME}: select code {code} reaches no structure, {structure!r} is "
                           f"none of the die's")
        if structure in reached:
            raise DieError(f"{NAME}: select codes {reached[structure]} and {code} reach the "
                           f"same structure {structure}")
        reached[structure] = code
    missing = sorted(STRUCTURES - set(reached))
    if missing:
        raise DieError(f"{NAME}: {', '.join(missing)} have no select code")


# ----------------------------------------------------------------------------
# select logic
# ----------------------------------------------------------------------------

def selection(select):
    """Decode of ring_select into each structure's enable (and mode), and
    the multiplexer tree that brings the selected structure's divided output
    to ring_out."""
    check_select(select)
    inputs = [ENABLE] + [select_pin(bit) for bit in range(BITS)]
    inputs += [divided(structure) for structure in select.values()]
    outputs = [enable(structure) for structure in select.values()]
    outputs += [mode(structure) for structure in select.values() if structure in MODES]
    outputs += [OUTPUT]
    module = Module("selection", DIRECTIONS, inputs=inputs, outputs=outputs)

    # inverted select bits and enable
    for bit in range(BITS):
        if any(code >> bit & 1 for code in select):
            module.add(f"select{bit}_invert", "su_inv_1", A=select_pin(bit), Y=f"select{bit}_n")
    module.add("enable_invert", "su_inv_1", A=ENABLE, Y="enable_n")

    # predecode: a line is high when its group of bits holds its value
    def line(group, code):
        value = "".join(str(code >> bit & 1) for bit in reversed(group))
        return f"line{''.join(map(str, reversed(group)))}_{value}"

    made = set()
    for code in sorted(select):
        for group in GROUPS:
            net = line(group, code)
            if net in made:
                continue
            made.add(net)
            # a bit that must be 1 enters low through its inverse
            high, low = [f"select{bit}_n" if code >> bit & 1 else select_pin(bit)
                         for bit in reversed(group)]
            module.add(f"{net}_decode", "su_nor2_1", A=high, B=low, Y=net)

    # each enable: both lines high and ring_enable high; a mode: both lines
    for code, structure in sorted(select.items()):
        both = f"{structure}_lines_n"
        module.add(f"{structure}_lines", "su_nand2_1", A=line(GROUPS[0], code),
                   B=line(GROUPS[1], code), Y=both)
        module.add(f"{structure}_gate", "su_nor2_1", A=both, B="enable_n",
                   Y=enable(structure))
        if structure in MODES:
            module.add(f"{structure}_mode_driver", "su_inv_1", A=both, Y=mode(structure))

    # multiplexer tree, high bit at the root, halves with no structure left out
    count = 0

    def tree(codes, bit):
        nonlocal count
        if not codes:
            return None
        if len(codes) == 1 and bit < 0:
            return divided(select[codes[0]])
        low = tree([code for code in codes if not code >> bit & 1], bit - 1)
        high = tree([code for code in codes if code >> bit & 1], bit - 1)
        if low is None or high is None:
            return low or high
        net = f"mux{count}_out"
        module.add(f"mux{count}", "su_mux2_1", A0=low, A1=high, S=select_pin(bit), X=net)
        count += 1
        return net

    root = tree(sorted(select), BITS - 1)
    module.add("out_driver", DRIVER, A=root, X=OUTPUT)
    return module


def evaluate(module, levels):
    """Levels of every net of the select logic for the given input levels.
    A ring's divided output is carried through as its name, so that the net
    that reaches ring_out names its ring."""
    values = dict(levels)
    pending = list(module.instances)
    while pending:
        ready = [instance for instance in pending
                 if all(net in values for pin, net in instance.pins.items()
                        if DIRECTIONS[instance.cell][pin] == "INPUT")]
        if not ready:
            names = ", ".join(instance.name for instance in pending)
            raise DieError(f"{module.name}: {names} wait on nets that nothing drives")
        for instance in ready:
            pins = {pin: values[net] for pin, net in instance.pins.items()
                    if DIRECTIONS[instance.cell][pin] == "INPUT"}
            if instance.cell == "su_mux2_1":
                if not isinstance(pins["S"], bool):
                    raise DieError(f"{module.name}: {instance.name} selects on a ring output")
                value = pins["A1"] if pins["S"] else pins["A0"]
                output = "X"
            elif instance.cell == DRIVER:
                value, output = pins["A"], "X"
            elif instance.cell in LOGIC:
                if not all(isinstance(level, bool) for level in pins.values()):
                    raise DieError(f"{module.name}: {instance.name} gates a ring output")
                output, function = LOGIC[instance.cell]
                value = function(pins)
            else:
                raise DieError(f"{module.name}: {instance.name} is a {instance.cell}, "
                               f"which the select logic does not hold")
            values[instance.pins[output]] = value
            pending.remove(instance)
    return values


def inputs(select, code, on):
    """Levels of the select logic's inputs for a code, with ring_enable on
    or off and each structure's divided output standing as its name."""
    levels = {ENABLE: on, **{select_pin(bit): bool(code >> bit & 1) for bit in range(BITS)}}
    levels.update({divided(structure): structure for structure in select.values()})
    return levels


def reached(module, select, on=True):
    """For every code, the structures enabled, the structure whose output
    reaches ring_out, and the structures whose mode is set."""
    result = {}
    for code in range(2 ** BITS):
        values = evaluate(module, inputs(select, code, on))
        enabled = sorted(structure for structure in select.values()
                         if values[enable(structure)])
        modes = sorted(structure for structure in select.values()
                       if structure in MODES and values[mode(structure)])
        result[code] = (enabled, values[OUTPUT], modes)
    return result


def check_reach(module, select):
    """Each code of the table enables its own structure alone and brings it
    to ring_out, and every other code enables none. ring_enable low enables
    none. A mode is set at its own code alone, whatever ring_enable holds."""
    levels = {True: reached(module, select), False: reached(module, select, on=False)}
    for code, (enabled, out, modes) in levels[True].items():
        if code in select:
            name = select[code]
            if enabled != [name]:
                raise DieError(f"{NAME}: select code {code} enables "
                               f"{enabled or 'no structure'}, not {name}")
            if out != name:
                raise DieError(f"{NAME}: select code {code} brings {out} to {OUTPUT}, "
                               f"not {name}")
        elif enabled:
            raise DieError(f"{NAME}: unused select code {code} enables {enabled}")
    for on in (True, False):
        for code, (enabled, _, modes) in levels[on].items():
            if not on and enabled:
                raise DieError(f"{NAME}: {ENABLE} low still enables {enabled} at code {code}")
            wanted = [select[code]] if select.get(code) in MODES else []
            if modes != wanted:
                raise DieError(f"{NAME}: select code {code} sets the mode of "
                               f"{modes or 'no structure'}, not {wanted or 'none'}")


# ----------------------------------------------------------------------------
# die
# ----------------------------------------------------------------------------

def place(die, module, prefix, ports):
    """Adds a module's instances to the die, with instance and inner net
    names prefixed and port nets renamed as `ports` gives."""
    for instance in module.instances:
        pins = {pin: None if net is None else ports.get(net, f"{prefix}_{net}")
                for pin, net in instance.pins.items()}
        die.add(f"{prefix}_{instance.name}", instance.cell, **pins)


def count_pins(module):
    pins = len(module.inputs) + len(module.outputs)
    if pins > PIN_LIMIT:
        raise DieError(f"{module.name}: {pins} signal pins, more than the {PIN_LIMIT} "
                       f"that the die has room for")
    return pins


def die(select=SELECT, cells=tuple(DIRECTIONS)):
    """The die's netlist, with every su130 row cell in it."""
    logic = selection(select)
    check_reach(logic, select)
    array = arrays.design()
    inputs = [ENABLE] + [select_pin(bit) for bit in range(BITS)] + [CHAIN_IN, *PHASES]
    inputs += [ARRAY_PINS[pin] for pin in arrays.INPUTS if ARRAY_PINS[pin] not in inputs]
    result = Module(NAME, DIRECTIONS, inputs=inputs,
                    outputs=[OUTPUT, CHAIN_OUT] + [ARRAY_PINS[pin] for pin in arrays.OUTPUTS])
    ring_cells = {rings.name(cell): cell for cell in rings.RINGS}
    for structure in select.values():
        if structure == chains.NAME:
            chain = chains.design()
            ports = {"chain_in": CHAIN_IN, "phase1": PHASES[0], "phase2": PHASES[1],
                     "loop_mode": mode(structure), "loop_enable": enable(structure),
                     "chain_out": CHAIN_OUT, "divided": divided(structure)}
            place(result, chains.module(chain), chain.name, ports)
        else:
            ring = rings.design(ring_cells[structure])
            ports = {"enable": enable(structure), "divided": divided(structure)}
            place(result, rings.module(ring), ring.name, ports)
    place(result, array, array.name, ARRAY_PINS)
    for instance in logic.instances:
        result.add(instance.name, instance.cell, **instance.pins)

    count_pins(result)
    used = {instance.cell for instance in result.instances}
    unused = [cell for cell in cells if cell not in used]
    if unused:
        raise DieError(f"{NAME}: no place on the die for {', '.join(unused)}")
    try:
        result.check()
    except NetlistError as error:
        raise DieError(str(error)) from None
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: python -m su130.structures.die OUT.v", file=sys.stderr)
        return 2
    try:
        text = die().verilog(GENERATOR)
    except (DieError, arrays.ArrayError, ScanFlopError) as error:
        print(f"die: {error}", file=sys.stderr)
        return 1
    path = Path(argv[1])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
