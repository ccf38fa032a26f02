# ----------------------------------------------------------------------------
# test_char.py  Characteriser search, picks, measures and bad inputs
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import numpy as np
import pytest

from su130.char import run, search, tables
from su130.char.cells import Pulse, cell, evaluate
from su130.char.liberty import LibertyWriteError, cell_area, number, write_library
from su130.char.measure import MeasureError, crossing, edge, integral, pwl, within_rail
from su130.char.search import SearchError, boundary, done
from su130.char.spice import (Corner, Session, SimulationError, kit_settings, model_lines,
                               read_corners, read_ports, read_wrdata)

CASES = Path(__file__).parent / "cases" / "char"
PS    = 1e-12
TT    = Corner("tt_025C_1v80", "tt", 1.8, 25)


# ----------------------------------------------------------------------------
# bisection
# ----------------------------------------------------------------------------

def test_done_relative_limit():
    assert done(90.5 * PS, 100 * PS)
    assert not done(89.5 * PS, 100 * PS)


def test_done_floor():
    assert done(-0.049 * PS, 0.0)
    assert not done(-0.051 * PS, 0.0)


@pytest.mark.parametrize("edge_ps", [123.0, -47.0, 0.02, 310.0])
def test_boundary_reports_working_end(edge_ps):
    value, trials = boundary(lambda x: x >= edge_ps * PS, 50 * PS, 5 * PS, 3e-9)
    assert value >= edge_ps * PS
    assert value - edge_ps * PS <= max(0.1 * abs(value), 0.05 * PS)
    assert trials < 30


def test_boundary_warm_start_is_short():
    value, trials = boundary(lambda x: x >= 200 * PS, 205 * PS, 0.09 * 205 * PS, 3e-9)
    assert trials == 2
    assert value == pytest.approx(205 * PS)


def test_boundary_never_works():
    with pytest.raises(SearchError, match="no working end"):
        boundary(lambda x: False, 50 * PS, 5 * PS, 3e-9)


def test_boundary_always_works():
    with pytest.raises(SearchError, match="no failing end"):
        boundary(lambda x: True, 50 * PS, 5 * PS, 3e-9)


def test_boundary_bad_step():
    with pytest.raises(SearchError, match="not positive"):
        boundary(lambda x: x > 0, 50 * PS, 0.0, 3e-9)


def test_warm_guess_plane():
    values = [[10 * PS, 20 * PS, None], [15 * PS, None, None], [None] * 3]
    guess, step = run.warm_guess(values, 1, 1)
    assert guess == pytest.approx(25 * PS)
    assert step == 0.0


# ----------------------------------------------------------------------------
# worst picks
# ----------------------------------------------------------------------------

SLOW = {"delay": 120 * PS, "slew": 40 * PS, "energy": 1e-15}
FAST = {"delay": 100 * PS, "slew": 60 * PS, "energy": 2e-15}


@pytest.mark.parametrize("order", [(SLOW, FAST), (FAST, SLOW)])
def test_slowest_side_state(order):
    assert tables.slowest(list(order)) is SLOW


@pytest.mark.parametrize("values", [(160 * PS, 150 * PS), (150 * PS, 160 * PS)])
def test_worst_of_two(values):
    assert tables.worst(values) == 160 * PS


def test_worst_of_nothing():
    with pytest.raises(tables.TableError):
        tables.worst([])


@pytest.mark.parametrize("slow_first", [True, False])
def test_arc_tables_take_slowest_state(monkeypatch, slow_first):
    arcs = cell("su_sdlclkp_1").arcs[:2]
    slow_arc = arcs[0] if slow_first else arcs[1]

    def point(bench, arc, slew, load):
        figures = SLOW if arc is slow_arc else FAST
        return {"rise": figures, "fall": figures}

    monkeypatch.setattr(run, "arc_point", point)
    points = run.arc_tables(None, arcs, [0.1e-9], [1e-15])
    assert points[(0.1e-9, 1e-15)]["rise"] is SLOW


# ----------------------------------------------------------------------------
# sharp bends
# ----------------------------------------------------------------------------

def test_no_bend_on_a_line():
    axis = [1.0, 2.0, 4.0, 8.0]
    assert tables.bend([3.0 * x + 1 for x in axis], axis) == []


def test_bend_just_past_limit():
    axis = [0.0, 1.0, 2.0]
    assert tables.bend([0.0, 1.0 * (1 - 0.16), 2.0], axis) == [1]
    assert tables.bend([0.0, 1.0 * (1 - 0.14), 2.0], axis) == []


def test_bends_add_points_up_to_limit():
    slews, loads = [1.0, 2.0, 4.0, 8.0], [1.0, 2.0, 4.0, 8.0]
    kinked = [[1.0, 1.0, 10.0, 20.0] for _ in slews]
    grid = {name: kinked for name in tables.BENT}
    added = tables.bends(grid, slews, loads)
    assert all(axis == 1 for axis, _ in added)
    assert 0 < len(added) <= tables.MAX_ADDED
    assert tables.bends(grid, slews, loads, {1: tables.MAX_ADDED}) == []


# ----------------------------------------------------------------------------
# waveform measures
# ----------------------------------------------------------------------------

def ramp_wave(start=1e-9, length=100e-12, vdd=1.8, rising=True):
    time = np.linspace(0, 3e-9, 3001)
    share = np.clip((time - start) / length, 0, 1)
    return time, vdd * (share if rising else 1 - share)


def test_edge_of_a_ramp():
    time, values = ramp_wave()
    middle, slew = edge(time, values, 1.8, True, 0.5e-9)
    assert middle == pytest.approx(1.05e-9, abs=1e-15)
    assert slew == pytest.approx(60e-12, abs=1e-15)


def test_edge_wrong_direction():
    time, values = ramp_wave(rising=False)
    with pytest.raises(MeasureError, match="no rise"):
        crossing(time, values, 0.9, True)


def test_within_rail_just_past_band():
    time = np.linspace(0, 1e-9, 11)
    assert within_rail(time, np.full(11, 0.9 * 1.8 + 1e-6), 1.8, True, 0, 1e-9)
    assert not within_rail(time, np.full(11, 0.9 * 1.8 - 1e-6), 1.8, True, 0, 1e-9)
    assert within_rail(time, np.full(11, 0.18 - 1e-6), 1.8, False, 0, 1e-9)
    assert not within_rail(time, np.full(11, 0.18 + 1e-6), 1.8, False, 0, 1e-9)


def test_integral_of_a_ramp():
    time, values = ramp_wave()
    assert integral(time, values, 0, 2e-9) == pytest.approx(1.8 * (1e-9 - 50e-12), rel=1e-6)


def test_pwl_overlap_raises():
    with pytest.raises(MeasureError, match="overlaps"):
        pwl(0, [(1e-9, 1e-9, True), (1.5e-9, 1e-9, False)], 1.8, 5e-9)


def test_pwl_edge_that_changes_nothing():
    with pytest.raises(MeasureError, match="does not change"):
        pwl(1, [(1e-9, 0.1e-9, True)], 1.8, 5e-9)


# ----------------------------------------------------------------------------
# functions and cells
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("expression, levels, value", [
    ("(GATE|SCE)", {"GATE": 0, "SCE": 1}, 1),
    ("(GATE|SCE)", {"GATE": 0, "SCE": 0}, 0),
    ("!CLK", {"CLK": 1}, 0),
    ("(CLK&IQ)", {"CLK": 1, "IQ": 1}, 1),
    ("!(A&B)|C", {"A": 1, "B": 1, "C": 0}, 0),
    ("1", {}, 1),
    ("0", {}, 0),
    ("!0&A", {"A": 1}, 1),
    ("(A0&!S) | (A1&S)", {"A0": 0, "A1": 1, "S": 1}, 1),
    ("(A0&!S) | (A1&S)", {"A0": 0, "A1": 1, "S": 0}, 0),
])
def test_evaluate(expression, levels, value):
    assert evaluate(expression, levels) == value


@pytest.mark.parametrize("expression", ["(A", "A)", "A&", "B", "2"])
def test_evaluate_garbled(expression):
    with pytest.raises(ValueError):
        evaluate(expression, {"A": 1})


def test_unknown_cell():
    with pytest.raises(KeyError):
        cell("nokit_inv_1")


# ----------------------------------------------------------------------------
# inputs: corners, netlists and ngspice output
# ----------------------------------------------------------------------------

def test_corners_of_the_specification():
    names = [corner.name for corner in read_corners()]
    assert names == ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"]


def test_corners_missing_file(tmp_path):
    with pytest.raises(SimulationError, match="no such file"):
        read_corners(tmp_path / "none.toml")


def test_missing_netlist(tmp_path):
    with pytest.raises(SimulationError, match="no extracted netlist"):
        run.characterise(cell("su_inv_1"), TT, tmp_path / "su_inv_1.spice", tmp_path / "run")


def test_netlist_without_the_cell():
    with pytest.raises(SimulationError, match="no subcircuit"):
        read_ports(CASES / "other_cell.spice", "su_inv_1")


@pytest.mark.parametrize("case, message", [
    ("garbled_tran.txt", "unreadable number"),
    ("truncated_tran.txt", "truncated"),
    ("short_row_tran.txt", "columns"),
    ("backwards_tran.txt", "backwards"),
])
def test_bad_ngspice_output(case, message):
    with pytest.raises(SimulationError, match=message):
        read_wrdata(CASES / case, ["v(a)", "v(y)"])


def test_no_ngspice_output(tmp_path):
    with pytest.raises(SimulationError, match="wrote no data"):
        read_wrdata(tmp_path / "tran.txt", ["v(a)"])


def test_ngspice_that_dies(tmp_path):
    (tmp_path / "deck.sp").write_text("* empty\n.end\n")
    with pytest.raises(SimulationError, match="died"):
        Session(tmp_path, program=str(CASES / "dying_ngspice.sh"))


def test_ngspice_missing(tmp_path):
    with pytest.raises(SimulationError, match="not found"):
        Session(tmp_path, program="nokit-ngspice")


def test_kit_settings_of_the_kit():
    assert "set ngbehavior=hsa" in kit_settings()


def test_kit_settings_missing_file(tmp_path):
    with pytest.raises(SimulationError, match="no ngspice start-up file"):
        kit_settings(tmp_path / "nokit" / "spinit")


def test_kit_settings_without_behaviour(tmp_path):
    (tmp_path / "spinit").write_text("* start-up\nset ng_nomodcheck\n")
    with pytest.raises(SimulationError, match="no ngbehavior"):
        kit_settings(tmp_path / "spinit")


def test_session_runs_with_the_kit_behaviour(tmp_path):
    (tmp_path / "deck.sp").write_text("* empty\n.end\n")
    session = Session(tmp_path)
    try:
        shown = session.command(["echo behaviour=$ngbehavior"])
    finally:
        session.close()
    assert "behaviour=hsa" in "".join(shown)


def test_ngspice_error_voids_run(tmp_path):
    (tmp_path / "deck.sp").write_text("* bad model\nm1 d g 0 0 nokit_nmos w=1u l=1u\n.end\n")
    with pytest.raises(SimulationError):
        session = Session(tmp_path)
        session.command(["op"])


# ----------------------------------------------------------------------------
# Liberty writer
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("value, text", [
    (0.000123456789, "0.00012346"),
    (-0.0, "0"),
    (1234567.0, "1.2346e+06"),
    (-0.06288, "-0.06288"),
])
def test_number_digits(value, text):
    assert number(value) == text


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_number_not_finite(value):
    with pytest.raises(LibertyWriteError):
        number(value)


def test_area_from_lef():
    assert cell_area(Path("lef/su_inv_1.lef")) == pytest.approx(0.96 * 3.33)


def test_area_missing_lef(tmp_path):
    with pytest.raises(LibertyWriteError, match="no LEF"):
        cell_area(tmp_path / "su_inv_1.lef")


def test_library_of_another_corner(tmp_path):
    result = json.loads((CASES / "su_inv_1_tt.json").read_text())
    with pytest.raises(LibertyWriteError, match="characterised at tt_025C_1v80"):
        write_library(tmp_path / "x.lib", Corner("ss_100C_1v60", "ss", 1.6, 100), [result], "lef")


TIE_RESULT = {"cell": "su_conb_1", "corner": "tt_025C_1v80", "max_capacitance": {}, "arcs": [],
              "pins": [], "leakage": [{"when": {}, "power": 2e-17}], "constraints": [],
              "pulse": []}


def tie_library(tmp_path, result):
    (tmp_path / "su_conb_1.lef").write_text("MACRO su_conb_1\n  SIZE 1.440 BY 3.330 ;\nEND su_conb_1\n")
    write_library(tmp_path / "x.lib", TT, [result], tmp_path)
    return (tmp_path / "x.lib").read_text()


def test_library_of_a_tie(tmp_path):
    text = tie_library(tmp_path, TIE_RESULT)
    assert 'pin ("HI")' in text and 'function : "1" ;' in text
    assert 'pin ("LO")' in text and 'function : "0" ;' in text
    assert "max_capacitance" not in text
    assert "when" not in text
    assert "cell_leakage_power : 2e-08 ;" in text


def test_library_of_a_tie_without_leakage(tmp_path):
    with pytest.raises(LibertyWriteError, match="no leakage states"):
        tie_library(tmp_path, {**TIE_RESULT, "leakage": []})


def test_library_of_nothing(tmp_path):
    with pytest.raises(LibertyWriteError, match="no characterised cells"):
        write_library(tmp_path / "x.lib", TT, [], "lef")


# ----------------------------------------------------------------------------
# model section
# ----------------------------------------------------------------------------

def test_model_lines_of_a_section():
    lines = model_lines("ss")
    assert any(line.endswith("parameters_fet_ss.spice") for line in lines)
    assert any(line.endswith("models_fet.spice") for line in lines)
    assert not any("models_bjt" in line or "corners/" in line for line in lines)


def test_model_lines_unknown_section():
    with pytest.raises(SimulationError, match="no section nokit"):
        model_lines("nokit")


def test_model_lines_missing_library(tmp_path):
    with pytest.raises(SimulationError, match="no combined model library"):
        model_lines("tt", tmp_path / "sky130.lib.spice")


def test_model_lines_without_fets(tmp_path):
    library = tmp_path / "sky130.lib.spice"
    library.write_text(".lib tt\n.include continuous/models_bjt.spice\n.endl tt\n")
    with pytest.raises(SimulationError, match="no fet models"):
        model_lines("tt", library)


# ----------------------------------------------------------------------------
# clear, missing edges and pulse styles
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("levels, stored", [
    ({"D": 1, "GATE": 1, "RESET_B": 1}, 1),
    ({"D": 1, "GATE": 0, "RESET_B": 0}, 0),
    ({"D": 0, "GATE": 1, "RESET_B": 1}, 0),
])
def test_state_with_clear(levels, stored):
    assert cell("su_dlrtp_1").state(levels) == stored


@pytest.mark.parametrize("both_first", [True, False])
def test_arc_tables_side_state_without_an_edge(monkeypatch, both_first):
    arcs = [arc for arc in cell("su_dlrtp_1").arcs if arc.pin == "RESET_B"]
    both = arcs[0] if both_first else arcs[1]

    def point(bench, arc, slew, load):
        if arc is both:
            return {"rise": FAST, "fall": FAST}
        return {"fall": SLOW}

    monkeypatch.setattr(run, "arc_point", point)
    entry = run.arc_tables(None, arcs, [0.1e-9], [1e-15])[(0.1e-9, 1e-15)]
    assert entry["rise"] is FAST
    assert entry["fall"] is SLOW


def test_unknown_pulse_style():
    class Stub:
        pass

    bench = Stub()
    bench.cell = cell("su_dlxtp_1")
    with pytest.raises(run.CharError, match="unknown pulse style"):
        run.pulse_result(bench, Pulse("GATE", "high", "nokit"))
