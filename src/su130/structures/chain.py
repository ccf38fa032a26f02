# ----------------------------------------------------------------------------
# chain.py  chain64: latch delay chain, shift register and loop
# ----------------------------------------------------------------------------

import sys
from dataclasses import dataclass
from pathlib import Path

from su130.directions import DIRECTIONS
from su130.structures.netlist import Module, NetlistError
from su130.structures.ring import (DIVIDER, ROUTED, add_counter, capacitance, counter_wires,
                                   load, routed_cap)
from su130.structures.spef import SpefError, read_spef

GENERATOR = "src/su130/structures/chain.py"
NAME      = "chain64"
STAGES    = 64
LATCH     = "su_dlxtp_1"
DRIVER    = "su_clkbuf_4"       # each phase line, and chain_out off the die

# Shift mode at the bench clock: a step of 100 ns a bit, chain_phase1 high for
# the first quarter and chain_phase2 for the third.
STEP_NS   = 100.0
PULSE_NS  = 25.0

# One inversion round the loop, in the feedback NOR, which also holds the
# chain input low while the loop is off.
FEEDBACK  = "su_nor2_1"
SELECT    = "su_mux2_1"
INVERTER  = "su_inv_1"
INVERSIONS = 1

# ports: the die's chain pins, and the decoded loop mode and loop enable
INPUTS  = ["chain_in", "phase1", "phase2", "loop_mode", "loop_enable"]
OUTPUTS = ["chain_out", "divided"]

KEYS = {"chain", "cell", "inversions", "divider", "wires", "input_wire_ff", "feedback_wire_ff",
        "buffer_wire_ff", "divider_wire_ff", "phase", "stages"}


class ChainError(Exception):
    pass


@dataclass(frozen=True)
class Chain:
    name:             str
    cell:             str
    inversions:       int
    divider:          int
    wires:            str
    input_wire_ff:    float     # stage 1's D, the input multiplexer's output
    feedback_wire_ff: float
    buffer_wire_ff:   float
    divider_wire_ff:  float
    phase_wire_ff:    tuple     # phase lines 1 and 2 after their drivers
    stages:           tuple     # (phase line, wire on the output) of each stage


# ----------------------------------------------------------------------------
# design
# ----------------------------------------------------------------------------

def phase(index):
    """Phase line of stage `index` (1 to 64): odd stages on line 1."""
    return 1 if index % 2 else 2


def stage_net(index):
    return "chain_d" if index == 0 else f"q{index}"


def gate_net(line):
    return f"gate{line}"


def design(wire_ff=0.0):
    stages = tuple((phase(index), wire_ff) for index in range(1, STAGES + 1))
    return Chain(NAME, LATCH, INVERSIONS, DIVIDER, "none", wire_ff, wire_ff, wire_ff, wire_ff,
                 (wire_ff, wire_ff), stages)


def module(chain, divider=None):
    """The chain's cells: phase drivers, input selection, the 64 latches, the
    output driver, and the first `divider` stages of the loop's counter."""
    result = Module(chain.name, DIRECTIONS, inputs=list(INPUTS), outputs=list(OUTPUTS))

    # phase lines
    for line in (1, 2):
        result.add(f"phase{line}_driver", DRIVER, A=f"phase{line}", X=gate_net(line))

    # input: chain_in, or in loop mode the inverted output while enabled
    last = stage_net(len(chain.stages))
    result.add("enable_invert", INVERTER, A="loop_enable", Y="loop_enable_n")
    result.add("feedback_gate", FEEDBACK, A="loop_enable_n", B=last, Y="feedback")
    result.add("input_select", SELECT, A0="chain_in", A1="feedback", S="loop_mode",
               X=stage_net(0))

    # latches
    for index, (line, _) in enumerate(chain.stages, 1):
        result.add(f"stage{index}", chain.cell, D=stage_net(index - 1), GATE=gate_net(line),
                   Q=stage_net(index))

    result.add("out_driver", DRIVER, A=last, X="chain_out")
    add_counter(result, last, chain.divider, divider)
    return result


def wires(chain, divider=None):
    """Wire capacitance in fF of every net that the module drives."""
    divider = chain.divider if divider is None else divider
    result = {gate_net(line): chain.phase_wire_ff[line - 1] for line in (1, 2)}
    result["loop_enable_n"] = chain.feedback_wire_ff
    result["feedback"] = chain.feedback_wire_ff
    result[stage_net(0)] = chain.input_wire_ff
    for index, (_, wire_ff) in enumerate(chain.stages, 1):
        result[stage_net(index)] = wire_ff
    result.update(counter_wires(chain.divider, divider, chain.buffer_wire_ff,
                                chain.divider_wire_ff))
    return result


def verilog(chain):
    try:
        return module(chain).verilog(GENERATOR)
    except NetlistError as error:
        raise ChainError(str(error)) from None


def routed(chain, caps):
    """The chain with each wire taken from the die's extracted capacitance."""
    cap = routed_cap(chain.name, caps, ChainError)

    stages = tuple((line, cap(stage_net(index)))
                   for index, (line, _) in enumerate(chain.stages, 1))
    counter = counter_wires(chain.divider, chain.divider, 0.0, 0.0)
    dividers = [cap(net) for net in counter if net != "tap"]
    return Chain(chain.name, chain.cell, chain.inversions, chain.divider, ROUTED,
                 cap(stage_net(0)), max(cap("feedback"), cap("loop_enable_n")), cap("tap"),
                 max(dividers), (cap(gate_net(1)), cap(gate_net(2))), stages)


# ----------------------------------------------------------------------------
# description
# ----------------------------------------------------------------------------

def description(chain):
    lines = [
        "# " + "-" * 76,
        f"# {chain.name}.toml  Stages, phase lines and wire loads of {chain.name}",
        "# " + "-" * 76,
        f"# Generated by {GENERATOR}; do not edit.",
        "",
        f'chain            = "{chain.name}"',
        f'cell             = "{chain.cell}"',
        f"inversions       = {chain.inversions}",
        f"divider          = {chain.divider}",
        f'wires            = "{chain.wires}"',
        f"input_wire_ff    = {chain.input_wire_ff:.2f}",
        f"feedback_wire_ff = {chain.feedback_wire_ff:.2f}",
        f"buffer_wire_ff   = {chain.buffer_wire_ff:.2f}",
        f"divider_wire_ff  = {chain.divider_wire_ff:.2f}",
        "",
        "# phase lines 1 and 2, each wire after its driver",
        "phase = [",
    ]
    for line, wire_ff in enumerate(chain.phase_wire_ff, 1):
        lines.append(f"    {{line = {line}, wire_ff = {wire_ff:.2f}}},")
    lines += ["]", "", "# stages from chain_in to chain_out, each with its phase line and the "
              "wire on its output", "stages = ["]
    for line, wire_ff in chain.stages:
        lines.append(f"    {{phase = {line}, wire_ff = {wire_ff:.2f}}},")
    lines += ["]", ""]
    return "\n".join(lines)


def _number(path, key, value):
    return capacitance(path, key, value, ChainError)


def read_description(path):
    data = load(path, KEYS, "chain", ChainError)
    if data["chain"] != NAME or data["cell"] != LATCH:
        raise ChainError(f"{path}: not a description of {NAME} of {LATCH}")
    if not isinstance(data["wires"], str):
        raise ChainError(f"{path}: wires is not a string")
    for key in ("inversions", "divider"):
        if isinstance(data[key], bool) or not isinstance(data[key], int) or data[key] < 0:
            raise ChainError(f"{path}: {key} is not a count: {data[key]!r}")
    if data["inversions"] % 2 != 1:
        raise ChainError(f"{path}: {data['inversions']} inversions round the loop, an even "
                         f"count, so the loop would not oscillate")

    lines = data["phase"]
    if not isinstance(lines, list) or any(not isinstance(entry, dict) for entry in lines):
        raise ChainError(f"{path}: phase is not a list of lines")
    numbers = [entry.get("line") for entry in lines]
    if numbers != [1, 2] or any(set(entry) != {"line", "wire_ff"} for entry in lines):
        raise ChainError(f"{path}: phase must hold lines 1 and 2, each {{line, wire_ff}}, "
                         f"not {lines!r}")
    phase_wires = tuple(_number(path, f"phase line {entry['line']} wire_ff", entry["wire_ff"])
                        for entry in lines)

    entries = data["stages"]
    if not isinstance(entries, list) or len(entries) != STAGES:
        raise ChainError(f"{path}: stages is not a list of {STAGES} stages")
    stages = []
    for index, entry in enumerate(entries, 1):
        if not isinstance(entry, dict) or set(entry) != {"phase", "wire_ff"}:
            raise ChainError(f"{path}: stage {index} is not {{phase, wire_ff}}: {entry!r}")
        if entry["phase"] != phase(index):
            raise ChainError(f"{path}: stage {index} is on phase line {entry['phase']!r}, not "
                             f"{phase(index)}, so the chain would not shift")
        stages.append((phase(index), _number(path, f"stage {index} wire_ff", entry["wire_ff"])))

    numbers = {key: _number(path, key, data[key])
               for key in ("input_wire_ff", "feedback_wire_ff", "buffer_wire_ff",
                           "divider_wire_ff")}
    return Chain(NAME, LATCH, data["inversions"], data["divider"], data["wires"],
                 numbers["input_wire_ff"], numbers["feedback_wire_ff"], numbers["buffer_wire_ff"],
                 numbers["divider_wire_ff"], phase_wires, tuple(stages))


def main(argv):
    if len(argv) != 3:
        print("usage: python -m su130.structures.chain OUT_DIR DIE.spef", file=sys.stderr)
        return 2
    try:
        chain = routed(design(), read_spef(argv[2]))
    except (ChainError, SpefError) as error:
        print(f"chain: {error}", file=sys.stderr)
        return 1
    folder = Path(argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{chain.name}.toml").write_text(description(chain))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
