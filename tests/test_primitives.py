# ----------------------------------------------------------------------------
# test_primitives.py  Device primitives against the reference document
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import klayout.db as kdb
import pytest

from su130 import primitives as prim
from su130.primitives import Nfet, Pfet, Pin, Tap

CASES = Path(__file__).parent / "cases"

# Layer Mapping of "KLayout LVS Setup with Sky130 PDK"
DIFF     = (65, 20)
POLY     = (66, 20)
NSDM     = (93, 44)
PSDM     = (94, 20)
LICON    = (66, 44)
LI       = (67, 20)
MCON     = (67, 44)
MET1     = (68, 20)
MET1_PIN = (68, 16)
NWELL    = (64, 20)
LI1_PIN  = (67, 16)
MET1_TXT = (68, 5)
LI1_TXT  = (67, 5)
NPC      = (95, 20)

STACK = {LICON, LI, MCON, MET1}


# ----------------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------------

def drawn(primitive, origin=(0.0, 0.0)):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    primitive.draw(cell, origin)
    return layout, cell


def shape_layers(layout, cell):
    return {
        (layout.get_info(index).layer, layout.get_info(index).datatype)
        for index in layout.layer_indexes()
        if any(not shape.is_text() for shape in cell.shapes(index).each())
    }


def texts(layout, cell, layer):
    index = layout.layer(*layer)
    return [shape.text for shape in cell.shapes(index).each() if shape.is_text()]


def region(layout, cell, layer):
    return kdb.Region(cell.shapes(layout.layer(*layer))).merged()


# ----------------------------------------------------------------------------
# defaults
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind", [Nfet, Pfet])
def test_mosfet_defaults(kind):
    device = kind()
    assert (device.l, device.w, device.dl, device.gate_tap) == (0.15, 1.0, 0.5, False)


def test_device_names():
    assert Nfet.device == "sky130_fd_pr__nfet_01v8"
    assert Pfet.device == "sky130_fd_pr__pfet_01v8"


def test_tap_defaults():
    tap = Tap()
    assert (tap.type, tap.w, tap.l) == ("N", 0.5, 0.5)


def test_pin_defaults():
    pin = Pin()
    assert (pin.label, pin.layer, pin.gds_layer, pin.text_layer) == ("PIN", "met1", MET1_PIN, MET1_TXT)


def test_layer_table():
    expected = {
        "diff": DIFF, "poly": POLY, "nsdm": NSDM, "psdm": PSDM, "licon": LICON,
        "li": LI, "mcon": MCON, "met1": MET1, "met1_pin": MET1_PIN,
        "nwell": NWELL, "li1_pin": LI1_PIN,
    }
    assert prim.LAYERS == expected


# ----------------------------------------------------------------------------
# limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind", [Nfet, Pfet])
@pytest.mark.parametrize("name, below, least", [
    ("w",  0.419, 0.42),
    ("l",  0.149, 0.15),
    ("dl", 0.28,  0.285),
])
def test_mosfet_limits(kind, name, below, least):
    with pytest.raises(ValueError, match=rf"^{name} = {below} um is below the minimum {least} um$"):
        kind(**{name: below})
    assert getattr(kind(**{name: least}), name) == least


@pytest.mark.parametrize("name", ["w", "l"])
def test_tap_limits(name):
    with pytest.raises(ValueError, match=rf"^{name} = 0.405 um is below the minimum 0.41 um$"):
        Tap(**{name: 0.405})
    assert getattr(Tap(**{name: 0.41}), name) == 0.41


@pytest.mark.parametrize("layer, below, least", [("met1", 0.135, 0.14), ("li1", 0.165, 0.17)])
def test_pin_limits(layer, below, least):
    with pytest.raises(ValueError, match=r"^w = .* is below the minimum"):
        Pin(layer=layer, w=below)
    assert Pin(layer=layer, w=least, l=least).w == least


@pytest.mark.parametrize("kind, name", [(Nfet, "w"), (Pfet, "l"), (Tap, "w"), (Pin, "l")])
def test_off_grid(kind, name):
    with pytest.raises(ValueError, match=rf"^{name} = .* is off the 0.005 um grid$"):
        kind(**{name: 0.5025})


# ----------------------------------------------------------------------------
# garbled values
# ----------------------------------------------------------------------------

NUMERIC = [(Nfet, "w"), (Nfet, "l"), (Nfet, "dl"), (Pfet, "w"), (Pfet, "l"),
           (Pfet, "dl"), (Tap, "w"), (Tap, "l"), (Pin, "w"), (Pin, "l")]


@pytest.mark.parametrize("kind, name", NUMERIC)
@pytest.mark.parametrize("value", [-0.5, -1e-9, 0, 0.0])
def test_not_positive(kind, name, value):
    with pytest.raises(ValueError, match=rf"^{name} = "):
        kind(**{name: value})


@pytest.mark.parametrize("kind, name", NUMERIC)
@pytest.mark.parametrize("value", ["abc", None, "0.5", True, float("nan"), float("inf"), [0.5]])
def test_not_a_number(kind, name, value):
    with pytest.raises(ValueError, match=rf"^{name} = "):
        kind(**{name: value})


@pytest.mark.parametrize("kind", [Nfet, Pfet])
@pytest.mark.parametrize("value", [1, "yes", None])
def test_gate_tap_not_boolean(kind, value):
    with pytest.raises(ValueError, match=r"^gate_tap = "):
        kind(gate_tap=value)


@pytest.mark.parametrize("kind", ["N", "P"])
def test_tap_types(kind):
    assert Tap(kind).type == kind


@pytest.mark.parametrize("kind", ["X", "n", "", None, 1])
def test_tap_wrong_type(kind):
    with pytest.raises(ValueError, match=r"^type = .* is not 'N' or 'P'$"):
        Tap(kind)


@pytest.mark.parametrize("label", ["", "   ", None, 5])
def test_pin_without_label(label):
    with pytest.raises(ValueError, match=r"^label = "):
        Pin(label)


@pytest.mark.parametrize("layer", ["met2", "li", (68, 20), None])
def test_pin_wrong_layer(layer):
    with pytest.raises(ValueError, match=r"^layer = "):
        Pin(layer=layer)


@pytest.mark.parametrize("origin", [None, (0.0,), ("a", 0.0), (0.0, None)])
def test_garbled_origin(origin):
    layout = kdb.Layout()
    with pytest.raises(ValueError):
        Tap().draw(layout.create_cell("probe"), origin)


# ----------------------------------------------------------------------------
# drawn layers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("primitive, expected", [
    (Nfet(),              {DIFF, POLY, NSDM} | STACK),
    (Pfet(),              {DIFF, POLY, PSDM, NWELL} | STACK),
    (Nfet(gate_tap=True), {DIFF, POLY, NSDM, NPC} | STACK),
    (Pfet(gate_tap=True), {DIFF, POLY, PSDM, NWELL, NPC} | STACK),
    (Tap("N"),            {DIFF, NSDM} | STACK),
    (Tap("P"),            {DIFF, PSDM} | STACK),
    (Pin("A"),            {MET1_PIN}),
    (Pin("A", "li1"),     {LI1_PIN}),
])
def test_drawn_layers(primitive, expected):
    assert shape_layers(*drawn(primitive)) == expected


def test_pdkmaster_layout():
    masks = {shape.mask.name for shape in Nfet(gate_tap=True).layout().polygons}
    assert masks == {"difftap", "poly", "nsdm", "licon", "li", "mcon", "m1"}


@pytest.mark.parametrize("layer, text, pin", [("met1", MET1_TXT, MET1_PIN), ("li1", LI1_TXT, LI1_PIN)])
def test_pin_labels(layer, text, pin):
    layout, cell = drawn(Pin("VDD", layer), (1.0, 2.0))
    for target in (text, pin):
        labels = texts(layout, cell, target)
        assert [(label.string, label.x, label.y) for label in labels] == [("VDD", 1000, 2000)]


def test_pin_gds_layer_name():
    assert Pin(layer=LI1_PIN).layer == "li1"


# ----------------------------------------------------------------------------
# geometry
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind, implant", [(Nfet, NSDM), (Pfet, PSDM)])
@pytest.mark.parametrize("w, l", [(1.0, 0.15), (0.425, 0.155), (0.42, 0.15), (2.005, 0.5)])
def test_gate_size(kind, implant, w, l):
    layout, cell = drawn(kind(w=w, l=l, gate_tap=True))
    gate = region(layout, cell, DIFF) & region(layout, cell, POLY)
    box = gate.bbox()
    assert gate.count() == 1
    assert (box.width(), box.height()) == (round(l * 1000), round(w * 1000))
    assert region(layout, cell, implant).covering(gate).count() == 1


@pytest.mark.parametrize("kind", [Nfet, Pfet])
@pytest.mark.parametrize("w", [0.42, 0.76, 1.0])
def test_contacts_per_side(kind, w):
    layout, cell = drawn(kind(w=w))
    contacts = region(layout, cell, LICON)
    rows = int((w - 0.12 + 0.17) / 0.34 + 1e-6)
    assert contacts.count() == 2 * rows
    assert all(box.width() == box.height() == 170 for box in (polygon.bbox() for polygon in contacts.each()))


@pytest.mark.parametrize("kind, above", [(Nfet, True), (Pfet, False)])
def test_gate_tap_side(kind, above):
    device = kind(gate_tap=True)
    _, y = device.terminals()["gate"]
    assert (y > device.top) if above else (y < device.bottom)


def test_origin_snapped():
    layout, cell = drawn(Tap(), (0.0013, -0.0012))
    box = region(layout, cell, DIFF).bbox()
    assert (box.left, box.bottom) == (-250, -250)


def test_metal_area():
    for primitive in (Nfet(w=0.42), Pfet(gate_tap=True), Tap()):
        layout, cell = drawn(primitive)
        for polygon in region(layout, cell, MET1).each():
            assert polygon.area() * 1e-6 >= 0.083


# ----------------------------------------------------------------------------
# inverter
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    folder = tmp_path_factory.mktemp("primitives")
    assert prim.main([str(folder)]) == 0
    layout = kdb.Layout()
    layout.read(str(folder / "prim_inverter.gds"))
    return layout


def test_inverter_cell(inverter):
    assert [cell.name for cell in inverter.top_cells()] == ["prim_inverter"]


def test_inverter_pins(inverter):
    cell = inverter.top_cell()
    metal = region(inverter, cell, MET1)
    for layer in (MET1_TXT, MET1_PIN):
        labels = texts(inverter, cell, layer)
        assert sorted(label.string for label in labels) == ["A", "VDD", "VSS", "Y"]
        for label in labels:
            assert metal.interacting(kdb.Region(kdb.Box(label.x, label.y, label.x + 1, label.y + 1))).count() == 1


def test_inverter_devices(inverter):
    cell = inverter.top_cell()
    gates = region(inverter, cell, DIFF) & region(inverter, cell, POLY)
    well = region(inverter, cell, NWELL)
    assert gates.count() == 2
    assert (gates & region(inverter, cell, NSDM)).count() == 1
    assert (gates & region(inverter, cell, PSDM) & well).count() == 1
    assert (region(inverter, cell, DIFF) & region(inverter, cell, NSDM) & well).count() == 1


def test_inverter_schematic():
    lines = (CASES / "prim_inverter.spice").read_text().splitlines()
    assert lines[0].startswith("*")
    ports = next(line.split()[1:] for line in lines if line.lower().startswith(".subckt"))
    assert ports == ["prim_inverter", "A", "Y", "VDD", "VSS"]
    devices = [line.split() for line in lines if re.match(r"X", line)]
    assert sorted(device[5] for device in devices) == [Nfet.device, Pfet.device]
    assert all(device[6:] == ["w=1", "l=0.15"] for device in devices)
