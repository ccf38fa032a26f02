# ----------------------------------------------------------------------------
# die.py  Test die su_testdie: rings, select decode, output
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

from su130.directions import DIRECTIONS
from su130.structures import ring as rings
from su130.structures.netlist import Module, NetlistError

NAME      = "su_testdie"
GENERATOR = "src/su130/structures/die.py"
PIN_LIMIT = 24                  # signal pins of the die, chain64 and array8x8 included

ENABLE    = "ring_enable"
OUTPUT    = "ring_out"
BITS      = 4                   # ring_select0 to ring_select3
DRIVER    = "su_clkbuf_4"       # drives ring_out off the die

# One code for each ring. Every other code enables no ring.
SELECT = {
    0: "su_inv_1",
    1: "su_inv_2",
    2: "su_clkbuf_4",
    3: "su_dlxtp_1",
    4: "su_dlxtn_1",
    5: "su_dlrtp_1",
    6: "su_dlclkp_1",
    7: "su_sdlclkp_1",
    8: "su_dlclkp_2",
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


def divided(cell):
    return f"{rings.name(cell)}_divided"


def enable(cell):
    return f"{rings.name(cell)}_enable"


# ----------------------------------------------------------------------------
# select table
# ----------------------------------------------------------------------------

def check_select(select):
    """Every ring has exactly one code, and every code one ring."""
    reached = {}
    for code, cell in sorted(select.items()):
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2 ** BITS:
            raise DieError(f"{NAME}: select code {code!r} reaches no ring, "
                           f"{BITS} select pins give codes 0 to {2 ** BITS - 1}")
        if cell not in rings.RINGS:
            raise DieError(f"{NAME}: select code {code} reaches no ring, {cell!r} has none")
        if cell in reached:
            raise DieError(f"{NAME}: select codes {reached[cell]} and {code} reach the same "
                           f"ring {rings.name(cell)}")
        reached[cell] = code
    missing = [rings.name(cell) for cell in rings.RINGS if cell not in reached]
    if missing:
        raise DieError(f"{NAME}: {', '.join(missing)} have no select code")


# ----------------------------------------------------------------------------
# select logic
# ----------------------------------------------------------------------------

def selection(select):
    """Decode of ring_select into each ring's enable, and the multiplexer
    tree that brings the selected ring's divided output to ring_out."""
    check_select(select)
    inputs = [ENABLE] + [select_pin(bit) for bit in range(BITS)]
    inputs += [divided(cell) for cell in select.values()]
    outputs = [enable(cell) for cell in select.values()] + [OUTPUT]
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

    # each ring's enable: both lines high and ring_enable high
    for code, cell in sorted(select.items()):
        both = f"{rings.name(cell)}_lines_n"
        module.add(f"{rings.name(cell)}_lines", "su_nand2_1", A=line(GROUPS[0], code),
                   B=line(GROUPS[1], code), Y=both)
        module.add(f"{rings.name(cell)}_gate", "su_nor2_1", A=both, B="enable_n",
                   Y=enable(cell))

    # multiplexer tree, high bit at the root, halves with no ring left out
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
        net = f"mux{count}"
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
    or off and each ring's divided output standing as its name."""
    levels = {ENABLE: on, **{select_pin(bit): bool(code >> bit & 1) for bit in range(BITS)}}
    levels.update({divided(cell): rings.name(cell) for cell in select.values()})
    return levels


def reached(module, select, on=True):
    """For every code, the rings enabled and the ring whose output reaches
    ring_out."""
    result = {}
    for code in range(2 ** BITS):
        values = evaluate(module, inputs(select, code, on))
        enabled = sorted(rings.name(cell) for cell in select.values() if values[enable(cell)])
        result[code] = (enabled, values[OUTPUT])
    return result


def check_reach(module, select):
    """Each code of the table enables its own ring alone and brings it to
    ring_out, and every other code enables none. ring_enable low enables none."""
    for code, (enabled, out) in reached(module, select).items():
        if code in select:
            name = rings.name(select[code])
            if enabled != [name]:
                raise DieError(f"{NAME}: select code {code} enables {enabled or 'no ring'}, "
                               f"not {name}")
            if out != name:
                raise DieError(f"{NAME}: select code {code} brings {out} to {OUTPUT}, "
                               f"not {name}")
        elif enabled:
            raise DieError(f"{NAME}: unused select code {code} enables {enabled}")
    for code, (enabled, _) in reached(module, select, on=False).items():
        if enabled:
            raise DieError(f"{NAME}: {ENABLE} low still enables {enabled} at code {code}")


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
    result = Module(NAME, DIRECTIONS, inputs=[ENABLE] + [select_pin(bit) for bit in range(BITS)],
                    outputs=[OUTPUT])
    for cell in select.values():
        ring = rings.design(cell)
        ports = {"enable": enable(cell), "divided": divided(cell)}
        place(result, rings.module(ring), ring.name, ports)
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
    except DieError as error:
        print(f"die: {error}", file=sys.stderr)
        return 1
    path = Path(argv[1])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
