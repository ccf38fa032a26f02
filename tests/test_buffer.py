# ----------------------------------------------------------------------------
# test_buffer.py  Clock buffer columns, devices and pins
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import klayout.db as kdb
import pytest

from su130 import flexcell
from su130.cells.buffer import ClockBuffer, su_clkbuf_4
from su130.flexcell import FlexcellError, drawn_devices, hs_factory, read_schematic

NAME  = "su_clkbuf_4"
SITE  = 480
CASES = Path(__file__).parent / "cases" / "buffer"
GRID  = 0.005


class RecordedClockBuffer(ClockBuffer):
    def build_generator(self):
        self.recorded = super().build_generator()
        return self.recorded


def schematic():
    return read_schematic(flexcell.SCHEMATICS / f"{NAME}.spice", NAME)


def resized(folder, widths):
    """The cell's schematic with new widths by device name pattern."""
    text = (flexcell.SCHEMATICS / f"{NAME}.spice").read_text()
    for pattern, w in widths.items():
        text = re.sub(rf"^({pattern} .*) w=\S+", rf"\1 w={w}", text, flags=re.M)
    path = folder / f"{NAME}.spice"
    path.write_text(text)
    return path


def sites(path):
    cell = ClockBuffer(name=NAME, fab=hs_factory(), schematic=path)
    return round(cell.width / cell.canvas._cell_horplacement_grid)


@pytest.fixture(scope="module")
def recorded():
    return RecordedClockBuffer(name=NAME, fab=hs_factory())


@pytest.fixture(scope="module")
def finished():
    return su_clkbuf_4()


# ----------------------------------------------------------------------------
# finished cell
# ----------------------------------------------------------------------------

def test_width_in_sites(finished):
    assert finished.width == 6 * SITE


def test_devices_follow_schematic(recorded):
    expected = {name: (device.kind, device.gate, sorted((device.drain, device.source)),
                       device.w)
                for name, device in schematic().devices.items()}
    assert drawn_devices(recorded) == expected


def test_finished_devices_follow_schematic(finished):
    drawn = sorted((device.kind, device.gate, device.w) for device in finished.devices)
    expected = sorted((device.kind, device.gate, round(device.w * 1000))
                      for device in schematic().devices.values())
    assert drawn == expected


def test_pins_on_li(finished):
    li = kdb.Region(finished.cell.shapes(finished.index["li"]))
    assert sorted(finished.pins) == ["A", "X"]
    for pin in finished.pins.values():
        assert (kdb.Region(pin) - li).is_empty()


def test_every_finger_on_x(finished):
    fingers = [device for device in finished.devices if device.gate == "ab"]
    assert len(fingers) == 8
    for device in fingers:
        rail = "VGND" if device.kind == "nfet" else "VPWR"
        assert sorted((device.left, device.right)) == sorted(("X", rail))


def test_x_li_reaches_both_x_columns(finished, recorded):
    # The li piece under the X pin must hold the contacts of both X columns.
    li = kdb.Region(finished.cell.shapes(finished.index["li"])).merged()
    pin = li.interacting(kdb.Region(finished.pins["X"]))
    diffusion = kdb.Region(finished.cell.shapes(finished.index["diff"]))
    contacts = kdb.Region(finished.cell.shapes(finished.index["licon"])) & diffusion
    centres = {contact.bbox().center().x for contact in contacts.interacting(pin).each()}
    columns = {column.name: round(column._x * 1000) for column in recorded.recorded.activecolumns}
    assert centres == {columns["x_first"], columns["x_second"]}


def test_input_column_pitch(recorded):
    # The A pad stands one li pitch from the ab column, and the rail column
    # beside it jogs towards the narrower output pmos.
    columns = {column.name: column._x for column in recorded.recorded.activecolumns}
    rows = recorded.ac_canvas
    assert columns["in"] - columns["ab"] == pytest.approx(rows._min_m1col_pitch)
    assert columns["out1"] - columns["rail_in"] == pytest.approx(rows._min_actjog_dx)


# ----------------------------------------------------------------------------
# widths at the limits
# ----------------------------------------------------------------------------

def test_input_nmos_as_wide_as_output_keeps_six_sites(tmp_path):
    assert sites(resized(tmp_path, {"XMN1": 0.74})) == 6


def test_input_nmos_one_step_narrower_takes_seven_sites(tmp_path):
    assert sites(resized(tmp_path, {"XMN1": round(0.74 - GRID, 3)})) == 7


def test_output_pmos_at_well_edge_passes(tmp_path):
    assert sites(resized(tmp_path, {"XMP[2-5]": 1.255})) == 6


def test_output_pmos_one_step_past_well_edge_raises(tmp_path):
    with pytest.raises(FlexcellError, match="XMP2 active starts at .* n-well edge"):
        sites(resized(tmp_path, {"XMP[2-5]": 1.26}))


def test_nmos_one_step_into_input_row_raises(tmp_path):
    with pytest.raises(FlexcellError, match="XMN1 active reaches .* poly row a_row"):
        sites(resized(tmp_path, {"XMN[1-5]": 0.96}))


# ----------------------------------------------------------------------------
# bad schematics
# ----------------------------------------------------------------------------

def test_finger_drain_on_other_net_raises():
    with pytest.raises(FlexcellError, match="XMN4 has source and drain VGND, X in the columns"):
        ClockBuffer(name=NAME, fab=hs_factory(), schematic=CASES / "su_clkbuf_4_drain.spice")


def test_garbled_finger_line_raises():
    with pytest.raises(FlexcellError, match="line 12 is not a known transistor line"):
        ClockBuffer(name=NAME, fab=hs_factory(), schematic=CASES / "su_clkbuf_4_garbled.spice")


def test_missing_finger_raises(tmp_path):
    text = (flexcell.SCHEMATICS / f"{NAME}.spice").read_text()
    path = tmp_path / f"{NAME}.spice"
    path.write_text(re.sub(r"^XMP5 .*\n", "", text, flags=re.M))
    with pytest.raises(FlexcellError, match="no device XMP5 in the schematic"):
        ClockBuffer(name=NAME, fab=hs_factory(), schematic=path)
