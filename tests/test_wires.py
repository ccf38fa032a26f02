# ----------------------------------------------------------------------------
# test_wires.py  SPEF reading, routed lengths and ring wire loads
# ----------------------------------------------------------------------------

import io
from contextlib import redirect_stdout
from pathlib import Path

import pytest

from su130.structures import ring, wires
from su130.structures.ring import RingError, design, routed, wires as ring_wires
from su130.structures.spef import SpefError, read_spef
from su130.structures.wires import (RATIO, WireError, check, hand_cap, layer_caps,
                                    longest, routed_lengths)

CASES = Path("tests/cases/die")


# ----------------------------------------------------------------------------
# SPEF
# ----------------------------------------------------------------------------

def test_spef_totals_in_femtofarads():
    assert read_spef(CASES / "small.spef") == {"ring_su_inv_1_ring0": pytest.approx(1.25),
                                               "ring_su_inv_1_ring1": pytest.approx(0.4)}


def test_spef_unit_is_applied():
    assert read_spef(CASES / "femto.spef")["ring_su_inv_1_ring0"] == pytest.approx(0.00125)


@pytest.mark.parametrize("case, message", [
    ("garbled.spef",    "'0.0004x' is not a number"),
    ("no_unit.spef",    r"\*D_NET before \*C_UNIT"),
    ("bad_unit.spef",   "unknown capacitance unit"),
    ("no_end.spef",     r"out of place in \*D_NET ring_su_inv_1_ring0"),
    ("unmapped.spef",   r"\*9 is not in the name map"),
    ("twice.spef",      "two \\*D_NET entries"),
    ("headless.spef",   "not a SPEF file"),
    ("no_net.spef",     r"no \*D_NET entry"),
    ("short_line.spef", r"garbled \*D_NET line"),
    ("missing.spef",    "no SPEF file"),
])
def test_bad_spef_fails(case, message):
    with pytest.raises(SpefError, match=message):
        read_spef(CASES / case)


def test_unparsed_line_fails(tmp_path):
    path = tmp_path / "case.spef"
    path.write_text((CASES / "small.spef").read_text().replace("*PORTS", "*PORTS\nnot a port"))
    with pytest.raises(SpefError, match="unparsed line 'not a port'"):
        read_spef(path)


def test_spef_net_left_open_at_the_end_fails(tmp_path):
    path = tmp_path / "case.spef"
    text = (CASES / "small.spef").read_text()
    path.write_text(text[:text.rindex("*END")])
    with pytest.raises(SpefError, match=r"ring_su_inv_1_ring1 has no \*END"):
        read_spef(path)


# ----------------------------------------------------------------------------
# routed lengths and the hand figure
# ----------------------------------------------------------------------------

def test_routed_lengths_by_layer():
    assert routed_lengths(CASES / "small.def") == {
        "ring_su_inv_1_ring0": {"met1": 16.0, "met2": 5.0},
        "ring_su_inv_1_ring1": {"met1": 2.0}}


@pytest.mark.parametrize("case, message", [
    ("diagonal.def",   "diagonal wire"),
    ("miscounted.def", "NETS holds 2 nets, not 3"),
    ("no_units.def",   "no UNITS DISTANCE MICRONS"),
    ("no_nets.def",    "no NETS section"),
    ("star_start.def", "starts a wire at a '\\*' coordinate"),
    ("missing.def",    "no DEF file"),
])
def test_bad_def_fails(case, message):
    with pytest.raises(WireError, match=message):
        routed_lengths(CASES / case)


def test_platform_layer_values():
    caps = layer_caps()
    assert caps["met1"] == pytest.approx(0.172375)
    assert caps["met2"] == pytest.approx(0.136233)
    assert set(caps) >= {"li1", "met1", "met2", "met3", "met4", "met5"}


def test_layer_values_missing_or_garbled_fail(tmp_path):
    with pytest.raises(WireError, match="no layer RC script"):
        layer_caps(tmp_path / "missing.tcl")
    path = tmp_path / "setRC.tcl"
    path.write_text("set_wire_rc -signal -layer met2\n")
    with pytest.raises(WireError, match="no set_layer_rc"):
        layer_caps(path)
    path.write_text("set_layer_rc -layer met1 -capacitance 1.7e-04x -resistance 1\n")
    with pytest.raises(WireError, match="is not a capacitance"):
        layer_caps(path)


def test_hand_figure_by_layer():
    caps = {"met1": 0.2, "met2": 0.1}
    assert hand_cap({"met1": 16.0, "met2": 5.0}, caps) == pytest.approx(3.7)
    with pytest.raises(WireError, match="layer met3"):
        hand_cap({"met3": 1.0}, caps)


@pytest.mark.parametrize("order", [1, -1])
def test_longest_net_in_both_orders(order):
    lengths = {"ring_su_a": {"met1": 3.0}, "ring_su_b": {"met1": 2.0, "met2": 2.0},
               "other": {"met1": 9.0}}
    assert longest(dict(list(lengths.items())[::order])) == "ring_su_b"
    with pytest.raises(WireError, match="no routed net"):
        longest({"other": {"met1": 1.0}})


@pytest.mark.parametrize("extracted, agreed", [
    (10.0 * RATIO * 0.99, True), (10.0 * RATIO * 1.01, False),
    (10.0 / RATIO * 1.01, True), (10.0 / RATIO * 0.99, False),
    (20.0, False), (5.0, False),
])
def test_agreement_just_inside_and_past_the_ratio(extracted, agreed):
    lengths = {"net": {"met1": 50.0}}
    hand, value, result = check(lengths, {"net": extracted}, {"met1": 0.2}, "net")
    assert hand == pytest.approx(10.0)
    assert result is agreed


def test_net_without_extraction_fails():
    with pytest.raises(WireError, match="no extracted capacitance"):
        check({"net": {"met1": 1.0}}, {}, {"met1": 0.2}, "net")
    with pytest.raises(WireError, match="no routed length"):
        check({"net": {"met1": 0.0}}, {"net": 1.0}, {"met1": 0.2}, "net")


def test_check_command_on_the_cases():
    """ring0 has 16 um of met1 and 5 um of met2, 3.44 fF at the platform's
    values, against 1.25 fF extracted, so the case fails."""
    with redirect_stdout(io.StringIO()) as printed:
        assert wires.main(["wires", str(CASES / "small.def"), str(CASES / "small.spef")]) == 1
    text = printed.getvalue()
    assert "ring_su_inv_1_ring0: met1 16.00 um, met2 5.00 um" in text
    assert "hand 3.439 fF, extracted 1.250 fF" in text
    assert wires.main(["wires", str(CASES / "small.def"), str(CASES / "garbled.spef")]) == 1
    assert wires.main(["wires"]) == 2


def pending(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return str(path)


def test_listed_miss_passes(tmp_path):
    path = pending(tmp_path, "# open\nwire:ring_su_inv_1_ring0  3.44 fF by hand, 1.25 extracted\n")
    with redirect_stdout(io.StringIO()) as printed:
        assert wires.main(["wires", str(CASES / "small.def"), str(CASES / "small.spef"),
                           path]) == 0
    assert "MISS" in printed.getvalue()


def test_row_of_another_net_does_not_pass_the_miss(tmp_path):
    path = pending(tmp_path, "wire:ring_su_inv_1_ring1  listed\n")
    with redirect_stdout(io.StringIO()):
        assert wires.main(["wires", str(CASES / "small.def"), str(CASES / "small.spef"),
                           path]) == 1


@pytest.mark.parametrize("net, agreed, nets, status", [
    ("a", True, set(), 0),
    ("a", False, set(), 1),
    ("a", False, {"a"}, 0),
    ("a", True, {"a"}, 1),          # a row whose net agrees
    ("a", False, {"a", "b"}, 1),    # a row of a net that is not checked
])
def test_verdict(net, agreed, nets, status):
    assert wires.verdict(net, agreed, nets)[0] == status


def test_missing_pending_list_fails(tmp_path):
    assert wires.main(["wires", str(CASES / "small.def"), str(CASES / "small.spef"),
                       str(tmp_path / "pending")]) == 1



# ----------------------------------------------------------------------------
# ring descriptions from the die
# ----------------------------------------------------------------------------

def caps_of(case):
    return {f"{case.name}_{net}": 0.1 * (index + 1)
            for index, net in enumerate(ring_wires(case))}


def test_routed_description_takes_each_net():
    case = design("su_inv_1")
    caps = caps_of(case)
    result = routed(case, caps)
    assert [stage.wire_ff for stage in result.stages] == \
        [caps[f"ring_su_inv_1_ring{index}"] for index in range(len(case.stages))]
    assert result.buffer_wire_ff == caps["ring_su_inv_1_tap"]
    assert result.wires.startswith("routed:")


@pytest.mark.parametrize("order", [1, -1])
def test_divider_wire_is_the_largest_in_both_orders(order):
    case = design("su_inv_2")
    caps = caps_of(case)
    dividers = [key for key in caps if "_div" in key]
    values = [caps[key] for key in dividers][::order]
    caps.update(zip(dividers, values))
    assert routed(case, caps).divider_wire_ff == max(values)


def test_stage_without_routed_net_fails():
    case = design("su_dlxtp_1")
    caps = caps_of(case)
    del caps["ring_su_dlxtp_1_ring3"]
    with pytest.raises(RingError, match="ring_su_dlxtp_1_ring3 has no routed capacitance"):
        routed(case, caps)


def test_description_command_fails_on_a_garbled_extraction(tmp_path, capsys):
    assert ring.main(["ring", str(tmp_path), str(CASES / "garbled.spef")]) == 1
    assert "is not a number" in capsys.readouterr().err
    assert ring.main(["ring", str(tmp_path), str(CASES / "small.spef")]) == 1
    assert "has no routed capacitance" in capsys.readouterr().err
    assert ring.main(["ring", str(tmp_path)]) == 2
