# ----------------------------------------------------------------------------
# template.py  hs row template read from the platform
# ----------------------------------------------------------------------------

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT  = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK       = os.environ.get("PDK", "sky130A")

PLATFORM  = FLOW_HOME / "platforms" / "sky130hs"
TECH_LEF  = PLATFORM / "lef" / "sky130_fd_sc_hs.tlef"
CELL_LEF  = PLATFORM / "lef" / "sky130_fd_sc_hs_merged.lef"
CELL_GDS  = PLATFORM / "gds" / "sky130_fd_sc_hs.gds"
TRACKS    = PLATFORM / "make_tracks.tcl"
TAPCELL   = PLATFORM / "tapcell.tcl"
CONFIG    = PLATFORM / "config.mk"
LAYERS    = PDK_ROOT / PDK / "libs.tech" / "klayout" / "tech" / f"{PDK}.lyp"

LOGIC_CELL = "sky130_fd_sc_hs__inv_1"
GRID       = 0.005


class TemplateError(Exception):
    pass


@dataclass(frozen=True)
class Entry:
    value: object
    source: str


# ----------------------------------------------------------------------------
# file readers
# ----------------------------------------------------------------------------

def _text(path):
    path = Path(path)
    if not path.is_file():
        raise TemplateError(f"{path}: file not found")
    return path.read_text()


def _number(text, path, what):
    try:
        return float(text)
    except (TypeError, ValueError):
        raise TemplateError(f"{path}: {what} is not a number ({text!r})") from None


def _block(text, path, keyword, name):
    match = re.search(rf"^\s*{keyword}\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$",
                      text, re.M | re.S)
    if match is None:
        raise TemplateError(f"{path}: no {keyword} {name}")
    return match.group(1)


def _statement(block, path, keyword, count, where):
    match = re.search(rf"^\s*{keyword}\s+([^;]*);", block, re.M)
    if match is None:
        raise TemplateError(f"{path}: {where} has no {keyword}")
    words = match.group(1).split()
    if len(words) != count:
        raise TemplateError(f"{path}: {where} {keyword} is garbled ({match.group(1).strip()!r})")
    return words


def _rects(block, path, where):
    rects = []
    for match in re.finditer(r"^\s*RECT\s+([^;]*);", block, re.M):
        words = match.group(1).split()
        if len(words) != 4:
            raise TemplateError(f"{path}: {where} has a garbled RECT")
        rects.append(tuple(_number(word, path, f"{where} RECT") for word in words))
    if not rects:
        raise TemplateError(f"{path}: {where} has no RECT")
    return rects


def _layer_rects(block, path, where, layer):
    rects = []
    for part in re.split(r"^\s*LAYER\s+", block, flags=re.M)[1:]:
        name, _, body = part.partition(";")
        if name.strip() == layer:
            rects += _rects(body, path, f"{where} {layer}")
    if not rects:
        raise TemplateError(f"{path}: {where} has no {layer} shape")
    return rects


def _round(value):
    steps = value / GRID
    if abs(steps - round(steps)) > 1e-6:
        raise TemplateError(f"{value} um is off the {GRID} um grid")
    return round(round(steps) * GRID, 3)


# ----------------------------------------------------------------------------
# technology LEF and track script
# ----------------------------------------------------------------------------

def _technology(table, tech_lef, tracks):
    text = _text(tech_lef)
    site = _block(text, tech_lef, "SITE", "unit")
    width, by, height = _statement(site, tech_lef, "SIZE", 3, "SITE unit")
    if by != "BY":
        raise TemplateError(f"{tech_lef}: SITE unit SIZE is garbled")
    source = "technology LEF, SITE unit"
    table["site_name"]   = Entry("unit", source)
    table["site_width"]  = Entry(_number(width, tech_lef, "site width"), source)
    table["site_height"] = Entry(_number(height, tech_lef, "site height"), source)

    for layer in ("li1", "met1"):
        block = _block(text, tech_lef, "LAYER", layer)
        pitch = _statement(block, tech_lef, "PITCH", 1, f"LAYER {layer}")[0]
        table[f"{layer}_pitch"] = Entry(_number(pitch, tech_lef, f"{layer} pitch"),
                                        f"technology LEF, LAYER {layer} PITCH")
        direction = _statement(block, tech_lef, "DIRECTION", 1, f"LAYER {layer}")[0]
        table[f"{layer}_direction"] = Entry(direction.lower(),
                                            f"technology LEF, LAYER {layer} DIRECTION")
    li1 = _block(text, tech_lef, "LAYER", "li1")
    table["li1_width"] = Entry(_number(_statement(li1, tech_lef, "WIDTH", 1, "LAYER li1")[0],
                                       tech_lef, "li1 width"),
                               "technology LEF, LAYER li1 WIDTH")
    mcon = _block(text, tech_lef, "LAYER", "mcon")
    table["mcon_width"] = Entry(_number(_statement(mcon, tech_lef, "WIDTH", 1, "LAYER mcon")[0],
                                        tech_lef, "mcon width"),
                                "technology LEF, LAYER mcon WIDTH")

    script = _text(tracks)
    for layer, key, axis in (("li1", "li1_offset", "x"), ("met1", "met1_offset", "y")):
        match = re.search(rf"^\s*make_tracks\s+{layer}\s+(.*)$", script, re.M)
        if match is None:
            raise TemplateError(f"{tracks}: no make_tracks for {layer}")
        option = re.search(rf"-{axis}_offset\s+(\S+)", match.group(1))
        if option is None:
            raise TemplateError(f"{tracks}: make_tracks {layer} has no -{axis}_offset")
        table[key] = Entry(_number(option.group(1), tracks, f"{layer} offset"),
                           f"platform track script, {layer} -{axis}_offset")


# ----------------------------------------------------------------------------
# merged LEF of the logic cell
# ----------------------------------------------------------------------------

def _cell_views(table, cell_lef):
    text = _text(cell_lef)
    macro = _block(text, cell_lef, "MACRO", LOGIC_CELL)
    where = f"MACRO {LOGIC_CELL}"

    rails = {}
    for pin in ("VGND", "VPWR"):
        rect = _layer_rects(_block(macro, cell_lef, "PIN", pin), cell_lef, f"{where} PIN {pin}", "met1")[0]
        rails[pin] = (rect[1], rect[3])
    widths = {_round(top - bottom) for bottom, top in rails.values()}
    if len(widths) != 1:
        raise TemplateError(f"{cell_lef}: {where} rails differ in width {sorted(widths)}")
    table["met1_rail_width"] = Entry(widths.pop(), f"merged LEF, {where} VGND and VPWR ports")
    table["met1_rail_centres"] = Entry(tuple(_round((bottom + top) / 2) for bottom, top in
                                             (rails["VGND"], rails["VPWR"])),
                                       f"merged LEF, {where} VGND and VPWR ports")

    obs_match = re.search(r"^\s*OBS\s*$(.*?)^\s*END\s*$", macro, re.M | re.S)
    if obs_match is None:
        raise TemplateError(f"{cell_lef}: {where} has no OBS")
    li_rails = [rect for rect in _layer_rects(obs_match.group(1), cell_lef, f"{where} OBS", "li1")
                if abs(rect[1] + rect[3]) < GRID]
    if not li_rails:
        raise TemplateError(f"{cell_lef}: {where} OBS has no li1 rail on y = 0")
    table["li1_rail_width"] = Entry(_round(li_rails[0][3] - li_rails[0][1]),
                                    f"merged LEF, {where} OBS li1")

    layers = set()
    for name in ("A", "Y"):
        pin = _block(macro, cell_lef, "PIN", name)
        layers |= set(re.findall(r"^\s*LAYER\s+(\S+)\s*;", pin, re.M))
    if len(layers) != 1:
        raise TemplateError(f"{cell_lef}: {where} signal pins are on {sorted(layers)}")
    table["pin_layer"] = Entry(layers.pop(), f"merged LEF, {where} PIN A and Y")


# ----------------------------------------------------------------------------
# platform GDS, read only
# ----------------------------------------------------------------------------

def _gds_boxes(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    region = kdb.Region(cell.begin_shapes_rec(index)).merged()
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]


def _well_and_implants(table, cell_gds, tap_cell):
    path = Path(cell_gds)
    if not path.is_file():
        raise TemplateError(f"{path}: file not found")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise TemplateError(f"{path}: unreadable GDS ({error})") from None

    wells = {}
    for name in (LOGIC_CELL, tap_cell):
        cell = layout.cell(name)
        if cell is None:
            raise TemplateError(f"{path}: no cell {name}")
        boxes = _gds_boxes(layout, cell, 64, 20)
        if len(boxes) != 1:
            raise TemplateError(f"{path}: {name} has {len(boxes)} n-well shapes, not one")
        boundary = _gds_boxes(layout, cell, 236, 0)
        if len(boundary) != 1:
            raise TemplateError(f"{path}: {name} has no single boundary (236/0)")
        box, edge = boxes[0], boundary[0]
        wells[name] = (_round(box.bottom), _round(box.top),
                       _round(edge.left - box.left), _round(box.right - edge.right))
    if len(set(wells.values())) != 1:
        raise TemplateError(f"{path}: n-well differs between {LOGIC_CELL} and {tap_cell}: {wells}")
    bottom, top, left, right = wells[LOGIC_CELL]
    if left != right:
        raise TemplateError(f"{path}: n-well overhang differs on the two sides")
    source = f"platform GDS, {LOGIC_CELL} and {tap_cell} n-well (64/20)"
    table["nwell_bottom"]   = Entry(bottom, source)
    table["nwell_top"]      = Entry(top, source)
    table["nwell_overhang"] = Entry(left, source)

    cell = layout.cell(LOGIC_CELL)
    nsdm = _gds_boxes(layout, cell, 93, 44)
    psdm = _gds_boxes(layout, cell, 94, 20)
    if len(nsdm) != 1 or len(psdm) != 1:
        raise TemplateError(f"{path}: {LOGIC_CELL} implants are not one nsdm and one psdm shape")
    if _round(nsdm[0].top) != _round(psdm[0].bottom):
        raise TemplateError(f"{path}: {LOGIC_CELL} nsdm and psdm do not meet")
    source = f"platform GDS, {LOGIC_CELL} nsdm (93/44) and psdm (94/20)"
    table["implant_split"] = Entry(_round(nsdm[0].top), source)
    table["nsdm_bottom"]   = Entry(_round(nsdm[0].bottom), source)
    table["psdm_top"]      = Entry(_round(psdm[0].top), source)

    bands = _gds_boxes(layout, cell, 95, 20)
    if len(bands) != 1 or _round(bands[0].left) != 0 or _round(bands[0].right) != _round(
            _gds_boxes(layout, cell, 236, 0)[0].right):
        raise TemplateError(f"{path}: {LOGIC_CELL} npc is not one band across the cell")
    table["npc_band"] = Entry((_round(bands[0].bottom), _round(bands[0].top)),
                              f"platform GDS, {LOGIC_CELL} npc (95/20)")

    mcons = sorted(_round(box.center().x) for box in _gds_boxes(layout, cell, 67, 44)
                   if abs(box.center().y) < GRID)
    steps = {_round(b - a) for a, b in zip(mcons, mcons[1:])}
    if len(mcons) < 2 or len(steps) != 1:
        raise TemplateError(f"{path}: {LOGIC_CELL} rail mcons are not on one pitch")
    source = f"platform GDS, {LOGIC_CELL} mcon (67/44) on the VGND rail"
    table["mcon_rail_pitch"]  = Entry(steps.pop(), source)
    table["mcon_rail_offset"] = Entry(mcons[0], source)


# ----------------------------------------------------------------------------
# kit layer table and platform scripts
# ----------------------------------------------------------------------------

def _kit_and_flow(table, layers, tapcell, config):
    text = _text(layers)
    match = re.search(r"<name>\s*areaid\.standardc\s*-\s*(\d+)/(\d+)\s*</name>", text)
    if match is None:
        raise TemplateError(f"{layers}: no areaid.standardc layer")
    table["areaid_standardc"] = Entry((int(match.group(1)), int(match.group(2))),
                                      "kit layer table, areaid.standardc")

    script = _text(tapcell)
    match = re.search(r"-distance\s+(\S+)", script)
    if match is None:
        raise TemplateError(f"{tapcell}: no -distance")
    table["tap_distance"] = Entry(_number(match.group(1), tapcell, "tap distance"),
                                  "platform tapcell script, -distance")

    text = _text(config)
    match = re.search(r"^\s*export\s+TAP_CELL_NAME\s*\??=\s*(\S+)\s*$", text, re.M)
    if match is None:
        raise TemplateError(f"{config}: no TAP_CELL_NAME")
    table["tap_cell"] = Entry(match.group(1), "platform configuration, TAP_CELL_NAME")
    match = re.search(r"^\s*export\s+FILL_CELLS\s*\??=\s*(.+)$", text, re.M)
    if match is None or not match.group(1).split():
        raise TemplateError(f"{config}: no FILL_CELLS")
    table["fill_cells"] = Entry(tuple(match.group(1).split()), "platform configuration, FILL_CELLS")


# ----------------------------------------------------------------------------
# template table
# ----------------------------------------------------------------------------

def read_template(tech_lef=TECH_LEF, cell_lef=CELL_LEF, cell_gds=CELL_GDS, tracks=TRACKS,
                  tapcell=TAPCELL, config=CONFIG, layers=LAYERS):
    table = {}
    _technology(table, tech_lef, tracks)
    _cell_views(table, cell_lef)
    _kit_and_flow(table, layers, tapcell, config)
    _well_and_implants(table, cell_gds, table["tap_cell"].value)
    return table


_cache = None


def template():
    global _cache
    if _cache is None:
        _cache = {key: entry.value for key, entry in read_template().items()}
    return _cache


def main(argv):
    """Print the table, or the bare values of the named entries."""
    table = read_template()
    unknown = [key for key in argv[1:] if key not in table]
    if unknown:
        print(f"template: no entry {', '.join(unknown)}", file=sys.stderr)
        return 2
    for key in argv[1:]:
        value = table[key].value
        print(" ".join(value) if isinstance(value, tuple) else value)
    if len(argv) == 1:
        for key, entry in table.items():
            print(f"{key:20s} {str(entry.value):48s} {entry.source}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
