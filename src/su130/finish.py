# ----------------------------------------------------------------------------
# finish.py  Rails, wells, implants and pins on the hs template
# ----------------------------------------------------------------------------

import klayout.db as kdb

from su130.layout import LI_RAIL_HALF, MCON, NPC_MIN, box, um
from su130.template import template

RAIL_NETS = ("VGND", "VPWR")


def finish(builder, sites):
    table = template()
    site = um(table["site_width"])
    height = um(table["site_height"])
    width = sites * site
    builder.width = width
    cell = builder.cell

    # rails
    rail_half = um(table["met1_rail_width"]) // 2
    li_half = um(table["li1_rail_width"]) // 2
    if li_half != LI_RAIL_HALF:
        raise ValueError("li1 rail of the template differs from the layout rules")
    pitch = um(table["mcon_rail_pitch"])
    offset = um(table["mcon_rail_offset"])
    for net, centre in zip(RAIL_NETS, table["met1_rail_centres"]):
        y = um(centre)
        rail = box(0, y - rail_half, width, y + rail_half)
        builder.shape("met1", rail)
        builder.shape("met1_pin", rail)
        builder.shape("met1_label", kdb.Text(net, kdb.Trans(width // 2, y)))
        builder.shape("li", box(0, y - li_half, width, y + li_half))
        for x in range(offset, width, pitch):
            builder.shape("mcon", box(x - MCON // 2, y - MCON // 2, x + MCON // 2, y + MCON // 2))

    # wells and implants
    overhang = um(table["nwell_overhang"])
    split = um(table["implant_split"])
    builder.shape("nwell", box(-overhang, um(table["nwell_bottom"]), width + overhang,
                               um(table["nwell_top"])))
    builder.shape("nsdm", box(0, um(table["nsdm_bottom"]), width, split))
    builder.shape("psdm", box(0, split, width, um(table["psdm_top"])))

    # body pins
    corner = rail_half
    builder.shape("nwell_pin", box(0, height - corner, corner, height))
    builder.shape("nwell_label", kdb.Text("VPB", kdb.Trans(corner // 2, height - corner // 2)))
    builder.shape("pwell_pin", box(0, 0, corner, corner))
    builder.shape("pwell_label", kdb.Text("VNB", kdb.Trans(corner // 2, corner // 2)))

    # markers
    layer, datatype = table["areaid_standardc"]
    cell.shapes(builder.layout.layer(layer, datatype)).insert(box(0, 0, width, height))
    builder.shape("boundary", box(0, 0, width, height))

    # npc band of the template, and islands for pads outside it
    npc = builder.index["npc"]
    low, high = (um(value) for value in table["npc_band"])
    band = kdb.Region(box(0, low, width, high))
    islands = kdb.Region(cell.shapes(npc)) - band
    half = NPC_MIN // 2
    region = (band + islands).merged().sized(half).sized(-half).merged()
    region &= kdb.Region(box(0, -1000, width, height + 1000))
    inner = region - kdb.Region(box(NPC_MIN // 2, -1000, width - NPC_MIN // 2, height + 1000))
    if not (inner - band).is_empty():
        raise ValueError(f"{builder.name}: npc off the band within {NPC_MIN // 2} nm of a side")
    cell.shapes(npc).clear()
    cell.shapes(npc).insert(region)

    # signal pins, and their nets' met1 wiring
    for name, shape in builder.pins.items():
        builder.shape("li_pin", shape)
        centre = shape.center()
        builder.shape("li_label", kdb.Text(name, kdb.Trans(centre.x, centre.y)))
    for name, region in builder.met1_pins.items():
        if name not in builder.pins:
            raise ValueError(f"{builder.name}: met1 of {name}, which has no li pin")
        pieces = list(region.merged().each())
        if len(pieces) != 1:
            raise ValueError(f"{builder.name}: met1 of {name} is in {len(pieces)} pieces, "
                             f"and one label marks one")
        cell.shapes(builder.index["met1_pin"]).insert(region)
        part = pieces[0].decompose_trapezoids(kdb.Polygon.TD_htrapezoids)[0]
        inside = part.bbox().center()
        builder.shape("met1_label", kdb.Text(name, kdb.Trans(inside.x, inside.y)))

    # merge each drawn layer
    for name in ("diff", "poly", "li", "met1", "npc"):
        index = builder.index[name]
        merged = kdb.Region(cell.shapes(index)).merged()
        cell.shapes(index).clear()
        cell.shapes(index).insert(merged)

    check_edges(builder)
    return builder


def check_edges(builder):
    """Signal geometry keeps half its spacing from the cell sides."""
    limits = {"diff": 135, "poly": 105, "licon": 85, "li": 85}
    width = builder.width
    rails = kdb.Region(box(-1000, -1000, width + 1000, um(0.085)))
    rails += kdb.Region(box(-1000, um(3.245), width + 1000, um(4.33)))
    for name, limit in limits.items():
        region = kdb.Region(builder.cell.shapes(builder.index[name])) - rails
        for polygon in region.merged().each():
            edges = polygon.bbox()
            if edges.left < limit or edges.right > width - limit:
                raise ValueError(f"{builder.name}: {name} at {edges} is within {limit} nm of a side")
