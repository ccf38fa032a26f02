# ----------------------------------------------------------------------------
# test_mux.py  Two-input multiplexer on the flexcell hs canvas
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb
import pytest

from su130 import flexcell
from su130.cells.mux import Mux, su_mux2_1
from su130.flexcell import FlexcellError, drawn_devices, hs_factory, read_schematic

CASES     = Path(__file__).parent / "cases" / "mux"
NAME      = "su_mux2_1"
SCHEMATIC = flexcell.SCHEMATICS / f"{NAME}.spice"


def same(value, expected):
    return value == pytest.approx(expected, abs=1e-9)


class RecordedMux(Mux):
    def build_generator(self):
        self.recorded = super().build_generator()
        return self.recorded


def columns(cell):
    return {column.name: column._x for column in cell.recorded.activecolumns}


def sized(folder, device, w):
    lines = []
    for line in SCHEMATIC.read_text().splitlines():
        if line.startswith(f"{device} "):
            line = " ".join(field if not field.startswith("w=") else f"w={w}"
                            for field in line.split())
        lines.append(line)
    path = folder / f"{device}_{w}.spice"
    path.write_text("\n".join(lines) + "\n")
    return Mux(name=NAME, fab=hs_factory(), schematic=path)


@pytest.fixture(scope="module")
def finished():
    return su_mux2_1()


@pytest.fixture(scope="module")
def recorded():
    return RecordedMux(name=NAME, fab=hs_factory())


@pytest.fixture(scope="module")
def schematic():
    return read_schematic(SCHEMATIC, NAME)


# ----------------------------------------------------------------------------
# finished cell
# ----------------------------------------------------------------------------

def test_width_is_eight_sites(finished):
    assert finished.width == 8 * 480


def test_devices_follow_schematic(finished, schematic):
    drawn = sorted((device.kind, device.gate, *sorted((device.left, device.right)), device.w)
                   for device in finished.devices)
    expected = sorted((device.kind, device.gate, *sorted((device.drain, device.source)),
                       round(device.w * 1000)) for device in schematic.devices.values())
    assert drawn == expected


def test_pins_on_li(finished):
    li = kdb.Region(finished.cell.shapes(finished.index["li"]))
    assert sorted(finished.pins) == ["A0", "A1", "S", "X"]
    for pin in finished.pins.values():
        assert (kdb.Region(pin) - li).is_empty()


# ----------------------------------------------------------------------------
# devices by name
# ----------------------------------------------------------------------------

def test_device_names_and_terminals(recorded, schematic):
    expected = {name: (device.kind, device.gate, sorted((device.drain, device.source)), device.w)
                for name, device in schematic.devices.items()}
    assert drawn_devices(recorded) == expected


def test_data_transistors_next_to_rails(schematic):
    for name in ("XMN2", "XMP2", "XMN5", "XMP5"):
        device = schematic.devices[name]
        assert {device.drain, device.source} & {"VGND", "VPWR"}


# ----------------------------------------------------------------------------
# stacks and side pads
# ----------------------------------------------------------------------------

def test_stack_jog_keeps_poly_space(recorded):
    # stack diffusion half width 0.135, half a gate 0.075, poly.4 0.075
    placed = columns(recorded)
    assert same(placed["pass0"] - placed["n0"], 0.285)
    assert same(placed["n1"] - placed["pass1"], 0.285)
    assert recorded.canvas._ac_canvas._min_actjog_dx < 0.285


def test_side_pads_offset_by_hand(recorded):
    # half a licon 0.085, licon.14 0.19 and licon.9 clearance 0.045, less
    # half a gate 0.075 and poly.4 0.075
    placed = columns(recorded)
    low, high = (pad for pad, _, _ in recorded.sides)
    assert same(low._x - placed["pass0"], 0.17)
    assert same(placed["pass1"] - high._x, 0.17)


def test_side_pads_keep_poly_space(recorded):
    # pad half width 0.135, poly space 0.21, half a gate 0.075
    placed = columns(recorded)
    low, high = (pad for pad, _, _ in recorded.sides)
    assert placed["pass1"] - low._x >= 0.42 - 1e-9
    assert high._x - placed["pass0"] >= 0.42 - 1e-9


# ----------------------------------------------------------------------------
# row limits of the select transistors
# ----------------------------------------------------------------------------

def test_low_row_nmos_at_limit_passes(tmp_path):
    cell = sized(tmp_path, "XMN3", 0.43)
    widths = {instance.name: instance.params["w"] for instance in cell.circuit.instances}
    assert same(widths["XMN3"], 0.43)


def test_low_row_nmos_one_step_past_raises(tmp_path):
    with pytest.raises(FlexcellError, match="XMN3 active reaches"):
        sized(tmp_path, "XMN3", 0.435)


def test_high_row_pmos_one_step_past_raises(tmp_path):
    with pytest.raises(FlexcellError, match="XMP4 active starts"):
        sized(tmp_path, "XMP4", 0.76)


# ----------------------------------------------------------------------------
# schematics that the columns refuse
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    # select transistor at VGND, data transistor at xb
    ("stack_swapped", "XMN2 has source and drain VGND, n0 in the columns, n0, xb"),
    # both A0 select transistors on S
    ("select_swapped", "poly row sb_low_row joins S and sb"),
    # output inverter left out
    ("no_output", "no device XMN6 in the schematic"),
])
def test_schematic_cases_raise(case, message):
    with pytest.raises(FlexcellError, match=message):
        Mux(name=NAME, fab=hs_factory(), schematic=CASES / f"{case}.spice")
