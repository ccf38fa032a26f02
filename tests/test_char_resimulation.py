# ----------------------------------------------------------------------------
# test_char_resimulation.py  Liberty entries re-simulated at the kit's setting
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from su130.char import search
from su130.char.bench import Bench
from su130.char.cells import Arc, cell
from su130.char.liberty_read import bilinear, read_liberty
from su130.char.measure import ramp
from su130.char.run import CONSTRAINT, FAR, ConstraintBench, arc_point
from su130.char.spice import read_corners

EXTRACTED = Path("build/extracted")
CORNERS   = {corner.name: corner for corner in read_corners()}
PS        = 1e-12
NS        = 1e-9
PF        = 1e-12

# tolerance of a re-simulated entry
SHARE     = 0.05
ABSOLUTE  = 2 * PS

# fine judge runs
FINE_STEP   = 2e-12
FINE_RELTOL = 1e-4
FINE_FLOOR  = 0.1 * PS


def tolerance(value):
    return max(SHARE * abs(value), ABSOLUTE)


def netlist(name):
    path = EXTRACTED / f"{name}.spice"
    assert path.is_file(), f"{path} is missing: run make extract first"
    return path


def library(corner):
    return read_liberty(Path(f"lib/su130__{corner}.lib"))


def group(corner, cell_name, pin, related, timing_type=None):
    groups = library(corner).cell(cell_name).pin(pin).timing(related_pin=related,
                                                             timing_type=timing_type)
    assert len(groups) == 1
    return groups[0]


# ----------------------------------------------------------------------------
# delay arcs
# ----------------------------------------------------------------------------

def test_sdlclkp_clk_rise_at_ff_and_largest_load(kit_start, tmp_path):
    corner, slew_ns, load_pf = CORNERS["ff_n40C_1v95"], 1.0, 0.15
    slew, load = slew_ns * NS, load_pf * PF
    description = cell("su_sdlclkp_1")
    bench = Bench(description, corner, netlist("su_sdlclkp_1"), tmp_path / "run")
    try:
        points = [arc_point(bench, arc, slew, load)["rise"] for arc in description.arcs]
    finally:
        bench.close()
    slowest = max(points, key=lambda point: point["delay"])

    arc = group(corner.name, "su_sdlclkp_1", "GCLK", "CLK")
    delay = bilinear(arc.table("cell_rise"), slew_ns, load_pf) * NS
    transition = bilinear(arc.table("rise_transition"), slew_ns, load_pf) * NS
    assert delay == pytest.approx(slowest["delay"], rel=SHARE)
    assert transition == pytest.approx(slowest["slew"], rel=SHARE)


# S held high since the start, so the stack node of the tristate that it
# disables sits at its DC level when S falls
SETTLED_S = Arc("S", "X", "non_unate", "combinational", {"A0": 1, "A1": 0, "S": 1},
                (("S", 0, "rise"),))


@pytest.mark.parametrize("corner_name", ["tt_025C_1v80", "ss_100C_1v60"])
def test_mux_select_rise_from_a_settled_state(kit_start, tmp_path, corner_name):
    corner, slew_ns, load_pf = CORNERS[corner_name], 0.01, 0.0005
    slew, load = slew_ns * NS, load_pf * PF
    bench = Bench(cell("su_mux2_1"), corner, netlist("su_mux2_1"), tmp_path / "run")
    try:
        measured = arc_point(bench, SETTLED_S, slew, load)["rise"]["delay"]
    finally:
        bench.close()
    arc = group(corner_name, "su_mux2_1", "X", "S")
    table = bilinear(arc.table("cell_rise"), slew_ns, load_pf) * NS
    assert abs(table - measured) <= tolerance(measured), \
        f"table {table / PS:.1f} ps, settled run {measured / PS:.1f} ps"


# ----------------------------------------------------------------------------
# constraints by the characteriser's own judges at a fine step
# ----------------------------------------------------------------------------

# cell, constraint index, kind, pin edge, corner, data and clock slew (ns)
ENTRIES = [
    ("su_dlxtp_1", 0, "hold", "rise", "tt_025C_1v80", 1.0, 1.0),
    ("su_dlxtp_1", 0, "setup", "rise", "ff_n40C_1v95", 0.1, 0.1),
    ("su_dlrtp_1", 0, "setup", "fall", "ff_n40C_1v95", 1.0, 1.0),
    ("su_dlrtp_1", 1, "recovery", "rise", "ff_n40C_1v95", 1.0, 0.01),
]


def fine_boundary(description, index, kind, edge, corner, data_slew, clock_slew, guess, folder):
    """Least working offset of one constraint, by the characteriser's judge
    at FINE_STEP and FINE_RELTOL, bisected to FINE_FLOOR."""
    bench = Bench(description, corner, netlist(description.name), folder)
    try:
        judge = ConstraintBench(bench, description.constraints[index])
        judge.step, judge.reltol = FINE_STEP, FINE_RELTOL
        works = judge.works(kind, 1 if edge == "rise" else 0, data_slew, clock_slew)
        limit = FAR + 2 * ramp(max(CONSTRAINT))
        value, _ = search.boundary(works, guess, 1 * PS, limit, relative=0.0, floor=FINE_FLOOR)
    finally:
        bench.close()
    return value


@pytest.mark.parametrize("entry", ENTRIES, ids=lambda entry: "-".join(map(str, entry[:5])))
def test_constraint_entry_at_a_fine_step(kit_start, tmp_path, entry):
    cell_name, index, kind, edge, corner_name, data_slew, clock_slew = entry
    description = cell(cell_name)
    constraint = description.constraints[index]
    timing_type = f"{kind}_{'rising' if constraint.edge == 'rise' else 'falling'}"
    table = group(corner_name, cell_name, constraint.pin, constraint.related, timing_type)
    value = bilinear(table.table(f"{edge}_constraint"), data_slew, clock_slew) * NS

    measured = fine_boundary(description, index, kind, edge, CORNERS[corner_name],
                             data_slew * NS, clock_slew * NS, value, tmp_path / "run")
    assert abs(value - measured) <= tolerance(measured), \
        f"table {value / PS:.2f} ps, fine run {measured / PS:.2f} ps"
