# ----------------------------------------------------------------------------
# cells.py  Pins, functions, arcs and constraints of each cell
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field, replace


@dataclass(frozen=True)
class Arc:
    """A delay arc, measured on the `measured` events of a sequence that
    starts from `initial`. Each event is (pin, level, output edge), with
    the output edge None where the event only sets up the state."""
    pin:         str
    output:      str
    sense:       str
    timing_type: str
    initial:     dict
    events:      tuple


@dataclass(frozen=True)
class Constraint:
    """Setup and hold (or recovery and removal) of `pin` to the `edge`
    (rise or fall) of `related`, with the other inputs held at `side`, for
    the constrained pin's own `edges`."""
    pin:     str
    related: str
    edge:    str
    style:   str
    side:    dict
    kinds:   tuple = ("setup", "hold")
    edges:   tuple = ("rise", "fall")


@dataclass(frozen=True)
class Pulse:
    """Least `level` pulse on `pin`. An enable pulse must load new data into
    the latch, a clear pulse must clear a stored 1, with the other inputs
    at `side`."""
    pin:   str
    level: str
    style: str
    side:  dict = field(default_factory=dict)


@dataclass(frozen=True)
class PinBench:
    """Sequence that toggles an input for its capacitance, and for its own
    energy where no output switches."""
    pin:     str
    initial: dict
    events:  tuple


@dataclass(frozen=True)
class Cell:
    name:        str
    inputs:      tuple
    outputs:     tuple
    functions:   dict
    arcs:        tuple
    pins:        tuple
    latch:       tuple = ()
    clock_pins:  tuple = ()
    gating:      str = ""
    gating_pins: dict = field(default_factory=dict)
    constraints: tuple = ()
    pulse:       tuple = ()
    clear:       str = ""

    def state(self, levels):
        """Stored value after the latch has been loaded with `levels` and
        then set to them, as the leakage sequence does."""
        if not self.latch:
            return None
        if self.clear and evaluate(self.clear, levels):
            return 0
        return evaluate(self.latch[0], levels)


def evaluate(expression, levels):
    """Liberty expression over 0/1 levels, with ! & | ^ and parentheses."""
    tokens = re.findall(r"[A-Za-z_][A-Za-z_0-9]*|[!&|^()]|\S", expression)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def primary():
        token = take() if peek() else None
        if token == "!":
            return 1 - primary()
        if token == "(":
            value = either()
            if peek() != ")":
                raise ValueError(f"unbalanced parentheses in {expression!r}")
            take()
            return value
        if token in levels:
            return int(levels[token])
        if token in ("0", "1"):
            return int(token)
        raise ValueError(f"unknown term {token!r} in {expression!r}")

    def both():
        value = primary()
        while peek() in ("&", "^"):
            if take() == "&":
                value &= primary()
            else:
                value ^= primary()
        return value

    def either():
        value = both()
        while peek() == "|":
            take()
            value |= both()
        return value

    result = either()
    if position != len(tokens):
        raise ValueError(f"unread {tokens[position]!r} in {expression!r}")
    return result


# ----------------------------------------------------------------------------
# the cells
# ----------------------------------------------------------------------------

INV_1 = Cell(
    name="su_inv_1", inputs=("A",), outputs=("Y",), functions={"Y": "!A"},
    arcs=(
        Arc("A", "Y", "negative_unate", "combinational", {"A": 0},
            (("A", 1, "fall"), ("A", 0, "rise"))),
    ),
    pins=(
        PinBench("A", {"A": 0}, (("A", 1, "fall"), ("A", 0, "rise"))),
    ),
)

DLXTP_1 = Cell(
    name="su_dlxtp_1", inputs=("D", "GATE"), outputs=("Q",), functions={"Q": "IQ"},
    latch=("D", "GATE"), clock_pins=("GATE",),
    arcs=(
        Arc("D", "Q", "positive_unate", "combinational", {"GATE": 1, "D": 0},
            (("D", 1, "rise"), ("D", 0, "fall"))),
        Arc("GATE", "Q", "non_unate", "rising_edge", {"GATE": 1, "D": 0},
            (("GATE", 0, None), ("D", 1, None), ("GATE", 1, "rise"),
             ("GATE", 0, None), ("D", 0, None), ("GATE", 1, "fall"))),
    ),
    pins=(
        PinBench("D", {"GATE": 1, "D": 0}, (("GATE", 0, None), ("D", 1, None), ("D", 0, None))),
        PinBench("GATE", {"GATE": 1, "D": 0}, (("GATE", 0, None), ("GATE", 1, None))),
    ),
    constraints=(
        Constraint("D", "GATE", "fall", "latch", {}),
    ),
    pulse=(Pulse("GATE", "high", "enable"),),
)

DLXTN_1 = Cell(
    name="su_dlxtn_1", inputs=("D", "GATE_N"), outputs=("Q",), functions={"Q": "IQ"},
    latch=("D", "!GATE_N"), clock_pins=("GATE_N",),
    arcs=(
        Arc("D", "Q", "positive_unate", "combinational", {"GATE_N": 0, "D": 0},
            (("D", 1, "rise"), ("D", 0, "fall"))),
        Arc("GATE_N", "Q", "non_unate", "falling_edge", {"GATE_N": 0, "D": 0},
            (("GATE_N", 1, None), ("D", 1, None), ("GATE_N", 0, "rise"),
             ("GATE_N", 1, None), ("D", 0, None), ("GATE_N", 0, "fall"))),
    ),
    pins=(
        PinBench("D", {"GATE_N": 0, "D": 0}, (("GATE_N", 1, None), ("D", 1, None), ("D", 0, None))),
        PinBench("GATE_N", {"GATE_N": 0, "D": 0}, (("GATE_N", 1, None), ("GATE_N", 0, None))),
    ),
    constraints=(
        Constraint("D", "GATE_N", "rise", "latch", {}),
    ),
    pulse=(Pulse("GATE_N", "low", "enable"),),
)

DLRTP_1 = Cell(
    name="su_dlrtp_1", inputs=("D", "GATE", "RESET_B"), outputs=("Q",), functions={"Q": "IQ"},
    latch=("D", "GATE"), clock_pins=("GATE",), clear="!RESET_B",
    arcs=(
        Arc("D", "Q", "positive_unate", "combinational", {"GATE": 1, "D": 0, "RESET_B": 1},
            (("D", 1, "rise"), ("D", 0, "fall"))),
        Arc("GATE", "Q", "non_unate", "rising_edge", {"GATE": 1, "D": 0, "RESET_B": 1},
            (("GATE", 0, None), ("D", 1, None), ("GATE", 1, "rise"),
             ("GATE", 0, None), ("D", 0, None), ("GATE", 1, "fall"))),
        Arc("RESET_B", "Q", "positive_unate", "clear", {"GATE": 1, "D": 1, "RESET_B": 1},
            (("RESET_B", 0, "fall"), ("RESET_B", 1, "rise"))),
        Arc("RESET_B", "Q", "positive_unate", "clear", {"GATE": 1, "D": 1, "RESET_B": 1},
            (("GATE", 0, None), ("RESET_B", 0, "fall"))),
    ),
    pins=(
        PinBench("D", {"GATE": 1, "D": 0, "RESET_B": 1},
                 (("GATE", 0, None), ("D", 1, None), ("D", 0, None))),
        PinBench("GATE", {"GATE": 1, "D": 0, "RESET_B": 1}, (("GATE", 0, None), ("GATE", 1, None))),
        PinBench("RESET_B", {"GATE": 1, "D": 0, "RESET_B": 1},
                 (("GATE", 0, None), ("RESET_B", 0, None), ("RESET_B", 1, None))),
    ),
    constraints=(
        Constraint("D", "GATE", "fall", "latch", {"RESET_B": 1}),
        Constraint("RESET_B", "GATE", "fall", "latch", {"D": 1}, kinds=("recovery", "removal"),
                   edges=("rise",)),
    ),
    pulse=(Pulse("GATE", "high", "enable", {"RESET_B": 1}),
           Pulse("RESET_B", "low", "clear", {"D": 1})),
)

DLCLKP_1 = Cell(
    name="su_dlclkp_1", inputs=("CLK", "GATE"), outputs=("GCLK",), functions={"GCLK": "(CLK&IQ)"},
    latch=("GATE", "!CLK"), clock_pins=("CLK",), gating="latch_posedge",
    gating_pins={"CLK": "clock_gate_clock_pin", "GATE": "clock_gate_enable_pin",
                 "GCLK": "clock_gate_out_pin"},
    arcs=(
        Arc("CLK", "GCLK", "positive_unate", "combinational", {"CLK": 0, "GATE": 1},
            (("CLK", 1, "rise"), ("CLK", 0, "fall"))),
    ),
    pins=(
        PinBench("CLK", {"CLK": 0, "GATE": 0}, (("CLK", 1, None), ("CLK", 0, None))),
        PinBench("GATE", {"CLK": 0, "GATE": 0}, (("GATE", 1, None), ("GATE", 0, None))),
    ),
    constraints=(
        Constraint("GATE", "CLK", "rise", "clock_gate", {}),
    ),
)

SDLCLKP_1 = Cell(
    name="su_sdlclkp_1", inputs=("CLK", "GATE", "SCE"), outputs=("GCLK",),
    functions={"GCLK": "(CLK&IQ)"},
    latch=("(GATE|SCE)", "!CLK"), clock_pins=("CLK",), gating="latch_posedge_precontrol",
    gating_pins={"CLK": "clock_gate_clock_pin", "GATE": "clock_gate_enable_pin",
                 "SCE": "clock_gate_test_pin", "GCLK": "clock_gate_out_pin"},
    arcs=tuple(
        Arc("CLK", "GCLK", "positive_unate", "combinational", {"CLK": 0, "GATE": gate, "SCE": sce},
            (("CLK", 1, "rise"), ("CLK", 0, "fall")))
        for gate, sce in ((1, 0), (0, 1), (1, 1))
    ),
    pins=(
        PinBench("CLK", {"CLK": 0, "GATE": 0, "SCE": 0}, (("CLK", 1, None), ("CLK", 0, None))),
        PinBench("GATE", {"CLK": 0, "GATE": 0, "SCE": 0}, (("GATE", 1, None), ("GATE", 0, None))),
        PinBench("SCE", {"CLK": 0, "GATE": 0, "SCE": 0}, (("SCE", 1, None), ("SCE", 0, None))),
    ),
    constraints=(
        Constraint("GATE", "CLK", "rise", "clock_gate", {"SCE": 0}),
        Constraint("SCE", "CLK", "rise", "clock_gate", {"GATE": 0}),
    ),
)

DLCLKP_2 = replace(DLCLKP_1, name="su_dlclkp_2")

INV_2 = replace(INV_1, name="su_inv_2")

CLKBUF_4 = Cell(
    name="su_clkbuf_4", inputs=("A",), outputs=("X",), functions={"X": "A"},
    arcs=(
        Arc("A", "X", "positive_unate", "combinational", {"A": 0},
            (("A", 1, "rise"), ("A", 0, "fall"))),
    ),
    pins=(
        PinBench("A", {"A": 0}, (("A", 1, "rise"), ("A", 0, "fall"))),
    ),
)


def gate2(name, function, enabling):
    """Two-input inverting gate, each input timed with the other at its
    `enabling` level."""
    arcs, pins = [], []
    for pin, other in (("A", "B"), ("B", "A")):
        initial = {pin: 0, other: enabling}
        events = ((pin, 1, "fall"), (pin, 0, "rise"))
        arcs.append(Arc(pin, "Y", "negative_unate", "combinational", initial, events))
        pins.append(PinBench(pin, initial, events))
    return Cell(name=name, inputs=("A", "B"), outputs=("Y",), functions={"Y": function},
                arcs=tuple(arcs), pins=tuple(pins))


NAND2_1 = gate2("su_nand2_1", "!(A&B)", 1)
NOR2_1 = gate2("su_nor2_1", "!(A|B)", 0)

# Each data arc is timed with the other data input at both levels, and S
# with the data inputs apart. Each S edge starts from S settled at its old
# level, because X is slower once the stack node of the tristate that S
# disabled has drifted to its DC level.
MUX2_1 = Cell(
    name="su_mux2_1", inputs=("A0", "A1", "S"), outputs=("X",),
    functions={"X": "(A0&!S) | (A1&S)"},
    arcs=(
        *(Arc("A0", "X", "positive_unate", "combinational", {"A0": 0, "A1": other, "S": 0},
              (("A0", 1, "rise"), ("A0", 0, "fall"))) for other in (0, 1)),
        *(Arc("A1", "X", "positive_unate", "combinational", {"A0": other, "A1": 0, "S": 1},
              (("A1", 1, "rise"), ("A1", 0, "fall"))) for other in (0, 1)),
        *(Arc("S", "X", "non_unate", "combinational", {"A0": a0, "A1": 1 - a0, "S": 1 - level},
              (("S", level, "rise" if level != a0 else "fall"),))
          for a0 in (0, 1) for level in (1, 0)),
    ),
    pins=(
        PinBench("A0", {"A0": 0, "A1": 0, "S": 0}, (("A0", 1, "rise"), ("A0", 0, "fall"))),
        PinBench("A1", {"A0": 0, "A1": 0, "S": 1}, (("A1", 1, "rise"), ("A1", 0, "fall"))),
        PinBench("S", {"A0": 0, "A1": 1, "S": 0}, (("S", 1, "rise"), ("S", 0, "fall"))),
    ),
)

# no input, so leakage and the pin functions only
CONB_1 = Cell(name="su_conb_1", inputs=(), outputs=("HI", "LO"),
              functions={"HI": "1", "LO": "0"}, arcs=(), pins=())

CELLS = {cell.name: cell for cell in (INV_1, DLXTP_1, DLCLKP_1, SDLCLKP_1, DLXTN_1, DLRTP_1,
                                      DLCLKP_2, INV_2, CLKBUF_4, NAND2_1, NOR2_1, MUX2_1,
                                      CONB_1)}


def cell(name):
    if name not in CELLS:
        raise KeyError(f"no characterisation description for {name}")
    return CELLS[name]
