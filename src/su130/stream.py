# ----------------------------------------------------------------------------
# stream.py  Routed DEF and cell GDS merged into one GDS
# ----------------------------------------------------------------------------

import os
import re
import sys
import tempfile
from pathlib import Path

import klayout.db as kdb

from su130.template import CELL_GDS, CELL_LEF, PLATFORM, TECH_LEF

LYT = PLATFORM / "sky130hs.lyt"

# routing metals whose DEF pins the reader leaves on the pin purpose only
METALS = {"li1": (67, 20, 16), "met1": (68, 20, 16), "met2": (69, 20, 16),
          "met3": (70, 20, 16), "met4": (71, 20, 16), "met5": (72, 20, 16)}


PURPOSES = {
    "produce_routing":             True,
    "routing_suffix":              ".drawing",
    "produce_special_routing":     True,
    "special_routing_suffix":      ".drawing",
    "produce_via_geometry":        True,
    "via_geometry_suffix":         ".drawing",
    "produce_pins":                True,
    "pins_suffix":                 ".pin",
    "produce_labels":              True,
    "labels_suffix":               ".label",
    "produce_cell_outlines":       False,
    "produce_placement_blockages": False,
    "produce_regions":             False,
    "produce_blockages":           False,
    "produce_obstructions":        False,
    "produce_fills":               False,
}


# The die area comes in as an outline purpose that the layer map lacks.
KNOWN_WARNINGS = (re.compile(r"No mapping for purpose 'OUTLINE'"),)


class StreamError(Exception):
    pass


def _read(layout, path, options):
    """Read with KLayout's warnings caught, and return them."""
    with tempfile.TemporaryFile() as sink:
        sys.stdout.flush()
        sys.stderr.flush()
        saved = {stream: os.dup(stream) for stream in (1, 2)}
        for stream in saved:
            os.dup2(sink.fileno(), stream)
        try:
            layout.read(str(path), options)
        finally:
            for stream, copy in saved.items():
                os.dup2(copy, stream)
                os.close(copy)
        sink.seek(0)
        text = sink.read().decode(errors="replace")
    return [line for line in text.splitlines()
            if line.strip() and not any(known.search(line) for known in KNOWN_WARNINGS)]


def _file(path):
    path = Path(path)
    if not path.is_file():
        raise StreamError(f"{path}: file not found")
    return path.resolve()


def _options(lyt, lefs, macros):
    technology = kdb.Technology()
    technology.load(str(_file(lyt)))
    options = technology.load_layout_options
    config = options.lefdef_config
    if config.layer_map.to_string().count(":") < len(METALS):
        raise StreamError(f"{lyt}: no LEF/DEF layer map")

    # Only the layer map is taken from the technology file. Its purpose
    # suffixes are not read by this KLayout, and its LEF paths count from
    # the DEF's folder, so both are set here and unmapped layers are dropped.
    config.create_other_layers = False
    config.read_lef_with_def = False
    config.paths_relative_to_cwd = True
    config.lef_files = [str(_file(lef)) for lef in lefs]
    config.macro_resolution_mode = 2
    config.macro_layouts = macros
    for name, value in PURPOSES.items():
        setattr(config, name, value)
    options.lefdef_config = config
    return options


def stream(def_path, top, lefs, gds_files, out, lyt=LYT):
    """Write the GDS of the routed block top, with every cell from gds_files."""
    macros = []
    for gds in gds_files:
        layout = kdb.Layout()
        try:
            layout.read(str(_file(gds)))
        except RuntimeError as error:
            raise StreamError(f"{gds}: unreadable GDS ({error})") from None
        macros.append(layout)

    routed = kdb.Layout()
    try:
        warnings = _read(routed, _file(def_path), _options(lyt, lefs, macros))
    except RuntimeError as error:
        raise StreamError(f"{def_path}: unreadable DEF ({error})") from None
    if warnings:
        raise StreamError(f"{def_path}: " + "; ".join(warnings))
    if not routed.has_cell(top):
        raise StreamError(f"{def_path}: no design {top}")

    # top cell and what it uses, in a fresh layout
    result = kdb.Layout()
    result.dbu = routed.dbu
    cell = result.create_cell(top)
    cell.copy_tree(routed.cell(top))

    empty = sorted(child.name for child in result.each_cell()
                   if child.cell_index() != cell.cell_index() and child.is_empty())
    if empty:
        raise StreamError(f"{top}: no layout for {', '.join(empty)}")
    vias = [child for child in result.each_cell() if child.name.startswith("VIA_")]
    if not vias:
        raise StreamError(f"{top}: the routing has no vias, so the via definitions were lost")

    # top-level pins on the drawing purpose as well
    pins = 0
    for drawing, purpose in ((result.layer(number, draw), result.layer(number, pin))
                             for number, draw, pin in METALS.values()):
        shapes = kdb.Region(cell.shapes(purpose))
        pins += shapes.count()
        cell.shapes(drawing).insert(shapes)
    if pins == 0:
        raise StreamError(f"{top}: no pin shapes on any metal")

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    result.write(str(out))
    return result


def main(argv):
    if len(argv) < 5:
        print("usage: python -m su130.stream DEF TOP OUT.gds LEF... -- GDS...", file=sys.stderr)
        return 2
    def_path, top, out = argv[1:4]
    rest = argv[4:]
    if "--" not in rest:
        print("stream: LEF and GDS lists must be parted by --", file=sys.stderr)
        return 2
    split = rest.index("--")
    lefs = [str(TECH_LEF), str(CELL_LEF), *rest[:split]]
    gds_files = [str(CELL_GDS), *rest[split + 1:]]
    try:
        layout = stream(def_path, top, lefs, gds_files, out)
    except StreamError as error:
        print(f"stream: {error}", file=sys.stderr)
        return 1
    cell = layout.cell(top)
    print(f"stream: {top} with {cell.child_instances()} instances and "
          f"{sum(1 for _ in cell.each_child_cell())} cells to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
