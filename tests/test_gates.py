# ----------------------------------------------------------------------------
# test_gates.py  Two-input NAND and NOR columns, devices and pins
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb
import pytest

from su130 import flexcell
from su130.cells.gates import Nand2, Nor2, su_nand2_1, su_nor2_1
from su130.flexcell import FlexcellError, drawn_devices, hs_factory, read_schematic
from su130.layout import LI_SPACE

CASES = Path(__file__).parent / "cases" / "gates"
SITE  = 480

CLASSES   = {"su_nand2_1": Nand2, "su_nor2_1": Nor2}
FINISHERS = {"su_nand2_1": su_nand2_1, "su_nor2_1": su_nor2_1}


def same(value, expected):
    return value == pytest.approx(expected, abs=1e-9)


def schematic(name):
    return read_schematic(flexcell.SCHEMATICS / f"{name}.spice", name)


@pytest.fixture(scope="module", params=sorted(CLASSES))
def name(request):
    return request.param


@pytest.fixture(scope="module")
def cells():
    return {name: cls(name=name, fab=hs_factory()) for name, cls in CLASSES.items()}


@pytest.fixture(scope="module")
def finished():
    return {name: make() for name, make in FINISHERS.items()}


# ----------------------------------------------------------------------------
# width and devices
# ----------------------------------------------------------------------------

def test_width_in_sites(finished, name):
    assert finished[name].width == 3 * SITE


def test_devices_follow_schematic(cells, name):
    expected = {device_name: (device.kind, device.gate, sorted((device.drain, device.source)),
                              device.w)
                for device_name, device in schematic(name).devices.items()}
    assert drawn_devices(cells[name]) == expected


def test_finished_devices_follow_schematic(finished, name):
    drawn = sorted((device.kind, device.gate, *sorted((device.left, device.right)), device.w)
                   for device in finished[name].devices)
    expected = sorted((device.kind, device.gate, *sorted((device.drain, device.source)),
                       round(device.w * 1000))
                      for device in schematic(name).devices.values())
    assert drawn == expected


@pytest.mark.parametrize("name, kind, near, far", [
    ("su_nand2_1", "nfet", "A", "B"),
    ("su_nor2_1",  "pfet", "B", "A"),
])
def test_series_input_next_to_output(cells, name, kind, near, far):
    stack = {gate: sides for device_kind, gate, sides, _ in drawn_devices(cells[name]).values()
             if device_kind == kind}
    assert "Y" in stack[near]
    assert "Y" not in stack[far]


def test_row_centre_keeps_pmos_enclosure(cells, name):
    # n-well edge 1.66 and enclosure 0.18, less the pad's p-diffusion
    # clearance 0.11 + 0.045 and half a poly row 0.165
    assert same(cells[name].ac_canvas._midrow_height, 1.52)


# ----------------------------------------------------------------------------
# pins
# ----------------------------------------------------------------------------

def test_pins_on_li(finished, name):
    cell = finished[name]
    li = kdb.Region(cell.cell.shapes(cell.index["li"]))
    assert sorted(cell.pins) == ["A", "B", "Y"]
    for pin in cell.pins.values():
        assert pin.width() == 170
        assert (kdb.Region(pin) - li).is_empty()


def test_pins_on_separate_li(finished, name):
    cell = finished[name]
    li = kdb.Region(cell.cell.shapes(cell.index["li"])).merged()
    islands = [li.interacting(kdb.Region(pin)) for pin in cell.pins.values()]
    assert all(island.count() == 1 for island in islands)
    for i, island in enumerate(islands):
        for other in islands[i + 1:]:
            assert island.separation_check(other, LI_SPACE).is_empty()
            assert (island & other).is_empty()


# ----------------------------------------------------------------------------
# schematics against the columns
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, case, message", [
    ("su_nand2_1", "su_nand2_1_swapped", "XMN2 has source and drain VGND, x in the columns"),
    ("su_nor2_1",  "su_nor2_1_swapped",  "XMP1 has source and drain VPWR, x in the columns"),
    ("su_nand2_1", "su_nand2_1_wide",    r"XMN1 active reaches 1\.250 um, over 1\.245 um"),
    ("su_nor2_1",  "su_nor2_1_wide",     r"XMP1 active starts at 1\.835 um, under 1\.840 um"),
    ("su_nand2_1", "su_nand2_1_crossed", "XMN1 and XMP1 are gated by A and B, not both by A"),
    ("su_nor2_1",  "su_nor2_1_garbled",  "line 10 is not a known transistor line"),
])
def test_schematic_case_raises(name, case, message):
    with pytest.raises(FlexcellError, match=message):
        CLASSES[name](name=name, fab=hs_factory(), schematic=CASES / f"{case}.spice")
