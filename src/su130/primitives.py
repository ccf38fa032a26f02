# ----------------------------------------------------------------------------
# primitives.py  SKY130 device primitives on PDKMaster
# ----------------------------------------------------------------------------
"""Parameters, defaults and layers follow the document "KLayout LVS Setup
with Sky130 PDK", sections Layer Mapping, NMosfet, PMosfet, Tap and Pin.
"""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as kdb
from c4m.pdk.sky130 import pdkmaster as pm
from pdkmaster.io.klayout import export2db
from pdkmaster.technology import geometry as geo
from pdkmaster.technology import property_ as prp

__all__ = [
    "LAYERS", "Mosfet", "Nfet", "Pfet", "Tap", "Pin", "draw_inverter",
    "write_inverter", "main",
]


# ----------------------------------------------------------------------------
# layers
# ----------------------------------------------------------------------------

# Layer Mapping of the document, with nwell and li1 pin added
LAYERS = {
    "diff":     (65, 20),
    "poly":     (66, 20),
    "nsdm":     (93, 44),
    "psdm":     (94, 20),
    "licon":    (66, 44),
    "li":       (67, 20),
    "mcon":     (67, 44),
    "met1":     (68, 20),
    "met1_pin": (68, 16),
    "nwell":    (64, 20),
    "li1_pin":  (67, 16),
}

# The technology of c4m-pdk-sky130 has no npc layer, yet every poly contact
# needs one (licon.15), so the gate contact draws it in KLayout directly.
NPC = (95, 20)

# pin layer: PDKMaster marker, pin and text layers, least width
PIN_LAYERS = {
    "met1": ("m1.pin", (68, 16), (68, 5), 0.14),
    "li1":  ("li.pin", (67, 16), (67, 5), 0.17),
}


# ----------------------------------------------------------------------------
# rules in um
# ----------------------------------------------------------------------------

GRID             = 0.005
CONTACT          = 0.17    # licon and mcon edge
LICON_SPACE      = 0.17
MCON_SPACE       = 0.19
DIFF_ENCLOSURE   = 0.06    # licon.5 asks 0.04, kept on every side
TAP_ENCLOSURE    = 0.12    # licon.7
IMPLANT_OVERHANG = 0.125
LI_END           = 0.10    # li.5 asks 0.08, more keeps li.6 area
LI_SIDE          = 0.08
MET1_END         = 0.06    # m1.5
MET1_SIDE        = 0.03    # m1.4
MET1_AREA        = 0.083   # m1.6
POLY_ENCLOSURE   = (0.05, 0.08)
GATE_LI          = (0.08, 0.04)
GATE_MET1        = (0.10, 0.03)
NPC_ENCLOSURE    = 0.10    # licon.15

# Diffusion edge to the centre of the gate contact. It keeps the contact
# 0.25 um from the diffusion (licon.14 asks 0.19) and its metal 0.14 um
# from the source and drain metal, so an NMOS and a PMOS whose diffusions
# lie twice this apart share one gate contact.
GATE_TAP_OFFSET  = 0.335

# The combined ngspice models start at W = 0.42 um, although the DRC deck
# takes 0.36 um. The least dl holds one contact at the gate spacing of
# licon.11, and the least tap holds one contact inside licon.7 both ways.
MIN_W   = 0.42
MIN_L   = 0.15
MIN_DL  = 0.285
MIN_TAP = 0.41

# Float noise only. Half the grid would let 0.419 um pass a 0.42 um minimum.
TOLERANCE = 1e-6


# ----------------------------------------------------------------------------
# value checks
# ----------------------------------------------------------------------------

def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} = {value!r} is not a number")
    if not math.isfinite(value):
        raise ValueError(f"{name} = {value!r} is not a finite number")
    return float(value)


def _length(name, value, minimum):
    value = _number(name, value)
    if value <= 0:
        raise ValueError(f"{name} = {value:g} um is not positive")
    if value < minimum - TOLERANCE:
        raise ValueError(f"{name} = {value:g} um is below the minimum {minimum:g} um")
    steps = value / GRID
    if abs(steps - round(steps)) > TOLERANCE / GRID:
        raise ValueError(f"{name} = {value:g} um is off the {GRID:g} um grid")
    return _snap(value)


def _snap(value):
    return round(round(value / GRID) * GRID, 6)


def _half(value):
    """The lower half of a length, on the grid."""
    return round((round(value / GRID) // 2) * GRID, 6)


def _origin(origin):
    try:
        x, y = origin
    except (TypeError, ValueError):
        raise ValueError(f"origin = {origin!r} is not an (x, y) pair") from None
    return _snap(_number("x", x)), _snap(_number("y", y))


# ----------------------------------------------------------------------------
# drawing helpers
# ----------------------------------------------------------------------------

def _prims():
    return pm.tech.primitives


def _export(layout, cell, x, y):
    export2db(
        layout.moved(dxy=geo.Point(x=x, y=y)),
        gds_layers=pm.gds_layers, pya_cell=cell,
    )


def _box(cell, layer, left, bottom, right, top):
    index = cell.layout().layer(*layer)
    cell.shapes(index).insert(kdb.DBox(left, bottom, right, top))


def _contact_rows(height, space, enclosure):
    """How many contacts of a column fit in a height."""
    pitch = CONTACT + space
    return max(1, int((height - 2 * enclosure + space) / pitch + TOLERANCE))


def _contact_stack(bottom_height, implant):
    """licon, li, mcon and met1 over a diffusion column of a given height."""
    fab, prims = pm.layoutfab, _prims()
    rows = _contact_rows(bottom_height, LICON_SPACE, DIFF_ENCLOSURE)
    layout = fab.layout_primitive(
        prims["licon"], bottom=prims["difftap"], bottom_implant=implant,
        rows=rows, columns=1,
        bottom_enclosure=prp.Enclosure(DIFF_ENCLOSURE),
        top_enclosure=prp.Enclosure((0.0, LI_END)),
    )

    # mcon column kept inside the li, so met1 ends no further out
    li_height = rows * (CONTACT + LICON_SPACE) - LICON_SPACE + 2 * LI_END
    cuts = _contact_rows(li_height, MCON_SPACE, MET1_END)
    met1_height = cuts * (CONTACT + MCON_SPACE) - MCON_SPACE + 2 * MET1_END
    met1_width = max(
        CONTACT + 2 * MET1_SIDE,
        math.ceil(MET1_AREA / met1_height / (2 * GRID) - TOLERANCE) * 2 * GRID,
    )
    layout += fab.layout_primitive(
        prims["mcon"], rows=cuts, columns=1,
        bottom_enclosure=prp.Enclosure(0.0),
        top_enclosure=prp.Enclosure((_snap((met1_width - CONTACT) / 2), MET1_END)),
    )
    return layout


# ----------------------------------------------------------------------------
# MOS transistors
# ----------------------------------------------------------------------------

class Mosfet:
    """Shared drawing of Nfet and Pfet; the origin is the gate centre."""

    device = ""
    _primitive = ""
    _implant = ""
    _tap_side = 1

    def __init__(self, l=0.15, w=1.0, dl=0.5, gate_tap=False):
        self.l = _length("l", l, MIN_L)
        self.w = _length("w", w, MIN_W)
        self.dl = _length("dl", dl, MIN_DL)
        if not isinstance(gate_tap, bool):
            raise ValueError(f"gate_tap = {gate_tap!r} is not True or False")
        self.gate_tap = gate_tap

    def __repr__(self):
        return (f"{type(self).__name__}(l={self.l:g}, w={self.w:g}, "
                f"dl={self.dl:g}, gate_tap={self.gate_tap})")

    @property
    def bottom(self):
        return -_half(self.w)

    @property
    def top(self):
        return _snap(self.w - _half(self.w))

    def terminals(self):
        """Contact centres of source, drain and gate (None without gate_tap)."""
        gate_left = -_half(self.l)
        gate_right = _snap(self.l - _half(self.l))
        offset = DIFF_ENCLOSURE + CONTACT / 2
        source = (_snap(gate_left - self.dl + offset), 0.0)
        drain = (_snap(gate_right + self.dl - offset), 0.0)
        gate = None
        if self.gate_tap:
            edge = self.top if self._tap_side > 0 else self.bottom
            gate = (0.0, _snap(edge + self._tap_side * GATE_TAP_OFFSET))
        return {"source": source, "drain": drain, "gate": gate}

    def layout(self):
        """PDKMaster layout; the npc of the gate contact is only in draw()."""
        fab, prims = pm.layoutfab, _prims()
        implant = prims[self._implant]
        layout = fab.new_layout()

        # device, odd sizes moved onto the grid
        shift = geo.Point(x=self.l / 2 - _half(self.l), y=self.w / 2 - _half(self.w))
        layout += fab.layout_primitive(
            prims[self._primitive], l=self.l, w=self.w, sd_width=self.dl,
        ).moved(dxy=shift)

        # source and drain contacts
        terminals = self.terminals()
        for name in ("source", "drain"):
            x, y = terminals[name]
            layout += _contact_stack(self.w, implant).moved(dxy=geo.Point(x=x, y=y))

        # gate contact
        if self.gate_tap:
            x, y = terminals["gate"]
            gate_left = -_half(self.l)
            edge = self.top if self._tap_side > 0 else self.bottom
            layout.add_shape(
                layer=prims["poly"], net=None, shape=geo.Rect(
                    left=gate_left, right=_snap(gate_left + self.l),
                    bottom=min(edge, y), top=max(edge, y),
                ),
            )
            stack = fab.layout_primitive(
                prims["licon"], bottom=prims["poly"], rows=1, columns=1,
                bottom_enclosure=prp.Enclosure(POLY_ENCLOSURE),
                top_enclosure=prp.Enclosure(GATE_LI),
            )
            stack += fab.layout_primitive(
                prims["mcon"], rows=1, columns=1,
                bottom_enclosure=prp.Enclosure(GATE_LI),
                top_enclosure=prp.Enclosure(GATE_MET1),
            )
            layout += stack.moved(dxy=geo.Point(x=x, y=y))
        return layout

    def draw(self, cell, origin=(0.0, 0.0)):
        x, y = _origin(origin)
        _export(self.layout(), cell, x, y)
        if self.gate_tap:
            gate_x, gate_y = self.terminals()["gate"]
            reach = CONTACT / 2 + NPC_ENCLOSURE
            _box(cell, NPC, x + gate_x - reach, y + gate_y - reach,
                 x + gate_x + reach, y + gate_y + reach)


class Nfet(Mosfet):
    """NMOS in nsdm; the gate contact sits above the gate."""

    device = "sky130_fd_pr__nfet_01v8"
    _primitive = "nfet_01v8"
    _implant = "nsdm"
    _tap_side = 1


class Pfet(Mosfet):
    """PMOS in psdm and its own n-well; the gate contact sits below the gate."""

    device = "sky130_fd_pr__pfet_01v8"
    _primitive = "pfet_01v8"
    _implant = "psdm"
    _tap_side = -1


# ----------------------------------------------------------------------------
# well and substrate tap
# ----------------------------------------------------------------------------

class Tap:
    """Tap of type "N" (n-well, nsdm) or "P" (substrate, psdm), centred."""

    def __init__(self, type="N", w=0.5, l=0.5):
        if type not in ("N", "P"):
            raise ValueError(f"type = {type!r} is not 'N' or 'P'")
        self.type = type
        self.w = _length("w", w, MIN_TAP)
        self.l = _length("l", l, MIN_TAP)

    def __repr__(self):
        return f"Tap(type={self.type!r}, w={self.w:g}, l={self.l:g})"

    @property
    def bottom(self):
        return -_half(self.l)

    @property
    def top(self):
        return _snap(self.l - _half(self.l))

    def layout(self):
        fab, prims = pm.layoutfab, _prims()
        implant = prims["nsdm" if self.type == "N" else "psdm"]
        left, right = -_half(self.w), _snap(self.w - _half(self.w))
        layout = fab.new_layout()

        # diffusion and implant
        layout.add_shape(layer=prims["difftap"], net=None, shape=geo.Rect(
            left=left, bottom=self.bottom, right=right, top=self.top,
        ))
        layout.add_shape(layer=implant, net=None, shape=geo.Rect(
            left=left - IMPLANT_OVERHANG, bottom=self.bottom - IMPLANT_OVERHANG,
            right=right + IMPLANT_OVERHANG, top=self.top + IMPLANT_OVERHANG,
        ))

        # one contact stack at the centre
        layout += fab.layout_primitive(
            prims["licon"], bottom=prims["difftap"], bottom_implant=implant,
            rows=1, columns=1,
            bottom_enclosure=prp.Enclosure(TAP_ENCLOSURE),
            top_enclosure=prp.Enclosure(LI_SIDE),
        )
        layout += fab.layout_primitive(
            prims["mcon"], rows=1, columns=1,
            bottom_enclosure=prp.Enclosure(LI_SIDE),
            top_enclosure=prp.Enclosure(MET1_END),
        )
        return layout

    def draw(self, cell, origin=(0.0, 0.0)):
        x, y = _origin(origin)
        _export(self.layout(), cell, x, y)


# ----------------------------------------------------------------------------
# pin
# ----------------------------------------------------------------------------

class Pin:
    """Pin shape with its label, centred; the metal under it is not drawn."""

    def __init__(self, label="PIN", layer="met1", w=0.17, l=0.17):
        if not isinstance(label, str) or not label.strip():
            raise ValueError(f"label = {label!r} is empty")
        if any(character.isspace() for character in label):
            raise ValueError(f"label = {label!r} holds white space")
        self.label = label
        for name, (_, pin, _, _) in PIN_LAYERS.items():
            if layer == pin:
                layer = name
        if layer not in PIN_LAYERS:
            raise ValueError(f"layer = {layer!r} is not 'met1' or 'li1'")
        self.layer = layer
        least = PIN_LAYERS[layer][3]
        self.w = _length("w", w, least)
        self.l = _length("l", l, least)

    def __repr__(self):
        return (f"Pin(label={self.label!r}, layer={self.layer!r}, "
                f"w={self.w:g}, l={self.l:g})")

    @property
    def gds_layer(self):
        return PIN_LAYERS[self.layer][1]

    @property
    def text_layer(self):
        return PIN_LAYERS[self.layer][2]

    def layout(self):
        layout = pm.layoutfab.new_layout()
        layout.add_shape(
            layer=_prims()[PIN_LAYERS[self.layer][0]], net=None,
            shape=geo.Rect(
                left=-_half(self.w), bottom=-_half(self.l),
                right=_snap(self.w - _half(self.w)), top=_snap(self.l - _half(self.l)),
            ),
        )
        return layout

    def draw(self, cell, origin=(0.0, 0.0)):
        x, y = _origin(origin)
        _export(self.layout(), cell, x, y)

        # Magic and the kit decks read the label on the pin layer itself
        for layer in (self.text_layer, self.gds_layer):
            index = cell.layout().layer(*layer)
            cell.shapes(index).insert(kdb.DText(self.label, x, y))


# ----------------------------------------------------------------------------
# CMOS inverter of the document
# ----------------------------------------------------------------------------

TAP_GAP         = 0.40   # transistor diffusion to tap
NWELL_ENCLOSURE = 0.25


def draw_inverter(layout, name="prim_inverter"):
    """Inverter A -> Y of one Nfet and one Pfet, with taps and pins."""
    cell = layout.create_cell(name)
    nfet, pfet = Nfet(gate_tap=True), Pfet(gate_tap=True)
    p_tap, n_tap = Tap("P"), Tap("N")

    # PMOS above, its gate contact on the NMOS one
    pfet_y = _snap(nfet.top + 2 * GATE_TAP_OFFSET - pfet.bottom)
    nfet_ports = nfet.terminals()
    gate = nfet_ports["gate"]
    source_x, _ = nfet_ports["source"]
    drain_x, _ = nfet_ports["drain"]

    # taps beyond the sources
    p_tap_y = _snap(nfet.bottom - TAP_GAP - p_tap.top)
    n_tap_y = _snap(pfet_y + pfet.top + TAP_GAP - n_tap.bottom)

    nfet.draw(cell, (0.0, 0.0))
    pfet.draw(cell, (0.0, pfet_y))
    p_tap.draw(cell, (source_x, p_tap_y))
    n_tap.draw(cell, (source_x, n_tap_y))

    # n-well round the PMOS and its tap
    left = min(-_half(pfet.l) - pfet.dl, source_x - _half(n_tap.w)) - NWELL_ENCLOSURE
    right = _snap(pfet.l - _half(pfet.l)) + pfet.dl + NWELL_ENCLOSURE
    _box(cell, LAYERS["nwell"], left, pfet_y + pfet.bottom - NWELL_ENCLOSURE,
         right, n_tap_y + n_tap.top + NWELL_ENCLOSURE)

    # drains in li, supplies in met1
    half_li = CONTACT / 2
    half_met1 = CONTACT / 2 + MET1_SIDE
    _box(cell, LAYERS["li"], drain_x - half_li, 0.0, drain_x + half_li, pfet_y)
    _box(cell, LAYERS["met1"], source_x - half_met1, p_tap_y,
         source_x + half_met1, 0.0)
    _box(cell, LAYERS["met1"], source_x - half_met1, pfet_y,
         source_x + half_met1, n_tap_y)

    # pins
    Pin("A").draw(cell, gate)
    Pin("Y").draw(cell, (drain_x, 0.0))
    Pin("VDD").draw(cell, (source_x, n_tap_y))
    Pin("VSS").draw(cell, (source_x, p_tap_y))
    return cell


def write_inverter(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    layout = kdb.Layout()
    layout.dbu = 0.001
    draw_inverter(layout)
    path = folder / "prim_inverter.gds"
    layout.write(str(path))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m su130.primitives",
        description="Write the primitive test inverter as OUTDIR/prim_inverter.gds.",
    )
    parser.add_argument("outdir")
    arguments = parser.parse_args(argv)
    print(write_inverter(arguments.outdir))
    return 0


if __name__ == "__main__":
    sys.exit(main())
