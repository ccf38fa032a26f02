# ----------------------------------------------------------------------------
# flexcell.py  c4m-flexcell canvas and frame on the hs template
# ----------------------------------------------------------------------------

import copy
import math
from dataclasses import dataclass
from importlib import metadata
from pathlib import Path

import klayout.db as kdb
from c4m.flexcell import activecolumnscell as acc
from c4m.flexcell import cell as flexcell_cell
from c4m.flexcell import factory as flexcell_factory
from c4m.pdk.sky130 import pdkmaster as pm
from pdkmaster.design import library as library_
from pdkmaster.technology import geometry as _geo
from pdkmaster.io.klayout import export2db

from su130.finish import finish
from su130.layout import LI_LICON_END, LI_SPACE, NPC_LICON, CellBuilder, Device, box, snap, um
from su130.primitives import MIN_W
from su130.template import template

# The canvas reaches into flexcell's active-column internals (row centre,
# constraint solver), which change between releases.
PINNED = {
    "c4m-flexcell":   "0.4.7",
    "PDKMaster":      "0.12.1",
    "c4m-pdk-sky130": "0.2.7",
}

# flexcell's rail nets
RAIL_NETS = {"vss": "VGND", "vdd": "VPWR"}

# flexcell mask names to su130 layer names; others are redrawn by the finish
COPIED = {
    "difftap": "diff",
    "poly":    "poly",
    "licon":   "licon",
    "li":      "li",
    "mcon":    "mcon",
    "m1":      "met1",
}


class FlexcellError(ValueError):
    pass


def check_versions():
    for package, version in PINNED.items():
        found = metadata.version(package)
        if found != version:
            raise FlexcellError(f"{package} {found} is installed, the hs canvas needs {version}")


# ----------------------------------------------------------------------------
# rules
# ----------------------------------------------------------------------------

def _tech():
    return pm.tech


def _devices():
    prims = _tech().primitives
    return prims["nfet_01v8"], prims["pfet_01v8"]


def _ceil(value):
    grid = _tech().grid
    return round(math.ceil(round(value / grid, 6)) * grid, 6)


def poly_edge_limit():
    """Least height of the nmos active over the cell edge (poly.2 across a
    shared rail): gate end cap plus half the poly spacing."""
    nmos, _ = _devices()
    poly = _tech().primitives["poly"]
    return nmos.computed.min_polyactive_extension + poly.min_space / 2


def licon9_spacing():
    """Poly licon to psdm (licon.9), from the technology's rules."""
    for rule in _tech().rules:
        text = str(rule)
        if text.startswith("space(intersect(licon,poly),psdm)"):
            return float(text.split(">=")[1])
    raise FlexcellError("no licon.9 rule (poly licon to psdm) in the technology")


def licon9_clearance():
    """Extra room between a poly contact and p diffusion. flexcell keeps
    licon.14 from diffusion, while psdm.5a plus licon.9 ask for more."""
    tech = _tech()
    prims = tech.primitives
    active, licon, psdm = prims["difftap"], prims["licon"], prims["psdm"]
    needed = licon9_spacing()
    enclosure = active.min_implant_enclosure[active.implant.index(psdm)].max()
    return max(0.0, round(needed + enclosure - tech.computed.min_space(active, licon), 6))


# ----------------------------------------------------------------------------
# canvas
# ----------------------------------------------------------------------------

def _canvas(table, rail_width):
    nmos, pmos = _devices()
    return flexcell_factory.StdCellCanvas(
        tech=_tech(),
        nmos=nmos, nmos_min_w=MIN_W,
        pmos=pmos, pmos_min_w=MIN_W,
        cell_height=table["site_height"],
        cell_horplacement_grid=table["site_width"],
        m1_vssrail_width=rail_width, m1_vddrail_width=rail_width,
        well_edge_height=table["nwell_bottom"],
    )


def contact_offset(table=None):
    """Rail top to the nmos active bottom, as flexcell places a source contact."""
    table = table or template()
    trial = table["site_height"] / 4
    factory = _factory(_canvas(table, trial))
    acc.ActiveColumnsCellFrame(name="_offset", fab=factory)
    return round(trial - factory.canvas._ac_canvas._nact_bottom, 6)


def rail_width_limit(table=None):
    return _ceil(poly_edge_limit() + contact_offset(table))


def hs_canvas(table=None, rail_width=None):
    """flexcell canvas of the hs row. flexcell's rail width places the
    source contacts, so it is the least width that keeps gate poly half a
    poly space inside the row, not the li rail of the template."""
    check_versions()
    table = table or template()
    limit = rail_width_limit(table)
    if rail_width is None:
        rail_width = limit
    if rail_width < limit - 1e-9:
        raise FlexcellError(
            f"rail width {rail_width} um puts gate poly within half a poly space of the "
            f"row edge (poly.2 across the shared rail); the least is {limit} um")
    return _canvas(table, rail_width)


def _factory(canvas):
    library = library_.RoutingGaugeLibrary(name="su130", tech=_tech(),
                                           routinggauge=canvas.routinggauge)
    return flexcell_factory.StdCellFactory(lib=library, cktfab=pm.cktfab,
                                           layoutfab=pm.layoutfab, canvas=canvas)


def hs_factory(table=None, rail_width=None):
    return _factory(hs_canvas(table, rail_width))


# ----------------------------------------------------------------------------
# sized transistors
# ----------------------------------------------------------------------------

class _Sized:
    """A transistor of the schematic's width; flexcell itself offers only
    its canvas minimum and the width that fills the row."""

    def __init__(self, *, cell, name, net, w):
        if w < MIN_W - 1e-9:
            raise FlexcellError(f"{cell.name}: {name} w = {w} um is below {MIN_W} um")
        self.width = w
        super().__init__(cell=cell, name=name, net=net, w_size="min")

    def _set_w(self, *, w):
        super()._set_w(w=self.width)


class SizedNmos(_Sized, acc._NMOS):
    pass


class SizedPmos(_Sized, acc._PMOS):
    pass


class _HsConstraints(acc._Constraints):

    @property
    def _poly_top(self):
        return super()._poly_top + licon9_clearance()

    def _size_sd(self):
        # Source and drain contacts of signals keep li spacing from the
        # template's li rail strip, which is all of flexcell's rail that the
        # finish leaves between rail contacts. Pins keep the whole rail,
        # because a pin column may stand over a rail contact.
        canvas = self.cell.canvas
        saved = canvas._min_m1vssrail_space, canvas._min_m1vddrail_space
        canvas._min_m1vssrail_space = canvas._min_m1vddrail_space = _strip_space(canvas)
        try:
            super()._size_sd()
        finally:
            canvas._min_m1vssrail_space, canvas._min_m1vddrail_space = saved

    def _draw_wires(self):
        self.cell.check_schematic()
        self._check_rows()
        super()._draw_wires()
        for strap in self.cell.straps:
            strap.draw(self.cell)

    def _check_rows(self):
        """Every transistor keeps flexcell's spacing from the well edge and
        from any poly row over it. flexcell checks only its own widths, and
        the rows are local, so a wide device away from a row is legal."""
        canvas = self.cell.canvas
        rows = self.cell.ac_canvas
        space = max(canvas._min_active_poly_space,
                    _tech().computed.min_space(canvas._active, canvas._contact)
                    - (rows._polyrow_width - canvas._contact.width) / 2)
        reach = rows._polycont_width / 2 + rows._min_contactedgate_pitch / 2
        well = canvas._well_edge_height
        for column in self.activecolumns:
            self._check_column(column, well - rows._min_nact_nwell_space,
                               well + rows._min_pact_nwell_enclosure, "the n-well edge")
        for multirow in self.polyrows:
            bottom = multirow._y - rows._polyrow_width / 2 - space
            top = multirow._y + rows._polyrow_width / 2 + space + licon9_clearance()
            for row in multirow:
                left = min(element._x for element in row) - reach
                right = max(element._x for element in row) + reach
                for column in self.activecolumns:
                    if left - 1e-9 <= column._x <= right + 1e-9:
                        self._check_column(column, bottom, top, f"poly row {row.name}")

    def _check_column(self, column, nmos_top, pmos_bottom, what):
        active = self.cell.canvas._active
        name = self.cell.name
        if column._nmos is not None:
            top = column._nmos._placed.bounds(mask=active.mask).top
            if top > nmos_top + 1e-9:
                raise FlexcellError(f"{name}: {column._nmos.name} active reaches {top:.3f} um, "
                                    f"over {nmos_top:.3f} um for {what}")
        if column._pmos is not None:
            bottom = column._pmos._placed.bounds(mask=active.mask).bottom
            if bottom < pmos_bottom - 1e-9:
                raise FlexcellError(f"{name}: {column._pmos.name} active starts at {bottom:.3f} um, "
                                    f"under {pmos_bottom:.3f} um for {what}")


class _Pin(acc._M1Pin):
    """A pin column over a signal contact reaches down (or up) to it. No
    rail contact stands in a signal contact's column, so the pin keeps
    spacing from the template's li rail strip only, as the contact does."""

    def _draw_wire(self, *, m1pin=None):
        canvas = self.cell.canvas
        saved = canvas._min_m1vssrail_space, canvas._min_m1vddrail_space
        space = _strip_space(canvas)
        if any(isinstance(element, acc.SignalNSDT) for element in self):
            canvas._min_m1vssrail_space = space
        if any(isinstance(element, acc.SignalPSDT) for element in self):
            canvas._min_m1vddrail_space = space
        try:
            super()._draw_wire(m1pin=m1pin)
        finally:
            canvas._min_m1vssrail_space, canvas._min_m1vddrail_space = saved


def _strip_space(canvas):
    """flexcell's rail spacing that leaves li spacing to the template's
    li rail strip."""
    strip = template()["li1_rail_width"] / 2 + canvas._metal1.min_space
    return round(strip - canvas._m1_vssrail_width, 6)


# ----------------------------------------------------------------------------
# met1 straps
# ----------------------------------------------------------------------------

class Strap:
    """A met1 wire through mcon landings on li, for the nets that must
    cross a li column. flexcell's active-column cells route only in poly
    and li. Each point takes its x from one placed element and its y
    from another, and lands on li through an mcon unless marked "bend".
    The wire runs along x first, then along y."""

    def __init__(self, net, points):
        if len(points) < 2:
            raise FlexcellError(f"strap of {net.name} needs two points or more")
        self.net = net
        self.points = points

    def draw(self, cell):
        prims = _tech().primitives
        mcon, met1 = prims["mcon"], prims["m1"]
        layouter = cell.layouter
        side, end = mcon.min_top_enclosure[0].first, mcon.min_top_enclosure[0].second
        half = mcon.width / 2
        points = [(point[0]._x, point[1]._y) for point in self.points]
        for point, (x, y) in zip(self.points, points):
            if point[2:] == ("bend",):
                continue
            layouter.add_wire(net=self.net, wire=mcon, x=x, y=y, bottom_enclosure="wide",
                              top_enclosure="wide")
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            layouter.add_wire(net=self.net, wire=met1, shape=_geo.Rect(
                left=min(x0, x1) - half - end, bottom=y0 - half - side,
                right=max(x0, x1) + half + end, top=y0 + half + side))
            layouter.add_wire(net=self.net, wire=met1, shape=_geo.Rect(
                left=x1 - half - side, bottom=min(y0, y1) - half - end,
                right=x1 + half + side, top=max(y0, y1) + half + end))


# ----------------------------------------------------------------------------
# frame
# ----------------------------------------------------------------------------

class HsCell(acc.ActiveColumnsCell):
    """Active-column cell on the hs row, built from its schematic.

    The hs cells are tapless, so the frame leaves out flexcell's two tap
    rows. flexcell puts its poly and li rows around a centre 0.08 um under
    the well edge. The centre here keeps one row of poly pads licon.9 clear
    of the template's psdm edge; cells with more rows set their own.
    Transistors and nets are taken by name from the hand-written
    schematic, and the devices' sources and drains, which flexcell derives
    from the column order, must match it.
    """

    def __init__(self, *, name, fab, schematic=None):
        self._row_canvas = None
        self.straps = []
        self.schematic = read_schematic(schematic or SCHEMATICS / f"{name}.spice", name)
        self._nets = {}
        self._placed = {}
        super().__init__(name=name, fab=fab)

    def row_centre(self):
        table = template()
        licon = _tech().primitives["licon"]
        centre = table["implant_split"] - licon9_spacing() - licon.width / 2
        return round(snap(um(centre)) / 1000, 3)

    def raised_row_centre(self):
        """A single middle row raised until the pmos keeps exactly its
        n-well enclosure, so that the nmos gets the rest of the middle. The
        pad contacts then keep 0.235 um from p diffusion (licon.9 with
        psdm.5a, as Magic checks it) but end under the template's psdm
        edge."""
        canvas, rows = self.canvas, self.canvas._ac_canvas
        contact_space = self.tech.computed.min_space(canvas._active, canvas._contact)
        space = max(canvas._min_active_poly_space,
                    contact_space - (rows._polyrow_width - canvas._contact.width) / 2)
        pmos_bottom = canvas._well_edge_height + rows._min_pact_nwell_enclosure
        centre = pmos_bottom - licon9_clearance() - space - rows._polyrow_width / 2
        return round(self.tech.on_grid(round(centre, 6), rounding="floor"), 3)

    @property
    def ac_canvas(self):
        if self._row_canvas is None:
            shared = self.canvas._ac_canvas
            self._row_canvas = copy.copy(shared)
            self._row_canvas._midrow_height = self.row_centre()
        return self._row_canvas

    def set_width(self, **args):
        return flexcell_cell.StdCellT.set_width(self, **args)

    # ------------------------------------------------------------------------
    # schematic nets and devices
    # ------------------------------------------------------------------------

    def net(self, name):
        rails = {"VGND": self.vss, "VPWR": self.vdd}
        if name in rails:
            return rails[name]
        if name not in self.schematic.nets:
            raise FlexcellError(f"{self.name}: net {name} is not in the schematic")
        if name not in self._nets:
            self._nets[name] = self.circuit.new_net(name=name,
                                                    external=name in self.schematic.ports)
        return self._nets[name]

    def transistor(self, name):
        device = self.schematic.devices.get(name)
        if device is None:
            raise FlexcellError(f"{self.name}: no device {name} in the schematic")
        if name in self._placed:
            raise FlexcellError(f"{self.name}: device {name} is placed twice")
        kinds = {"nfet": SizedNmos, "pfet": SizedPmos}
        mos = kinds[device.kind](cell=self, name=name, net=self.net(device.gate), w=device.w)
        self._placed[name] = mos
        return mos

    def check_schematic(self):
        missing = sorted(set(self.schematic.devices) - set(self._placed))
        if missing:
            raise FlexcellError(f"{self.name}: schematic devices not placed: {', '.join(missing)}")
        for name, mos in self._placed.items():
            device = self.schematic.devices[name]
            drawn = sorted(RAIL_NETS.get(net.name, net.name) for net in (mos._sd1_net, mos._sd2_net))
            if drawn != sorted((device.drain, device.source)):
                raise FlexcellError(
                    f"{self.name}: {name} has source and drain {', '.join(drawn)} in the columns, "
                    f"{device.source}, {device.drain} in the schematic")

    # ------------------------------------------------------------------------
    # elements
    # ------------------------------------------------------------------------

    def nfet(self, *, name, net, w):
        return SizedNmos(cell=self, name=name, net=net, w=w)

    def pfet(self, *, name, net, w):
        return SizedPmos(cell=self, name=name, net=net, w=w)

    def m1pin(self, *, name, elements, left=(), bottom=(), top=()):
        return _Pin(cell=self, name=name, elements=elements, left=left, bottom=bottom, top=top)

    def strap(self, net, *points):
        self.straps.append(Strap(net, points))

    def constraints(self, *, activecolumns, polyrows, m1rows, m1columns):
        return _HsConstraints(cell=self, activecolumns=activecolumns, polyrows=polyrows,
                              m1rows=m1rows, m1columns=m1columns)


def drawn_devices(cell):
    """Kind, gate, sorted source and drain nets and width (um) of every
    transistor that the columns placed, by name."""
    nets = {}
    for net in cell.circuit.nets:
        for port in net.childports:
            nets[(port.inst.name, port.name)] = RAIL_NETS.get(net.name, net.name)
    devices = {}
    for instance in cell.circuit.instances:
        kind = "nfet" if instance.prim is cell.canvas.nmos else "pfet"
        ends = sorted(nets[(instance.name, end)] for end in ("sourcedrain1", "sourcedrain2"))
        devices[instance.name] = (kind, nets[(instance.name, "gate")], ends,
                                  round(instance.params["w"], 3))
    return devices


# ----------------------------------------------------------------------------
# schematic
# ----------------------------------------------------------------------------

SCHEMATICS = Path(__file__).resolve().parents[2] / "cells"
MODELS = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet"}


@dataclass
class SchematicDevice:
    kind: str
    drain: str
    gate: str
    source: str
    w: float


@dataclass
class Schematic:
    ports: tuple
    nets: set
    devices: dict


def read_schematic(path, name):
    path = Path(path)
    if not path.is_file():
        raise FlexcellError(f"{name}: no schematic {path}")
    ports, devices, inside = None, {}, False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        where = f"{path.name} line {number}"
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == name
            if inside:
                ports = tuple(fields[2:])
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0][0].upper() == "X":
            if len(fields) < 6 or fields[5] not in MODELS:
                raise FlexcellError(f"{name}: {where} is not a known transistor line")
            values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            try:
                w = float(values["w"])
            except (KeyError, ValueError):
                raise FlexcellError(f"{name}: {where} has no width") from None
            devices[fields[0]] = SchematicDevice(MODELS[fields[5]], fields[1], fields[2],
                                                 fields[3], w)
        elif inside:
            raise FlexcellError(f"{name}: {where} is not read by the generator")
    if ports is None:
        raise FlexcellError(f"{name}: no subcircuit {name} in {path}")
    if not devices:
        raise FlexcellError(f"{name}: subcircuit {name} in {path} has no transistors")
    nets = set(ports)
    for device in devices.values():
        nets |= {device.drain, device.gate, device.source}
    return Schematic(ports, nets, devices)


# ----------------------------------------------------------------------------
# export to the strip builder's layers
# ----------------------------------------------------------------------------

def generate(cell_class, name, sites=None):
    """A finished cell of the library from its flexcell class, centred in
    `sites` where that is wider than the columns need."""
    factory = hs_factory()
    cell = cell_class(name=name, fab=factory)
    site = factory.canvas._cell_horplacement_grid
    needed = round(cell.width / site)
    builder = to_builder(cell, name)
    if sites is None or sites == needed:
        return finish(builder, sites=needed)
    if sites < needed:
        raise FlexcellError(f"{name}: the columns need {needed} sites, more than {sites}")
    shift = snap(um(site) * (sites - needed) // 2)
    builder.cell.transform(kdb.Trans(shift, 0))
    builder.pins = {pin: shape.moved(shift, 0) for pin, shape in builder.pins.items()}
    builder.met1_pins = {pin: region.moved(shift, 0) for pin, region in builder.met1_pins.items()}
    return finish(builder, sites=sites)


def to_builder(cell, name):
    """The cell's devices, poly, contacts and li as a CellBuilder, for the
    finish to add rails, wells, implants, npc and pins of the template."""
    exported = export2db(cell.layout, gds_layers=pm.gds_layers, cell_name=name)
    source = exported.cell(name)
    builder = CellBuilder(name)
    builder.width = um(cell.width)
    height = um(cell.canvas._cell_height)

    masks = {number: mask for mask, number in pm.gds_layers.items()}
    for index in exported.layer_indexes():
        info = exported.get_info(index)
        mask = masks.get((info.layer, info.datatype))
        if mask is None:
            raise FlexcellError(f"{name}: flexcell drew on unmapped layer {info}")
        if mask in COPIED:
            builder.cell.shapes(builder.index[COPIED[mask]]).insert(source.shapes(index))

    # li of the rail nets down to a strap over each rail contact, which
    # encloses it on two sides only; the finish draws the li rail strip
    li = builder.index["li"]
    prims = pm.tech.primitives
    rails = [cell.vss, cell.vdd]
    rail_li = _region(cell, rails, prims["li"].mask)
    straps = kdb.Region()
    for contact in _region(cell, rails, prims["licon"].mask).each():
        edge = contact.bbox()
        left, right = edge.left - LI_LICON_END, edge.right + LI_LICON_END
        if edge.center().y < height // 2:
            straps.insert(box(left, 0, right, edge.top))
        else:
            straps.insert(box(left, edge.bottom, right, height))
    signals = [net for net in cell.circuit.nets if net not in rails]
    signal_li = _region(cell, signals, prims["li"].mask)
    if not (signal_li & straps.sized(LI_SPACE - 1)).is_empty():
        raise FlexcellError(f"{name}: signal li within li spacing of a rail contact strap")
    kept = kdb.Region(builder.cell.shapes(li)) - rail_li + signal_li + straps
    builder.cell.shapes(li).clear()
    builder.cell.shapes(li).insert(kept.merged())

    # npc around every poly contact (c4m's technology has no npc)
    poly = kdb.Region(builder.cell.shapes(builder.index["poly"]))
    licon = kdb.Region(builder.cell.shapes(builder.index["licon"]))
    for contact in licon.interacting(poly).each():
        builder.shape("npc", contact.bbox().enlarged(NPC_LICON, NPC_LICON))

    # devices for the build summary
    terminals = {}
    for net in cell.circuit.nets:
        for port in net.childports:
            terminals[(port.inst.name, port.name)] = RAIL_NETS.get(net.name, net.name)
    for instance in cell.circuit.instances:
        kind = "nfet" if instance.prim is cell.canvas.nmos else "pfet"
        node = lambda port: terminals[(instance.name, port)]
        builder.devices.append(Device(kind, node("gate"), node("sourcedrain1"),
                                      node("sourcedrain2"), um(instance.params["w"]),
                                      um(instance.params["l"])))

    # signal pins from flexcell's li pin columns
    marker = pm.tech.primitives["li"].pin
    for net in cell.circuit.nets:
        if net.name in RAIL_NETS or not net.external:
            continue
        shapes = list(cell.layout.filter_polygons(net=net, mask=marker.mask))
        if len(shapes) != 1:
            raise FlexcellError(f"{name}: net {net.name} has {len(shapes)} li pin shapes, not one")
        bounds = shapes[0].shape.bounds
        builder.pin(net.name, um(bounds.left), um(bounds.bottom), um(bounds.right), um(bounds.top))

        # A pin net's met1 wiring is part of the pin, so that a router can
        # reach the net on met1 where its li pin is crowded.
        wiring = _region(cell, [net], prims["m1"].mask)
        if not wiring.is_empty():
            builder.met1_pins[net.name] = wiring
    return builder


def _region(cell, nets, mask):
    region = kdb.Region()
    for net in nets:
        for shape in cell.layout.filter_polygons(net=net, mask=mask, split=True):
            points = [kdb.Point(um(point.x), um(point.y)) for point in shape.shape.points]
            region.insert(kdb.Polygon(points))
    return region.merged()
