# ----------------------------------------------------------------------------
# test_scan_flop.py  Scan flop schematic and its pair bench
# ----------------------------------------------------------------------------

import io
from contextlib import redirect_stdout
from pathlib import Path

import numpy as np
import pytest

from su130.char.spice import Waves, model_lines
from su130.structures import scan_flop, scan_flop_bench
from su130.structures.ring_bench import BenchError, cell_lines, read_output
from su130.structures.scan_flop import ScanFlopError
from su130.structures.scan_flop_bench import (EDGES, NAMES, PERIOD_NS, RAMP_NS, READ_NS, SETUP_NS,
                                              SHIFTS, SKEW_NS, bench_module, bisect, clock_to_q,
                                              edge_ns, errors, file_deck, file_errors, holds, level,
                                              outcomes, wires)

CASES     = Path("tests/cases/scan_flop")
EXTRACTED = Path("build/extracted")
VDD       = 1.8

ENVIRONMENT = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
               "SIGNOFF_VDD": "1.8", "SIGNOFF_DIR": "run", "SIGNOFF_CORNER": "tt_025C_1v80"}


def stepped(high, low):
    """Waves whose Q1 and Q2 take each edge's expected level from the edge
    on, a 1 at `high` and a 0 at `low` of VDD."""
    time = np.linspace(0, 30e-9, 3001)
    nets = {}
    for net in ("q1", "q2"):
        volts = np.zeros_like(time)
        for index, edge in enumerate(EDGES):
            value = (high if getattr(edge, net) else low) * VDD
            volts[time >= edge_ns(index) * 1e-9] = value
        nets[net] = volts
    return Waves(time, nets)


# ----------------------------------------------------------------------------
# schematic
# ----------------------------------------------------------------------------

def test_schematic_reads():
    flop = scan_flop.read()
    found = {instance.name: (instance.cell, instance.pins) for instance in flop.instances}
    assert found == {
        "select": ("su_mux2_1", {"A0": "D", "A1": "SCD", "S": "SCE", "X": "dsel"}),
        "master": ("su_dlxtn_1", {"D": "dsel", "GATE_N": "CLK", "Q": "m"}),
        "slave":  ("su_dlxtp_1", {"D": "m", "GATE": "CLK", "Q": "Q"}),
    }
    assert flop.inputs == ["D", "SCD", "SCE", "CLK"] and flop.outputs == ["Q"]


@pytest.mark.parametrize("name, message", [
    ("missing.spice",       "no schematic"),
    ("too_few_nets.spice",  "7 nets for the 8 ports of su_mux2_1"),
    ("foreign_cell.spice",  "not an su130 row cell"),
    ("unparsed_line.spice", "unparsed line 'Rhold Q VGND 1meg'"),
    ("port_order.spice",    "ports D SCD CLK SCE"),
])
def test_bad_schematic_fails(name, message):
    with pytest.raises(ScanFlopError, match=message):
        scan_flop.read(CASES / name)


# ----------------------------------------------------------------------------
# levels and outcomes
# ----------------------------------------------------------------------------

def test_levels_at_the_thresholds():
    assert level(0.901 * VDD, VDD) == 1
    assert level(0.899 * VDD, VDD) is None
    assert level(0.099 * VDD, VDD) == 0
    assert level(0.101 * VDD, VDD) is None


def test_outcomes_just_inside_the_levels_pass():
    levels = outcomes(stepped(0.901, 0.099), VDD)
    assert levels == [(edge.q1, edge.q2) for edge in EDGES]
    assert errors(levels) == 0 and holds(levels)


def test_weak_one_is_an_error():
    ones = sum(edge.q1 + edge.q2 for edge in EDGES)
    assert errors(outcomes(stepped(0.899, 0.099), VDD)) == ones


def test_weak_zero_is_an_error():
    zeros = sum(2 - edge.q1 - edge.q2 for edge in EDGES)
    assert errors(outcomes(stepped(0.901, 0.101), VDD)) == zeros


def test_every_edge_tells_the_inputs_apart():
    for before, edge in zip(EDGES, EDGES[1:]):
        ignored = (edge.d1, edge.d2) if edge.sce else (edge.scd, before.q1)
        assert ignored[0] != edge.q1 and ignored[1] != edge.q2, edge.name
        taken = (edge.scd, before.q1) if edge.sce else (edge.d1, edge.d2)
        assert taken == (edge.q1, edge.q2), edge.name


def test_flop_two_taking_the_new_value_breaks_the_hold():
    waves = stepped(1.0, 0.0)
    waves.vectors["q2"] = waves["q1"]
    assert not holds(outcomes(waves, VDD))


def test_clock_to_q_between_half_levels():
    index = NAMES.index("capture1")
    start = edge_ns(index)
    time = np.linspace(0, 30e-9, 30001)
    clock = np.interp(time, [0, start * 1e-9, (start + 0.1) * 1e-9, 1], [0, 0, VDD, VDD])
    q1 = np.interp(time, [0, (start + 0.3) * 1e-9, (start + 0.5) * 1e-9, 1], [0, 0, VDD, VDD])
    waves = Waves(time, {"clk1": clock, "q1": q1})
    assert clock_to_q(waves, index, VDD) == pytest.approx(0.35e-9, abs=2e-12)

    waves.vectors["q1"] = np.zeros_like(time)
    with pytest.raises(BenchError, match="no rising crossing"):
        clock_to_q(waves, index, VDD)


def test_delayed_clock_reads_before_the_inputs_move():
    latest = SKEW_NS + RAMP_NS
    assert latest < PERIOD_NS - SETUP_NS
    assert latest + READ_NS < PERIOD_NS


# ----------------------------------------------------------------------------
# hold search
# ----------------------------------------------------------------------------

def test_bisection_finds_the_limit():
    calls = []

    def passes(value):
        calls.append(value)
        return value <= 0.737

    found, unbracketed = bisect(passes, 0.0, 2.0, 10)
    assert unbracketed == 0
    assert 0.737 - 2.0 / 2 ** 10 <= found <= 0.737
    assert len(calls) == 12


def test_bisection_failing_at_zero():
    assert bisect(lambda value: False, 0.0, 2.0, 10) == (0.0, 1)


def test_bisection_holding_at_the_bound():
    assert bisect(lambda value: True, 0.0, 2.0, 10) == (2.0, 1)


# ----------------------------------------------------------------------------
# deck
# ----------------------------------------------------------------------------

def test_pair_wires_every_flop_net(tmp_path):
    cells = bench_module(scan_flop.read())
    assert set(wires(cells)) == {"flop1_dsel", "flop1_m", "q1", "flop2_dsel", "flop2_m",
                                 "q2"}

    # port order from the extracted netlist, not the schematic
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt su_mux2_1 S A1 A0 VGND VNB VPB VPWR X\n.ends\n"
                       ".subckt su_dlxtn_1 D GATE_N VGND VNB VPB VPWR Q\n.ends\n"
                       ".subckt su_dlxtp_1 D GATE VGND VNB VPB VPWR Q\n.ends\n")
    lines = cell_lines(cells, wires(cells), netlist)
    assert "xflop2_select sce q1 d2 0 0 vdd vdd flop2_dsel su_mux2_1" in lines
    assert "xload sce q2 low 0 0 vdd vdd open_load_x su_mux2_1" in lines


def deck_files(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt su_mux2_1 S A1 A0 VGND VNB VPB VPWR X\n.ends\n")
    return header, netlist


def test_file_pair_takes_the_schematic_as_it_is(tmp_path):
    header, netlist = deck_files(tmp_path)
    text = file_deck(header, netlist, VDD, "tt_025C_1v80")
    assert f".include {scan_flop.SCHEMATIC.resolve()}" in text
    assert "xflop1 d1 scd sce clk1 0 0 vdd vdd q1 scan_flop" in text
    assert "xflop2 d2 q1 sce clk2 0 0 vdd vdd q2 scan_flop" in text
    assert "xload sce q2 low 0 0 vdd vdd open_load_x su_mux2_1" in text


def test_file_pair_follows_the_schematic_port_order(tmp_path):
    header, netlist = deck_files(tmp_path)
    text = file_deck(header, netlist, VDD, "tt_025C_1v80", CASES / "port_order.spice")
    assert "xflop1 d1 scd clk1 sce 0 0 vdd vdd q1 scan_flop" in text


@pytest.mark.parametrize("name, message", [
    ("missing.spice",    "no schematic"),
    ("extra_port.spice", "port RESET_B of scan_flop has no net"),
])
def test_file_pair_bad_schematic(tmp_path, name, message):
    header, netlist = deck_files(tmp_path)
    with pytest.raises(BenchError, match=message):
        file_deck(header, netlist, VDD, "tt_025C_1v80", CASES / name)


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """Model header at tt and the extracted cells of the flop."""
    folder = tmp_path_factory.mktemp("cells")
    header = folder / "header.spice"
    header.write_text("\n".join(model_lines("tt") + [".temp 25"]) + "\n")
    netlist = folder / "cells.spice"
    text = ""
    for name in ("su_mux2_1", "su_dlxtn_1", "su_dlxtp_1"):
        path = EXTRACTED / f"{name}.spice"
        assert path.is_file(), f"{path} is missing: run make extract first"
        text += path.read_text()
    netlist.write_text(text)
    return header, netlist


def test_file_pair_of_the_schematic_has_no_error(simulated, tmp_path):
    header, netlist = simulated
    assert file_errors(header, netlist, VDD, tmp_path, "tt_025C_1v80") == 0


def test_file_pair_catches_a_net_named_like_a_port(simulated, tmp_path):
    header, netlist = simulated
    found = file_errors(header, netlist, VDD, tmp_path, "tt_025C_1v80",
                        CASES / "case_blind.spice")
    assert found == len(SHIFTS) * 2


# ----------------------------------------------------------------------------
# command
# ----------------------------------------------------------------------------

def run_main(environ):
    with redirect_stdout(io.StringIO()) as printed:
        code = scan_flop_bench.main(["scan_flop_bench"], environ=environ)
    return code, printed.getvalue()


def test_missing_variable_fails(capsys):
    environ = dict(ENVIRONMENT)
    del environ["SIGNOFF_NETLIST"]
    assert run_main(environ) == (1, "")
    assert "SIGNOFF_NETLIST not set" in capsys.readouterr().err


def test_garbled_supply_fails(capsys):
    assert run_main({**ENVIRONMENT, "SIGNOFF_VDD": "1v8"}) == (1, "")
    assert "not a voltage" in capsys.readouterr().err


def test_netlist_without_a_cell_fails(tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt su_mux2_1 A0 A1 S VGND VNB VPB VPWR X\n.ends\n"
                       ".subckt su_dlxtp_1 D GATE VGND VNB VPB VPWR Q\n.ends\n")
    environ = {**ENVIRONMENT, "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
               "SIGNOFF_DIR": str(tmp_path / "run")}
    assert run_main(environ) == (1, "")
    assert "no subcircuit su_dlxtn_1" in capsys.readouterr().err


def test_figures_read_back(tmp_path, monkeypatch):
    figures = {"errors": 0, "clk_q_rise_ns": 0.1935, "clk_q_fall_ns": 0.1979,
               "hold_margin_ns": 0.41, "file_errors": 0}
    monkeypatch.setattr(scan_flop_bench, "simulate", lambda *arguments: dict(figures))
    code, printed = run_main(ENVIRONMENT)
    assert code == 0
    log = tmp_path / "scan_flop" / "tt_025C_1v80" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(printed)
    assert read_output(tmp_path, "scan_flop", "tt_025C_1v80") == figures
    assert printed.splitlines()[0] == "errors = 0"
