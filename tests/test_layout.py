# ----------------------------------------------------------------------------
# test_layout.py  Strip builder, side clearances and finished cells
# ----------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from su130.cells import su_dlclkp_1, su_dlxtp_1, su_inv_1, su_sdlclkp_1
from su130.finish import check_edges, finish
from su130.layout import CellBuilder, Contact, Gate, Strip, box

WIDTH = 960


def build(columns, wn=740, wp=1120):
    builder = CellBuilder("su_strip_case")
    builder.strips([Strip(columns, wn=wn, wp=wp)])
    return builder


def inverter(gate):
    return [Contact("source", "VGND", "VPWR"), gate, Contact("output", "Y", "Y", join=True)]


# ----------------------------------------------------------------------------
# strips
# ----------------------------------------------------------------------------

def test_strip_ending_in_gate_raises():
    with pytest.raises(ValueError, match="must end in a contact"):
        build([Contact("source", "VGND", "VPWR"), Gate("input", "A", "A")])


def test_strip_starting_with_gate_raises():
    with pytest.raises(ValueError, match="must start with a contact"):
        build([Gate("input", "A", "A"), Contact("output", "Y", "Y", join=True)])


def test_gate_with_two_nets_and_no_cut_raises():
    with pytest.raises(ValueError, match="two nets and no cut"):
        build(inverter(Gate("input", "A", "B")))


def test_split_gate_under_poly_space_raises():
    with pytest.raises(ValueError, match="under poly spacing"):
        build(inverter(Gate("input", "A", "B", cut=(1000, 1205))), wn=420, wp=640)


def test_split_gate_at_poly_space_passes():
    builder = build(inverter(Gate("input", "A", "B", cut=(1000, 1210))), wn=420, wp=640)
    assert [(device.kind, device.gate) for device in builder.devices] == [
        ("nfet", "A"), ("pfet", "B")]


def test_width_below_minimum_raises():
    with pytest.raises(ValueError, match="below the minimum"):
        build(inverter(Gate("input", "A", "A")), wn=415)


def test_width_at_minimum_passes():
    builder = build(inverter(Gate("input", "A", "A")), wn=420)
    assert [device.w for device in builder.devices] == [420, 1120]


# ----------------------------------------------------------------------------
# side clearances
# ----------------------------------------------------------------------------

LIMITS = {"diff": 135, "poly": 105, "licon": 85, "li": 85}


def edge_case(layer, shape):
    builder = CellBuilder("su_edge_case")
    builder.width = WIDTH
    builder.shape(layer, shape)
    return builder


def near_side(side, clearance, bottom=1000, top=1300):
    if side == "left":
        return box(clearance, bottom, clearance + 170, top)
    return box(WIDTH - clearance - 170, bottom, WIDTH - clearance, top)


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("layer, limit", LIMITS.items())
def test_clearance_under_limit_raises(layer, limit, side):
    with pytest.raises(ValueError, match=f"within {limit} nm of a side"):
        check_edges(edge_case(layer, near_side(side, limit - 1)))


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("layer, limit", LIMITS.items())
def test_clearance_at_limit_passes(layer, limit, side):
    check_edges(edge_case(layer, near_side(side, limit)))


@pytest.mark.parametrize("bottom, top", [(-85, 85), (3245, 3415)])
def test_li_rail_to_side_passes(bottom, top):
    check_edges(edge_case("li", box(0, bottom, WIDTH, top)))


def test_li_leaving_rail_band_at_side_raises():
    with pytest.raises(ValueError, match="within 85 nm of a side"):
        check_edges(edge_case("li", box(0, -85, 170, 300)))


# ----------------------------------------------------------------------------
# finished cells
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def cells():
    return {"su_inv_1": su_inv_1(), "su_dlxtp_1": su_dlxtp_1(),
            "su_dlclkp_1": su_dlclkp_1(), "su_sdlclkp_1": su_sdlclkp_1()}


@pytest.mark.parametrize("name, width, devices", [
    ("su_inv_1",     960,  2),
    ("su_dlxtp_1",   6240, 16),
    ("su_dlclkp_1",  6720, 20),
    ("su_sdlclkp_1", 6720, 22),
])
def test_finished_cell(cells, name, width, devices):
    builder = cells[name]
    assert builder.width == width
    assert len(builder.devices) == devices
    assert min(device.w for device in builder.devices) >= 420


# ----------------------------------------------------------------------------
# met1 wiring of a pin
# ----------------------------------------------------------------------------

def wired_builder(*boxes, pin=True):
    builder = CellBuilder("su_wired_case")
    if pin:
        builder.pin("S", 175, 700, 345, 2600)
    builder.met1_pins["S"] = kdb.Region()
    for shape in boxes:
        builder.met1_pins["S"].insert(shape)
    return builder


def test_met1_wiring_is_pin_with_label_inside():
    # an L whose bounding box centre lies off the metal
    shape = wired_builder(box(115, 1365, 1835, 1595), box(1605, 1365, 1835, 2600))
    finish(shape, sites=4)
    labels = [text.text for text in shape.cell.shapes(shape.index["met1_label"]).each()
              if text.text.string == "S"]
    assert len(labels) == 1
    pins = kdb.Region(shape.cell.shapes(shape.index["met1_pin"]))
    assert pins.interacting(kdb.Region(kdb.Box(labels[0].x - 1, labels[0].y - 1,
                                               labels[0].x + 1, labels[0].y + 1))).count() == 1


def test_met1_wiring_in_two_pieces_raises():
    with pytest.raises(ValueError, match="met1 of S is in 2 pieces"):
        finish(wired_builder(box(115, 1365, 700, 1595), box(1000, 1365, 1835, 1595)), sites=4)


def test_met1_wiring_without_li_pin_raises():
    with pytest.raises(ValueError, match="met1 of S, which has no li pin"):
        finish(wired_builder(box(115, 1365, 700, 1595), pin=False), sites=4)
