# ----------------------------------------------------------------------------
# kit.py  Kit Liberty and LEF figures at one point
# ----------------------------------------------------------------------------

import re
from pathlib import Path

from su130.char.liberty_read import LibertyError, _Parser

NS = 1e-9
PF = 1e-12
PJ = 1e-12
NW = 1e-9

CELL_HEAD = re.compile(r'\bcell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)\s*\{')
BRACES    = re.compile(r'/\*.*?\*/|"(?:[^"\\\n]|\\.)*"|[{}]', re.S)
DRIVE     = re.compile(r"^(?P<base>.+)_(?P<drive>\d+)$")

# timing types that are checks, not delay arcs
CHECKS = ("setup_", "hold_", "recovery_", "removal_", "skew_", "min_pulse", "nochange_",
          "non_seq_")


class KitError(Exception):
    pass


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

def _closing(text, opening, path):
    """Index after the brace that closes the one at `opening`."""
    depth = 0
    for match in BRACES.finditer(text, opening):
        token = match.group()
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            if depth == 0:
                return match.end()
    raise LibertyError(f"{path}: cell group opened at offset {opening} is not closed")


def read_cells(path, names):
    """Library group of a Liberty file holding only the named cells. The
    other cells are blanked out line for line before parsing, so that a
    72 MB kit Liberty reads in seconds and messages keep their line numbers."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: no such Liberty file")
    text = path.read_text(encoding="utf-8", errors="replace")
    heads = list(CELL_HEAD.finditer(text))
    if not heads:
        raise KitError(f"{path}: no cell group")
    wanted = set(names)
    pieces = [text[:heads[0].start()]]
    end = heads[0].start()
    for number, head in enumerate(heads):
        if number + 1 < len(heads):
            end = heads[number + 1].start()
        else:
            end = _closing(text, head.end() - 1, path)
        chunk = text[head.start():end]
        pieces.append(chunk if head.group(1) in wanted else "\n" * chunk.count("\n"))
    pieces.append(text[end:])
    found = {head.group(1) for head in heads}
    missing = sorted(wanted - found)
    if missing:
        raise KitError(f"{path}: no cell {', '.join(missing)}")
    try:
        return _Parser("".join(pieces), str(path)).library()
    except LibertyError as error:
        raise KitError(str(error)) from None


def at_point(group, name, point):
    """Value of a table of `group` at named axis values (template variables,
    in Liberty units), interpolated bilinearly inside the grid."""
    try:
        table = group.table(name)
    except LibertyError as error:
        raise KitError(str(error)) from None
    if len(table.variables) != table.dimensions:
        raise KitError(f"{table.where}: {name} has {table.dimensions} indices and template "
                       f"variables {table.variables}")
    try:
        axes = [point[variable] for variable in table.variables]
    except KeyError as missing:
        raise KitError(f"{table.where}: {name} is indexed by {missing}, which the point "
                       f"does not give") from None
    try:
        return table.at(*axes)
    except LibertyError as error:
        raise KitError(str(error)) from None


def slowest(candidates):
    """Index of the largest delay among (delay, ...) tuples."""
    if not candidates:
        raise KitError("no timing group to pick from")
    return max(range(len(candidates)), key=lambda k: candidates[k][0])


def largest(values):
    values = [value for value in values if value is not None]
    return max(values) if values else None


def pin_energy(library, cell, pin, edge, slew):
    """Internal energy of an input pin's edge, the largest of its internal
    power groups, or zero where it has none."""
    try:
        groups = library.cell(cell).pin(pin).children("internal_power")
    except LibertyError as error:
        raise KitError(str(error)) from None
    point = {"input_transition_time": slew / NS, "input_net_transition": slew / NS}
    return largest(at_point(group, f"{edge}_power", point) * PJ for group in groups
                   if group.children(f"{edge}_power")) or 0.0


def arc(library, cell, pin, output, slew, load, vdd, input_edges):
    """Delay, transition and energy of the arc from `pin` to `output` at
    one slew (s) and load (F), per output edge. Of several timing groups
    (`when` states or timing types) the slowest is taken for each edge, and
    the largest energy of the internal power groups.

    The kit's internal power of an edge is its supply energy less half the
    load's C V^2, and the input pin's own internal power is counted on every
    edge of the pin. The energy returned is the project's: the output's and
    the input edge's (`input_edges[output edge]`) internal power, less half
    the load's C V^2 on a rising output and plus it on a falling one."""
    try:
        out = library.cell(cell).pin(output)
    except LibertyError as error:
        raise KitError(str(error)) from None
    groups = [group for group in out.timing(related_pin=pin)
              if not group.attribute("timing_type", "combinational").startswith(CHECKS)]
    if not groups:
        raise KitError(f"{cell}: no timing arc from {pin} to {output}")
    point = {"input_net_transition": slew / NS, "total_output_net_capacitance": load / PF,
             "input_transition_time": slew / NS}
    powers = [group for group in out.children("internal_power")
              if pin in group.attribute("related_pin", "").split()]
    half = load * vdd ** 2 / 2
    figures = {}
    for edge in ("rise", "fall"):
        candidates = [(at_point(group, f"cell_{edge}", point) * NS, group) for group in groups
                      if group.children(f"cell_{edge}")]
        if not candidates:
            continue
        delay, group = candidates[slowest(candidates)]
        slew_out = at_point(group, f"{edge}_transition", point) * NS
        energy = largest(at_point(power, f"{edge}_power", point) * PJ for power in powers
                         if power.children(f"{edge}_power"))
        if energy is not None:
            if edge not in input_edges:
                raise KitError(f"{cell}: no input edge of {pin} given for the {edge} of {output}")
            energy += pin_energy(library, cell, pin, input_edges[edge], slew)
            energy += -half if edge == "rise" else half
        figures[edge] = {"delay": delay, "slew": slew_out, "energy": energy}
    if not figures:
        raise KitError(f"{cell}: the arc from {pin} to {output} has no cell_rise or cell_fall")
    return figures


def capacitance(library, cell, pin):
    try:
        return library.cell(cell).pin(pin).number("capacitance") * PF
    except LibertyError as error:
        raise KitError(str(error)) from None


def leakage(library, cell):
    """Mean of the leakage of the `when` states, or the cell's leakage
    where it lists none."""
    try:
        group = library.cell(cell)
        states = [state.number("value") for state in group.children("leakage_power")
                  if state.attribute("when") is not None]
        if states:
            return sum(states) / len(states) * NW
        return group.number("cell_leakage_power") * NW
    except LibertyError as error:
        raise KitError(str(error)) from None


def constraint(library, cell, pin, related, kind, clock_edge, data_edge, slew):
    """Setup, hold, recovery or removal of `pin` to the `clock_edge` of
    `related`, for the `data_edge` of the pin, at one slew on both pins. Of
    several groups (`when` states) the largest is taken."""
    timing_type = f"{kind}_{'rising' if clock_edge == 'rise' else 'falling'}"
    try:
        groups = library.cell(cell).pin(pin).timing(related_pin=related, timing_type=timing_type)
    except LibertyError as error:
        raise KitError(str(error)) from None
    groups = [group for group in groups if group.children(f"{data_edge}_constraint")]
    if not groups:
        raise KitError(f"{cell}: no {timing_type} {data_edge}_constraint of {pin} to {related}")
    point = {"constrained_pin_transition": slew / NS, "related_pin_transition": slew / NS}
    return largest(at_point(group, f"{data_edge}_constraint", point) * NS for group in groups)


# ----------------------------------------------------------------------------
# nearest kit cell
# ----------------------------------------------------------------------------

def split_drive(name):
    match = DRIVE.match(name)
    if not match:
        raise KitError(f"{name}: no drive strength at the end of the name")
    return match.group("base"), int(match.group("drive"))


def nearest(name, kit_cells, prefix):
    """Kit cell of the same function whose drive is nearest to the cell's,
    the weaker of two at the same distance."""
    base, drive = split_drive(name.removeprefix("su_"))
    candidates = []
    for kit_cell in kit_cells:
        if not kit_cell.startswith(prefix):
            continue
        match = DRIVE.match(kit_cell[len(prefix):])
        if match and match.group("base") == base:
            candidates.append((abs(int(match.group("drive")) - drive), int(match.group("drive")),
                               kit_cell))
    if not candidates:
        raise KitError(f"{name}: no {prefix}{base} cell in the kit")
    return min(candidates)[2]


def liberty_cells(path):
    """Names of every cell group of a Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: no such Liberty file")
    return [match.group(1) for match in CELL_HEAD.finditer(path.read_text(errors="replace"))]


# ----------------------------------------------------------------------------
# LEF
# ----------------------------------------------------------------------------

def _block(text, path, keyword, name):
    match = re.search(rf"^\s*{keyword}\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$",
                      text, re.M | re.S)
    if not match:
        raise KitError(f"{path}: no {keyword} {name}")
    return match.group(1)


def _size(body, path, what):
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body, re.M)
    if not match:
        raise KitError(f"{path}: {what} has no SIZE")
    return float(match.group(1)), float(match.group(2))


def footprint(lef, tech_lef, cell):
    """Width in sites, width and height (um) of a cell's LEF macro."""
    lef, tech_lef = Path(lef), Path(tech_lef)
    for path in (lef, tech_lef):
        if not path.is_file():
            raise KitError(f"{path}: no such LEF file")
    text = lef.read_text()
    macro = _block(text, lef, "MACRO", cell)
    width, height = _size(macro, lef, f"MACRO {cell}")
    site = re.search(r"^\s*SITE\s+(\S+)\s*;", macro, re.M)
    if not site:
        raise KitError(f"{lef}: MACRO {cell} has no SITE")
    site_width, site_height = _size(_block(tech_lef.read_text(), tech_lef, "SITE", site.group(1)),
                                    tech_lef, f"SITE {site.group(1)}")
    sites = width / site_width
    if abs(sites - round(sites)) > 1e-6 or abs(height - site_height) > 1e-6:
        raise KitError(f"{lef}: MACRO {cell} ({width} by {height}) is not a whole number of "
                       f"sites {site.group(1)} ({site_width} by {site_height})")
    return {"sites": round(sites), "width": width, "height": height, "area": width * height}
