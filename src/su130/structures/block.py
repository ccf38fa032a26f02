# ----------------------------------------------------------------------------
# block.py  Routing block with two of every row cell
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

from su130.structures.netlist import Module, NetlistError

NAME    = "su_block"
COPIES  = 2
INPUT   = "chain_in"
OUTPUT  = "chain_out"

# The chain runs through one pin of each cell, and every other input goes to
# a block net named for its use, so that each cell is wired as it is used.
# A side net is a block port unless a tie cell drives it. A tie cell has no
# chain pin, and its role gives the nets that each copy ties.
ROLES = {
    "su_inv_1":     ("A",   {}),
    "su_dlxtp_1":   ("D",   {"GATE": "latch_gate"}),
    "su_dlxtn_1":   ("D",   {"GATE_N": "latch_gate_n"}),
    "su_dlrtp_1":   ("D",   {"GATE": "latch_gate", "RESET_B": "latch_reset_b"}),
    "su_dlclkp_1":  ("CLK", {"GATE": "enable"}),
    "su_dlclkp_2":  ("CLK", {"GATE": "enable"}),
    "su_sdlclkp_1": ("CLK", {"GATE": "enable", "SCE": "scan_enable"}),
    "su_inv_2":     ("A",   {}),
    "su_conb_1":    (None,  ({"HI": "latch_reset_b", "LO": "scan_enable"},
                             {"HI": "enable", "LO": "latch_gate_n"})),
    "su_nand2_1":   ("A",   {"B": "nand_b"}),
    "su_nor2_1":    ("A",   {"B": "nor_b"}),
    "su_mux2_1":    ("A0",  {"A1": "mux_a1", "S": "mux_select"}),
    "su_clkbuf_4":  ("A",   {}),
}


def ties(directions, roles, copies):
    """Tie instances, and the side nets that they drive."""
    instances, tied = [], set()
    for cell, pins in directions.items():
        through, nets = roles.get(cell, ("", {}))
        if through is not None:
            continue
        if len(nets) != copies:
            raise NetlistError(f"{NAME}: {cell} ties {len(nets)} sets of nets, not {copies}")
        for copy, outputs in enumerate(nets):
            if set(outputs) != set(pins) or any(pins[pin] != "OUTPUT" for pin in outputs):
                raise NetlistError(f"{NAME}: the role of {cell} does not name its outputs "
                                   f"{sorted(pins)}")
            instances.append((f"u{copy}_{cell}", cell, outputs))
            tied.update(outputs.values())
    return instances, tied


def block(directions, roles=ROLES, copies=COPIES):
    if not directions:
        raise NetlistError(f"{NAME}: no cells")
    module = Module(NAME, directions, inputs=[INPUT], outputs=[OUTPUT])
    tie_instances, tied = ties(directions, roles, copies)
    net = INPUT
    count = 0
    for cell, pins in directions.items():
        if cell not in roles:
            raise NetlistError(f"{NAME}: no role for {cell}")
        through, sides = roles[cell]
        if through is None:
            continue
        outputs = [pin for pin, direction in pins.items() if direction == "OUTPUT"]
        if len(outputs) != 1:
            raise NetlistError(f"{NAME}: {cell} has {len(outputs)} outputs, not one")
        if set(pins) != {through, *sides, outputs[0]}:
            raise NetlistError(f"{NAME}: the role of {cell} does not name its pins {sorted(pins)}")
        for port in sides.values():
            if port not in module.inputs and port not in tied:
                module.inputs.append(port)

        for _ in range(copies):
            result = f"stage{count}"
            module.add(f"u{count}_{cell}", cell, **{through: net, outputs[0]: result}, **sides)
            net = result
            count += 1

    # last stage drives the output port
    if not module.instances:
        raise NetlistError(f"{NAME}: no cell carries the chain")
    module.instances[-1].pins[outputs[0]] = OUTPUT
    for name, cell, pins in tie_instances:
        module.add(name, cell, **pins)
    return module


def main(argv):
    if len(argv) != 2:
        print("usage: python -m su130.structures.block OUT.v", file=sys.stderr)
        return 2
    from su130.cells import DIRECTIONS
    path = Path(argv[1])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(block(DIRECTIONS).verilog("src/su130/structures/block.py"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
