# ----------------------------------------------------------------------------
# test_ring.py  Ring oscillator descriptions, netlists and bench figures
# ----------------------------------------------------------------------------

import io
import shutil
import subprocess
import tomllib
from contextlib import redirect_stdout
from pathlib import Path

import numpy as np
import pytest

from su130.char.cells import evaluate
from su130.char.liberty_read import read_liberty
from su130.char.spice import SimulationError, Waves, model_lines
from su130.structures import ring_bench
from su130.structures.netlist import NetlistError
from su130.structures.ring import (CLOCK_GATES, ENABLE, ENABLE_TIES, RINGS, ROLES, ROUTED,
                                   RingError, description, design, loop, module,
                                   read_description, verilog, wires)
from su130.structures.ring_bench import (BenchError, deck, figures, period, rising, starts,
                                         swing)

TYPICAL   = Path("lib/su130__tt_025C_1v80.lib")
LIMITS    = Path("signoff/su130.limits.toml")
COMMITTED = Path("rings")
EXTRACTED = Path("build/extracted")
CASES     = Path("tests/cases/ring")
FAULT     = Path("tests/faults/ring_even_stages.patch")
VDD       = 1.8
LEVELS    = {"hi": 1, "lo": 0, "enable": 1}


@pytest.fixture(scope="module")
def library():
    return read_liberty(TYPICAL)


def committed():
    return {cell: read_description(COMMITTED / f"ring_{cell}.toml") for cell in RINGS}


def row(name):
    with open(LIMITS, "rb") as handle:
        rows = [entry for entry in tomllib.load(handle)["spec"] if entry["name"] == name]
    assert len(rows) == 1, f"{LIMITS}: {len(rows)} rows named {name}"
    return rows[0]


# ----------------------------------------------------------------------------
# inversion parity from the Liberty functions
# ----------------------------------------------------------------------------

def stage_output(library, cell_name, level):
    """The stage's output for its through input at a level, with its side
    pins tied as the ring ties them and its latch holding its data."""
    through, output, ties = ROLES[cell_name]
    cell = library.cell(cell_name)
    levels = {through: level, **{pin: LEVELS[net] for pin, net in ties.items()}}
    for latch in cell.children("latch"):
        stored = evaluate(latch.attributes["data_in"], levels)
        if through in latch.attributes["data_in"]:
            assert evaluate(latch.attributes["enable"], levels) == 1, \
                f"{cell_name}: its latch is not held transparent"
        levels[latch.args[0]] = stored
        levels[latch.args[1]] = 1 - stored
    return evaluate(cell.pin(output).attribute("function"), levels)


def inverts(library, cell_name):
    low, high = stage_output(library, cell_name, 0), stage_output(library, cell_name, 1)
    assert low != high, f"{cell_name}: its output does not follow the loop"
    return low == 1


def test_every_ring_has_odd_inversion_parity(library):
    for cell, ring in committed().items():
        inversions = sum(inverts(library, stage.cell) for stage in ring.stages)
        assert inversions % 2 == 1, f"{ring.name}: {inversions} inversions"


def test_enable_stage_is_a_transparent_reset_latch(library):
    assert ENABLE == "su_dlrtp_1" and ENABLE_TIES == {"GATE": "hi", "RESET_B": "enable"}
    for ring in committed().values():
        first = module(ring).instances[0]
        assert first.cell == ENABLE
        assert first.pins["RESET_B"] == "enable" and first.pins["GATE"] == "hi"


def test_non_inverting_rings_hold_their_only_inverter_before_the_enable(library):
    for cell, ring in committed().items():
        if inverts(library, cell):
            continue
        flags = [inverts(library, stage.cell) for stage in ring.stages]
        assert flags.count(True) == 1, f"{ring.name}: {flags.count(True)} inverters"
        assert flags[-1], f"{ring.name}: the inverter is not right before D of the enable stage"
        netlist = module(ring)
        last = netlist.instances[len(ring.stages) - 1]
        assert netlist.instances[0].pins["D"] == last.pins[ROLES[last.cell][1]]


def test_clock_gate_rings_run_from_both_latch_states():
    for cell, ring in committed().items():
        assert starts(ring) == ([0, 1] if cell in CLOCK_GATES else [None])


def test_an_even_loop_is_refused():
    with pytest.raises(RingError, match="even"):
        loop("su_inv_1", 18)
    with pytest.raises(RingError, match="no ring role"):
        loop("su_nand2_1", 3)


def test_committed_descriptions_hold_the_generator_loops_with_routed_wires():
    for cell in RINGS:
        ring = read_description(COMMITTED / f"ring_{cell}.toml")
        assert [stage.cell for stage in ring.stages] == [stage.cell for stage in design(cell).stages]
        assert ring.wires == ROUTED


# ----------------------------------------------------------------------------
# netlist
# ----------------------------------------------------------------------------

def test_ring_netlist_divides_by_256():
    ring = design("su_inv_1")
    netlist = module(ring)
    masters = [instance for instance in netlist.instances if instance.name.endswith("_master")]
    assert len(masters) == 8 == ring.divider
    assert netlist.instances[-2].pins["Q"] == "divided"
    text = verilog(ring)
    assert "module ring_su_inv_1 (enable, divided);" in text
    assert ".LO()" in text


def test_every_driven_net_has_a_wire():
    ring = design("su_sdlclkp_1")
    netlist = module(ring, divider=2)
    driven = {net for instance in netlist.instances for pin, net in instance.pins.items()
              if net and instance.cell != "su_conb_1" and pin in ("Y", "X", "Q", "GCLK")}
    assert driven == set(wires(ring, divider=2))


def test_an_unread_open_pin_is_refused():
    ring = design("su_inv_1")
    netlist = module(ring)
    netlist.instances[-1].pins["A"] = None
    with pytest.raises(NetlistError):
        netlist.check()


# ----------------------------------------------------------------------------
# descriptions
# ----------------------------------------------------------------------------

def write(tmp_path, text):
    path = tmp_path / "ring.toml"
    path.write_text(text)
    return path


def test_missing_description_fails(tmp_path):
    with pytest.raises(RingError, match="no ring description"):
        read_description(tmp_path / "ring_su_inv_1.toml")


def test_garbled_description_fails():
    with pytest.raises(RingError):
        read_description(CASES / "garbled.toml")


def test_unknown_cell_fails():
    with pytest.raises(RingError, match="unknown loop cell 'nokit_inv_1'"):
        read_description(CASES / "unknown_cell.toml")


@pytest.mark.parametrize("old, new, message", [
    ("divider         = 8", "divider         = 0", "divider"),
    ("buffer_wire_ff  = 0.67", "buffer_wire_ff  = -0.67", "negative"),
    ("buffer_wire_ff  = 0.67", 'buffer_wire_ff  = "0.67"', "not a number"),
    ('cell            = "su_inv_1"', 'cell            = "su_inv_2"', "does not test"),
    ('{cell = "su_dlrtp_1", wire_ff = 0.67}', '{cell = "su_inv_1", wire_ff = 0.67}',
     "stage 0"),
    ("divider         = 8", "divider         = 8\nstages_ff = 1", "unknown keys"),
    ("divider         = 8\n", "", "missing keys"),
])
def test_bad_description_fails(tmp_path, old, new, message):
    text = description(design("su_inv_1"))
    assert old in text
    with pytest.raises(RingError, match=message):
        read_description(write(tmp_path, text.replace(old, new, 1)))


def test_fault_patch_leaves_an_even_loop(tmp_path):
    copy = tmp_path / "copy"
    (copy / "rings").mkdir(parents=True)
    shutil.copy(COMMITTED / "ring_su_inv_1.toml", copy / "rings")
    subprocess.run(["patch", "-p1", "-s", "-i", FAULT.resolve()], cwd=copy, check=True)
    assert FAULT.read_text().startswith("Deliberate test bug")
    ring = read_description(copy / "rings" / "ring_su_inv_1.toml")
    assert len(ring.stages) == len(design("su_inv_1").stages) - 1
    assert sum(stage.cell == "su_inv_1" for stage in ring.stages) % 2 == 0


# ----------------------------------------------------------------------------
# swing, period and divider figures
# ----------------------------------------------------------------------------

def square(period_s, low, high, stop_s, step_s=1e-12, edge_s=50e-12):
    """Trapezoid wave between two levels."""
    time = np.arange(0, stop_s, step_s)
    phase = np.mod(time, period_s) / period_s
    rise = edge_s / period_s
    shape = np.clip(np.minimum(phase / rise, (0.5 + rise - phase) / rise), 0, 1)
    return time, low + (high - low) * shape


def judged(figure):
    limit = row("ring_su_inv_1_oscillation")
    assert limit["figure"] == "ring_su_inv_1.swing_pct"
    return figure >= limit["min"]


@pytest.mark.parametrize("share, passes", [(0.805, True), (0.795, False)])
def test_swing_judge_around_80_percent(share, passes):
    time, volts = square(2e-9, 0.5 * VDD * (1 - share), 0.5 * VDD * (1 + share), 40e-9)
    figure = swing(time, volts, 20e-9, VDD)
    assert figure == pytest.approx(100 * share, abs=1e-6)
    assert judged(figure) is passes


def test_waveform_that_never_crosses_mid_rail_has_no_period():
    time, volts = square(2e-9, 0.95, 1.75, 40e-9)
    waves = Waves(time, {"ring0": volts, "div1": volts})
    result = figures(waves, ["ring0"], "div1", 20e-9, VDD, 256)
    assert set(result) == {"swing_pct"}
    assert not judged(result["swing_pct"])


def test_stopped_ring_swings_nothing():
    time = np.linspace(0, 40e-9, 4001)
    waves = Waves(time, {"ring0": np.full_like(time, VDD), "div1": np.zeros_like(time)})
    result = figures(waves, ["ring0"], "div1", 20e-9, VDD, 256)
    assert result == {"swing_pct": 0.0}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_least_swinging_net_is_judged(order):
    time, full = square(2e-9, 0, VDD, 40e-9)
    _, part = square(2e-9, 0.3, 1.5, 40e-9)
    vectors = {"a": full, "b": part}
    waves = Waves(time, {**vectors, "div1": square(4e-9, 0, VDD, 40e-9)[1]})
    result = figures(waves, list(order), "div1", 20e-9, VDD, 256)
    assert result["swing_pct"] == pytest.approx(100 * 1.2 / VDD)


def test_period_and_divider_ratio_of_known_waves():
    time, ring = square(2e-9, 0, VDD, 40e-9)
    _, divided = square(4e-9, 0, VDD, 40e-9)
    result = figures(Waves(time, {"ring0": ring, "div1": divided}), ["ring0"], "div1",
                     20e-9, VDD, 256)
    assert result["period_ns"] == pytest.approx(2.0, rel=1e-6)
    assert result["divided_mhz"] == pytest.approx(1e3 / (2.0 * 256), rel=1e-6)
    assert result["divider_ratio"] == pytest.approx(0.5, rel=1e-6)


def test_period_needs_three_rising_edges():
    time, volts = square(9e-9, 0, VDD, 40e-9)
    assert rising(time, volts, VDD / 2).size == 5
    assert period(time, volts, 20e-9, VDD) is None
    assert period(time, volts, 10e-9, VDD) == pytest.approx(9e-9, rel=1e-6)


def test_swing_needs_points_after_the_start():
    time, volts = square(2e-9, 0, VDD, 10e-9)
    with pytest.raises(BenchError):
        swing(time, volts, 20e-9, VDD)


# ----------------------------------------------------------------------------
# deck and command
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def cells_netlist(tmp_path_factory):
    names = ["su_inv_1", "su_dlrtp_1", "su_conb_1", "su_dlxtn_1", "su_dlxtp_1", "su_dlclkp_1"]
    text = ""
    for name in names:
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


def test_deck_sets_clock_gate_latches_for_each_start(cells_netlist, header):
    ring = design("su_dlclkp_1")
    low = deck(ring, header, cells_netlist, VDD, start=0)
    high = deck(ring, header, cells_netlist, VDD, start=1)
    assert ".ic v(xstage1.mb)=0 v(xstage1.m)=1.8" in low
    assert ".ic v(xstage1.mb)=1.8 v(xstage1.m)=0" in high
    assert low.count(".ic") == RINGS["su_dlclkp_1"]
    assert ".ic" not in deck(design("su_inv_1"), header, cells_netlist, VDD)
    assert "open_tie_lo" in low
    assert "xdiv1_master" not in low
    divided = deck(ring, header, cells_netlist, VDD, start=0, divider=2)
    assert "xdiv2_slave" in divided and "xdiv3_master" not in divided


def test_deck_refuses_a_cell_missing_from_the_netlist(cells_netlist, header):
    with pytest.raises(SimulationError, match="no subcircuit su_inv_2"):
        deck(design("su_inv_2"), header, cells_netlist, VDD)


def test_command_refuses_unknown_options():
    assert ring_bench.main(["ring_bench", "rings/ring_su_inv_1.toml", "--fast"], environ={}) == 2


def test_command_fails_without_its_environment():
    with redirect_stdout(io.StringIO()) as printed:
        assert ring_bench.main(["ring_bench", str(COMMITTED / "ring_su_inv_1.toml")],
                               environ={}) == 1
    assert printed.getvalue() == ""


def run_bench(description_path, header, netlist, folder):
    environ = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
               "SIGNOFF_VDD": str(VDD), "SIGNOFF_DIR": str(folder)}
    with redirect_stdout(io.StringIO()) as printed:
        assert ring_bench.main(["ring_bench", str(description_path)], environ=environ) == 0
    result = {}
    for line in printed.getvalue().splitlines():
        key, value = line.split(" = ")
        result[key] = float(value)
    return result


# ----------------------------------------------------------------------------
# ring_su_inv_1 at tt against a hand sum of Liberty delays
# ----------------------------------------------------------------------------

def hand_period(library, ring):
    """Sum of the Liberty rise and fall delays round the loop, each at its
    stage's load (next input, the buffer on the enable stage, and the wire)
    and at the slew that the stage before gives, after one lap to settle."""
    stages = [(stage.cell, *ROLES[stage.cell][:2]) for stage in ring.stages]
    stages[0] = (ENABLE, "D", "Q")
    count = len(stages)
    loads = []
    for index, (cell, _, output) in enumerate(stages):
        following, through, _ = stages[(index + 1) % count]
        load = library.cell(following).pin(through).number("capacitance")
        if index == 0:
            load += library.cell("su_inv_1").pin("A").number("capacitance")
        loads.append(load + ring.stages[index].wire_ff * 1e-3)

    rising_edge, slew, total = True, 0.05, 0.0
    for lap in range(3):
        for index, (cell, through, output) in enumerate(stages):
            timing = library.cell(cell).pin(output).timing(related_pin=through)
            assert len(timing) == 1
            out_rising = rising_edge != inverts(library, cell)
            kind = "rise" if out_rising else "fall"
            delay = timing[0].table(f"cell_{kind}").at(slew, loads[index])
            slew = timing[0].table(f"{kind}_transition").at(slew, loads[index])
            rising_edge = out_rising
            if lap > 0:
                total += delay
    return total


def test_ring_su_inv_1_against_hand_sum(library, cells_netlist, header, tmp_path):
    ring = read_description(COMMITTED / "ring_su_inv_1.toml")
    expected_ns = hand_period(library, ring)
    printed = run_bench(COMMITTED / "ring_su_inv_1.toml", header, cells_netlist, tmp_path)
    assert printed["swing_pct"] >= 80
    assert printed["period_ns"] == pytest.approx(expected_ns, rel=0.05)
    assert printed["divided_mhz"] == pytest.approx(1e3 / (expected_ns * 256), rel=0.05)
    assert "divider_ratio" not in printed


def test_inverter_before_the_clock_gates_stops_from_a_low_latch(cells_netlist, header,
                                                                   tmp_path):
    """A clock-gate ring with its inverter right after the enable stage holds
    CLK high while disabled, so a latch that starts at 0 is never loaded."""
    printed = run_bench(CASES / "ring_su_dlclkp_1_inverter_first.toml", header, cells_netlist,
                        tmp_path)
    assert printed["start0_swing_pct"] < 80
    assert "start0_period_ns" not in printed
    assert printed["start1_swing_pct"] >= 80
