# ----------------------------------------------------------------------------
# test_chain.py  chain64 description, netlist and bench figures
# ----------------------------------------------------------------------------

import io
from contextlib import redirect_stdout
from pathlib import Path

import numpy as np
import pytest

from su130.char.liberty_read import read_liberty
from su130.char.spice import Waves, model_lines
from su130.structures import chain_bench
from su130.structures.chain import (INVERSIONS, STAGES, ChainError, description, design, module,
                                    phase, read_description, routed, stage_net, wires)
from su130.structures.chain_bench import BenchError, edges_in_flight, liberty_delays, loop

COMMITTED = Path("chains/chain64.toml")
CASES     = Path("tests/cases/chain")
TYPICAL   = Path("lib/su130__tt_025C_1v80.lib")
EXTRACTED = Path("build/extracted")
VDD       = 1.8


def edited(tmp_path, old, new, count=1):
    text = COMMITTED.read_text()
    assert old in text
    path = tmp_path / "chain64.toml"
    path.write_text(text.replace(old, new, count))
    return path


# ----------------------------------------------------------------------------
# description
# ----------------------------------------------------------------------------

def test_committed_description_reads():
    chain = read_description(COMMITTED)
    assert len(chain.stages) == STAGES
    assert [line for line, _ in chain.stages[:4]] == [1, 2, 1, 2]
    assert chain.inversions == INVERSIONS == 1
    assert all(wire_ff > 0 for _, wire_ff in chain.stages)


def test_description_round_trip(tmp_path):
    chain = read_description(COMMITTED)
    path = tmp_path / "chain64.toml"
    path.write_text(description(chain))
    assert read_description(path) == chain


def test_even_inversion_count_fails(tmp_path):
    path = edited(tmp_path, "inversions       = 1", "inversions       = 2")
    with pytest.raises(ChainError, match="2 inversions round the loop, an even count"):
        read_description(path)


def test_missing_phase_line_fails(tmp_path):
    text = COMMITTED.read_text()
    line = next(line for line in text.splitlines() if line.strip().startswith("{line = 2"))
    path = edited(tmp_path, line + "\n", "")
    with pytest.raises(ChainError, match="phase must hold lines 1 and 2"):
        read_description(path)


def test_stage_on_the_wrong_phase_line_fails(tmp_path):
    path = edited(tmp_path, "{phase = 2,", "{phase = 1,")
    with pytest.raises(ChainError, match="stage 2 is on phase line 1, not 2"):
        read_description(path)


def test_stage_without_a_wire_fails(tmp_path):
    text = COMMITTED.read_text()
    line = next(line for line in text.splitlines() if line.strip().startswith("{phase = 1"))
    path = edited(tmp_path, line, "    {phase = 1},")
    with pytest.raises(ChainError, match=r"stage 1 is not \{phase, wire_ff\}"):
        read_description(path)


def test_stage_with_no_routed_net_fails():
    caps = {f"chain64_{net}": 1.0 for net in wires(design())}
    del caps["chain64_q17"]
    with pytest.raises(ChainError, match="net chain64_q17 has no routed capacitance"):
        routed(design(), caps)


@pytest.mark.parametrize("old, new, message", [
    ("stages = [", "stages = [[", "chain64.toml"),
    ("divider          = 8", 'divider          = "8"', "divider is not a count"),
    ("cell             = \"su_dlxtp_1\"", "cell             = \"nokit_dlxtp_1\"",
     "not a description of chain64"),
])
def test_garbled_description_fails(tmp_path, old, new, message):
    with pytest.raises(ChainError, match=message):
        read_description(edited(tmp_path, old, new))


def test_missing_description_fails(tmp_path):
    with pytest.raises(ChainError, match="no chain description"):
        read_description(tmp_path / "chain64.toml")


# ----------------------------------------------------------------------------
# netlist
# ----------------------------------------------------------------------------

def test_odd_stages_on_line_one():
    assert [phase(index) for index in (1, 2, 31, 32, 63, 64)] == [1, 2, 1, 2, 1, 2]


def test_one_inversion_round_the_loop():
    cells = {item.name: item for item in module(design()).instances}
    assert cells["input_select"].pins["A1"] == "feedback"
    assert cells["feedback_gate"].cell == "su_nor2_1"
    assert cells["feedback_gate"].pins["B"] == stage_net(STAGES)
    loop_cells = [cells["input_select"].cell, cells["feedback_gate"].cell]
    loop_cells += [cells[f"stage{index}"].cell for index in range(1, STAGES + 1)]
    assert sum(cell in ("su_nor2_1", "su_inv_1") for cell in loop_cells) == 1


def test_module_checks():
    module(design()).check()


# ----------------------------------------------------------------------------
# edges in flight on known waves
# ----------------------------------------------------------------------------

def waves_of(rows):
    """Waves of the stage outputs, one row of levels for each sample."""
    levels = np.array(rows, dtype=float).T * VDD
    time = np.arange(len(rows), dtype=float) * 1e-9
    return Waves(time, {stage_net(index + 1): levels[index] for index in range(len(levels))})


def nets(count):
    return [stage_net(index) for index in range(1, count + 1)]


def test_one_edge_at_the_first_stage():
    # the last stage is low, so the first stage's input is high
    rows = [[0, 0, 0, 0, 0, 0], [1, 0, 0, 0, 0, 0]]
    assert edges_in_flight(waves_of(rows), nets(6), 0.0, VDD) == (1, 1)


def test_one_edge_at_the_last_stage():
    rows = [[1, 1, 1, 1, 1, 0], [1, 1, 1, 1, 1, 1]]
    assert edges_in_flight(waves_of(rows), nets(6), 0.0, VDD) == (1, 1)


def test_three_edges():
    rows = [[1, 0, 0, 1, 1, 1], [1, 1, 0, 0, 1, 1]]
    assert edges_in_flight(waves_of(rows), nets(6), 0.0, VDD) == (3, 3)


def test_least_and_most_in_both_orders():
    one, three = [1, 0, 0, 0, 0, 0], [1, 0, 0, 1, 1, 1]
    assert edges_in_flight(waves_of([one, three]), nets(6), 0.0, VDD) == (1, 3)
    assert edges_in_flight(waves_of([three, one]), nets(6), 0.0, VDD) == (1, 3)


def test_no_edges_in_a_settled_open_chain():
    rows = [[0, 0, 0, 0, 0, 0], [0, 0, 0, 0, 0, 0]]
    assert edges_in_flight(waves_of(rows), nets(6), 0.0, VDD, inverted=False) == (0, 0)


def test_edges_need_samples_after_the_start():
    rows = [[1, 0, 0, 0, 0, 0], [1, 0, 0, 0, 0, 0]]
    with pytest.raises(BenchError, match="fewer than two samples"):
        edges_in_flight(waves_of(rows), nets(6), 5e-9, VDD)


# ----------------------------------------------------------------------------
# Liberty sum of the delay mode
# ----------------------------------------------------------------------------

def test_liberty_sum_of_equal_stages_is_64_table_values():
    """With no wire, every stage but the last drives one D pin, and from
    the slew that a stage gives itself, each delay is the same table value."""
    library = read_liberty(TYPICAL)
    chain = design(wire_ff=0.0)
    arc = library.cell("su_dlxtp_1").pin("Q").timing(related_pin="D")[0]
    cap = library.cell("su_dlxtp_1").pin("D").number("rise_capacitance")
    slew = 0.05
    for _ in range(20):
        slew = arc.table("rise_transition").at(slew, cap)
    one = arc.table("cell_rise").at(slew, cap)
    sums = liberty_delays(chain, library, slew)
    # the last stage also drives the feedback, output driver and buffer pins
    assert sums["rise"] == pytest.approx(64 * one, rel=0.02)
    assert sums["rise"] > 63 * one


# ----------------------------------------------------------------------------
# the R2-2 case: the loop closed without the settling time
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    text = ""
    for name in ("su_dlxtp_1", "su_clkbuf_4", "su_inv_1", "su_nor2_1", "su_mux2_1"):
        path = EXTRACTED / f"{name}.spice"
        assert path.is_file(), f"{path} is missing: run make extract first"
        text += path.read_text()
    path = tmp_path_factory.mktemp("cells") / "cells.spice"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    path = tmp_path_factory.mktemp("header") / "header.spice"
    path.write_text("\n".join(model_lines("tt") + [".temp 25", f".param vdd={VDD}"]) + "\n")
    return path


def test_loop_closed_without_settling_carries_several_edges(netlist, header, tmp_path):
    chain = read_description(COMMITTED)
    result = loop(chain, header, netlist, VDD, tmp_path, settle_ns=0.0, run_ns=2.0)
    assert result["edges_most"] > 1


def test_bench_without_its_environment_fails():
    with redirect_stdout(io.StringIO()) as printed:
        assert chain_bench.main(["chain_bench", str(COMMITTED)], environ={}) == 1
    assert printed.getvalue() == ""


def test_bench_with_a_bad_mode_fails():
    assert chain_bench.main(["chain_bench", str(COMMITTED), "--fast"], environ={}) == 2
