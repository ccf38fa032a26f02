# ----------------------------------------------------------------------------
# test_lef.py  LEF writer against the layout and bad inputs
# ----------------------------------------------------------------------------

import re

import klayout.db as kdb
import pytest

from su130.cells.inverter import su_inv_1
from su130.lef import LefError, write_lef

NAME       = "su_lef_case"
DIRECTIONS = {"A": "INPUT"}

GDS_LAYERS = {
    "boundary":   (236, 0),
    "li":         (67, 20),
    "li_pin":     (67, 16),
    "li_label":   (67, 5),
    "met1":       (68, 20),
    "met1_pin":   (68, 16),
    "met1_label": (68, 5),
}


def pin_block(text, pin):
    match = re.search(rf"^  PIN {pin}\n(.*?)^  END {pin}$", text, re.M | re.S)
    assert match, f"no PIN {pin}"
    return match.group(1)


def rects(block):
    return [tuple(float(value) for value in found.split())
            for found in re.findall(r"RECT ([^;]*);", block)]


def layers(block):
    return set(re.findall(r"LAYER (\S+) ;", block))


# ----------------------------------------------------------------------------
# finished inverter
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    path = tmp_path_factory.mktemp("lef") / "su_inv_1.gds"
    su_inv_1().layout.write(str(path))
    return write_lef(path, "su_inv_1", {"A": "INPUT", "Y": "OUTPUT"})


def test_inverter_macro(inverter):
    assert "  SIZE 0.960 BY 3.330 ;" in inverter
    assert "  SITE unit ;" in inverter
    assert "  CLASS CORE ;" in inverter


@pytest.mark.parametrize("pin, direction", [("A", "INPUT"), ("Y", "OUTPUT")])
def test_inverter_signal_pin(inverter, pin, direction):
    block = pin_block(inverter, pin)
    assert f"DIRECTION {direction} ;" in block
    assert layers(block) == {"li1"}
    assert rects(block)


@pytest.mark.parametrize("pin, use, rail", [
    ("VGND", "GROUND", (0.0, -0.245, 0.96, 0.245)),
    ("VPWR", "POWER",  (0.0, 3.085, 0.96, 3.575)),
])
def test_inverter_rail(inverter, pin, use, rail):
    block = pin_block(inverter, pin)
    assert f"USE {use} ;" in block
    assert layers(block) == {"met1"}
    assert rects(block) == [pytest.approx(rail, abs=1e-9)]


def test_inverter_input_inside_outline(inverter):
    for left, bottom, right, top in rects(pin_block(inverter, "A")):
        assert 0.0 <= left < right <= 0.96
        assert 0.0 <= bottom < top <= 3.33


# ----------------------------------------------------------------------------
# small cell of two sites
# ----------------------------------------------------------------------------

GOOD = {
    "outline":    ("boundary",   kdb.Box(0, 0, 960, 3330)),
    "a_li":       ("li",         kdb.Box(175, 1055, 345, 1935)),
    "a_pin":      ("li_pin",     kdb.Box(175, 1055, 345, 1935)),
    "a_label":    ("li_label",   kdb.Text("A", 260, 1495)),
    "vgnd_met1":  ("met1",       kdb.Box(0, -245, 960, 245)),
    "vgnd_pin":   ("met1_pin",   kdb.Box(0, -245, 960, 245)),
    "vgnd_label": ("met1_label", kdb.Text("VGND", 480, 0)),
    "vpwr_met1":  ("met1",       kdb.Box(0, 3085, 960, 3575)),
    "vpwr_pin":   ("met1_pin",   kdb.Box(0, 3085, 960, 3575)),
    "vpwr_label": ("met1_label", kdb.Text("VPWR", 480, 3330)),
}


def small_gds(tmp_path, **changes):
    """GOOD with some shapes replaced, or dropped when given None."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(NAME)
    for entry in {**GOOD, **changes}.values():
        if entry is not None:
            layer, shape = entry
            cell.shapes(layout.layer(*GDS_LAYERS[layer])).insert(shape)
    path = tmp_path / f"{NAME}.gds"
    layout.write(str(path))
    return path


def test_small_cell_passes(tmp_path):
    text = write_lef(small_gds(tmp_path), NAME, DIRECTIONS)
    assert "  SIZE 0.960 BY 3.330 ;" in text
    assert rects(pin_block(text, "A")) == [pytest.approx((0.175, 1.055, 0.345, 1.935))]
    assert sorted(re.findall(r"^  PIN (\S+)$", text, re.M)) == ["A", "VGND", "VPWR"]


def test_missing_file_raises(tmp_path):
    with pytest.raises(RuntimeError, match="Unable to open file"):
        write_lef(tmp_path / "absent.gds", NAME, DIRECTIONS)


def test_missing_cell_raises(tmp_path):
    with pytest.raises(LefError, match="no cell su_absent"):
        write_lef(small_gds(tmp_path), "su_absent", DIRECTIONS)


# one change each to GOOD or to the directions
BAD = {
    "no_boundary": (
        {"outline": None}, DIRECTIONS, "no single boundary"),
    "width_965": (
        {"outline": ("boundary", kdb.Box(0, 0, 965, 3330))}, DIRECTIONS, "whole number of sites"),
    "height_3335": (
        {"outline": ("boundary", kdb.Box(0, 0, 960, 3335))}, DIRECTIONS, "whole number of sites"),
    "label_off_pin": (
        {"a_label": ("li_label", kdb.Text("A", 700, 1495))}, DIRECTIONS, "A is on no li1 pin"),
    "met1_label_not_rail": (
        {"vpwr_label": ("met1_label", kdb.Text("VDD", 480, 3330))}, DIRECTIONS,
        "VDD is neither a rail nor a li1 pin"),
    "met1_label_off_pin": (
        {"a_met1_label": ("met1_label", kdb.Text("A", 260, 2500))}, DIRECTIONS,
        "A is on no met1 pin"),
    "pin_not_drawn": (
        {}, {"A": "INPUT", "Y": "OUTPUT"}, r"no pin for \['Y'\]"),
    "pin_without_direction": (
        {}, {}, r"pins \['A'\] have no direction"),
}


@pytest.mark.parametrize("changes, directions, message", BAD.values(), ids=BAD.keys())
def test_bad_small_cell_raises(tmp_path, changes, directions, message):
    with pytest.raises(LefError, match=message):
        write_lef(small_gds(tmp_path, **changes), NAME, directions)


# a pin whose net also runs on met1
A_WIRING = {
    "a_met1":       ("met1",       kdb.Box(115, 1380, 800, 1610)),
    "a_met1_pin":   ("met1_pin",   kdb.Box(115, 1380, 800, 1610)),
    "a_met1_label": ("met1_label", kdb.Text("A", 260, 1495)),
}


def test_pin_with_met1_wiring(tmp_path):
    block = pin_block(write_lef(small_gds(tmp_path, **A_WIRING), NAME, DIRECTIONS), "A")
    assert layers(block) == {"li1", "met1"}
    assert rects(block) == [pytest.approx((0.175, 1.055, 0.345, 1.935)),
                            pytest.approx((0.115, 1.38, 0.8, 1.61))]


def test_met1_wiring_without_pin_shape_is_obstruction(tmp_path):
    changes = {**A_WIRING, "a_met1_pin": None, "a_met1_label": None}
    text = write_lef(small_gds(tmp_path, **changes), NAME, DIRECTIONS)
    assert layers(pin_block(text, "A")) == {"li1"}
    assert "RECT 0.115 1.380 0.800 1.610 ;" in text.split("  OBS")[1]


# outline off the origin
def test_boundary_off_origin_raises(tmp_path):
    moved = {"outline": ("boundary", kdb.Box(-480, 0, 480, 3330))}
    with pytest.raises(LefError, match="does not start at the origin"):
        write_lef(small_gds(tmp_path, **moved), NAME, DIRECTIONS)
