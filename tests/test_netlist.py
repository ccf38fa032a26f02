# ----------------------------------------------------------------------------
# test_netlist.py  Structural netlist checks
# ----------------------------------------------------------------------------

import pytest

from su130.structures.netlist import Module, NetlistError

INVERTER = {"A": "INPUT", "Y": "OUTPUT"}
LATCH    = {"D": "INPUT", "GATE": "INPUT", "Q": "OUTPUT"}


def module(**instances):
    result = Module("case", {"inv": INVERTER, "latch": LATCH}, inputs=["a"], outputs=["y"])
    for name, (cell, pins) in instances.items():
        result.add(name, cell, **pins)
    return result


# ----------------------------------------------------------------------------
# netlist checks
# ----------------------------------------------------------------------------

def test_plain_chain_passes():
    module(u0=("inv", {"A": "a", "Y": "n"}), u1=("inv", {"A": "n", "Y": "y"})).check()


def test_net_with_two_drivers_fails():
    case = module(u0=("inv", {"A": "a", "Y": "y"}), u1=("inv", {"A": "a", "Y": "y"}))
    with pytest.raises(NetlistError, match="net y has 2 drivers"):
        case.check()


def test_input_net_without_driver_fails():
    case = module(u0=("latch", {"D": "a", "GATE": "g", "Q": "y"}))
    with pytest.raises(NetlistError, match="net g has 0 drivers"):
        case.check()


def test_net_read_by_nothing_fails():
    case = module(u0=("inv", {"A": "a", "Y": "y"}), u1=("inv", {"A": "a", "Y": "n"}))
    with pytest.raises(NetlistError, match="net n is driven by u1.Y and read by nothing"):
        case.check()


def test_unconnected_pin_fails():
    case = module(u0=("latch", {"D": "a", "Q": "y"}))
    with pytest.raises(NetlistError, match=r"unconnected pins \['GATE'\]"):
        case.check()


def test_unknown_cell_fails():
    case = module(u0=("nokit_inv", {"A": "a", "Y": "y"}))
    with pytest.raises(NetlistError, match="unknown cell nokit_inv"):
        case.check()


def test_instance_named_twice_fails():
    case = module(u0=("inv", {"A": "a", "Y": "n"}))
    case.add("u0", "inv", A="n", Y="y")
    with pytest.raises(NetlistError, match="instance is named twice"):
        case.check()


def test_escaped_name_fails():
    case = module(u0=("inv", {"A": "a", "Y": "y"}))
    case.instances[0].name = "u0/x"
    with pytest.raises(NetlistError, match="not a plain Verilog name"):
        case.check()
