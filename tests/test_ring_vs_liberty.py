# ----------------------------------------------------------------------------
# test_ring_vs_liberty.py  Ring periods against Liberty arc sums
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from su130.char.liberty_read import read_liberty
from su130.structures.ring import INVERTING, ROLES, read_description, verilog
from su130.studies import ring_vs_liberty as study
from su130.studies.ring_vs_liberty import (LIMIT_PCT, LoopSum, Result, StudyError,
                                           bench_periods, check_pending, difference,
                                           opened_delays, path_time, pending_rings, time_loop,
                                           within, worst)

CASES   = Path("tests/cases/ring_vs_liberty")
BENCH   = CASES / "bench"
TYPICAL = Path("lib/su130__tt_025C_1v80.lib")
RING    = Path("rings/ring_su_dlxtp_1.toml")


def result(ring, period, total):
    return Result(ring, "tt_025C_1v80", period, "", LoopSum(total, 0.0, 0.0, 0.0))


# ----------------------------------------------------------------------------
# judge
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sum_ns, met", [
    (2.1998, True),             # 9.99 % above
    (2.2002, False),            # 10.01 % above
    (1.8002, True),             # 9.99 % below
    (1.7998, False),            # 10.01 % below
])
def test_ten_percent_judge(sum_ns, met):
    assert within(2.0, sum_ns) is met


def test_difference_sign_follows_the_sum():
    assert difference(2.0, 2.2) == pytest.approx(10.0)
    assert difference(2.0, 1.8) == pytest.approx(-10.0)
    assert LIMIT_PCT == 10.0


@pytest.mark.parametrize("period, total", [(0.0, 1.0), (-2.0, 1.0), (2.0, 0.0),
                                           (2.0, float("nan")), (float("inf"), 2.0)])
def test_no_comparison_without_figures(period, total):
    with pytest.raises(StudyError, match="no comparison"):
        difference(period, total)


@pytest.mark.parametrize("periods", [{"start0": 2.0, "start1": 2.3},
                                     {"start0": 2.3, "start1": 2.0}])
def test_worst_start_is_furthest_from_the_sum(periods):
    start, period = worst(periods, 2.0)
    assert period == 2.3
    assert periods[start] == 2.3


@pytest.mark.parametrize("periods", [{"start0": 1.7, "start1": 2.1},
                                     {"start0": 2.1, "start1": 1.7}])
def test_worst_start_below_the_sum(periods):
    assert worst(periods, 2.0)[1] == 1.7


def test_worst_needs_a_period():
    with pytest.raises(StudyError, match="no bench period"):
        worst({}, 2.0)


# ----------------------------------------------------------------------------
# bench output
# ----------------------------------------------------------------------------

def test_single_run_period():
    assert bench_periods(BENCH, "ring_su_inv_1", "tt_025C_1v80") == {"": 1.87134}


def test_period_of_each_start_state():
    assert bench_periods(BENCH, "ring_su_dlclkp_1", "tt_025C_1v80") == {"start0": 2.0125,
                                                                          "start1": 2.01247}


@pytest.mark.parametrize("ring, message", [
    ("garbled",       "'1.87x34' is not a number"),
    ("unparsed",      "unparsed line 'period 1.87134 ns'"),
    ("stopped",       "no period, so stopped did not oscillate"),
    ("negative",      "is not positive"),
    ("ring_su_inv_2", "no bench output of ring_su_inv_2"),
])
def test_bad_bench_output_fails(ring, message):
    with pytest.raises(StudyError, match=message):
        bench_periods(BENCH, ring, "tt_025C_1v80")


# ----------------------------------------------------------------------------
# OpenSTA reports
# ----------------------------------------------------------------------------

def test_path_through_every_stage():
    ring = read_description(RING)
    assert path_time(ring, (CASES / "rise_path.json").read_text(), "rise") > 0.5


def test_path_that_skips_a_latch_fails():
    ring = read_description(RING)
    with pytest.raises(StudyError, match=r"missing \['stage2/D', 'stage2/Q'\]"):
        path_time(ring, (CASES / "skipped_stage.json").read_text(), "rise")


@pytest.mark.parametrize("text, message", [
    ("No paths found.", "holds no loop"),
    ('{"checks": [', "unreadable OpenSTA path report"),
    ('{"checks": []}', "holds no loop"),
    ('{"checks": [{}, {}]}', "2 paths reported"),
    ('{"checks": {}}', "checks is not a list"),
])
def test_bad_path_report_fails(text, message):
    with pytest.raises(StudyError, match=message):
        path_time(read_description(RING), text, "rise")


def test_opened_arc_delays():
    ring = read_description(RING)
    delays = opened_delays(ring, (CASES / "dcalc.txt").read_text())
    assert delays == {"rise": pytest.approx(0.335432), "fall": pytest.approx(0.265853)}


def test_opened_arc_without_a_fall_fails():
    ring = read_description(RING)
    with pytest.raises(StudyError, match="no fall delay"):
        opened_delays(ring, (CASES / "dcalc_no_fall.txt").read_text())


def test_garbled_opened_delay_fails():
    text = (CASES / "dcalc.txt").read_text().replace("Delay = 0.335432", "Delay = 0.33x")
    with pytest.raises(StudyError, match="'0.33x' is not a number"):
        opened_delays(read_description(RING), text)


def test_missing_section_fails():
    with pytest.raises(StudyError, match="lacks the dcalc section"):
        study.sections("== rise\n{}\n== fall\n{}\n")


# ----------------------------------------------------------------------------
# timing a ring
# ----------------------------------------------------------------------------

def test_ring_without_a_loop_fails(tmp_path):
    ring = read_description(RING)
    netlist = (CASES / "no_loop.v").read_text()
    with pytest.raises(StudyError, match="holds no loop"):
        time_loop(ring, TYPICAL, tmp_path, netlist=netlist)


def test_opensta_warning_fails(tmp_path):
    ring = read_description(RING)
    netlist = verilog(ring).replace("su_inv_1 stage5", "su_nokit_1 stage5")
    with pytest.raises(StudyError, match="OpenSTA failed .*su_nokit_1"):
        time_loop(ring, TYPICAL, tmp_path, netlist=netlist)


def test_liberty_without_the_cell_fails(tmp_path):
    text = TYPICAL.read_text()
    start = text.index('cell ("su_dlxtp_1")')
    end = text.index('cell ("su_dlxtn_1")')
    liberty = tmp_path / "no_dlxtp.lib"
    liberty.write_text(text[:start] + text[end:])
    with pytest.raises(StudyError, match="no cell su_dlxtp_1"):
        time_loop(read_description(RING), liberty, tmp_path / "run")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(StudyError, match="no Liberty"):
        time_loop(read_description(RING), tmp_path / "nokit.lib", tmp_path / "run")


def test_missing_opensta_fails(tmp_path):
    with pytest.raises(StudyError, match="OpenSTA .* is not installed"):
        time_loop(read_description(RING), TYPICAL, tmp_path, sta=str(tmp_path / "no_sta"))


# ----------------------------------------------------------------------------
# hand sum of the table values
# ----------------------------------------------------------------------------

def hand_sum(ring, library, rounds=4):
    """Both edges round the loop from the Liberty tables, each stage at the
    slew that the stage before it gives and the load of its own net."""
    count = len(ring.stages)

    def pin(cell, name):
        return library.cell(cell).pin(name)

    def load(index, edge):
        after = ring.stages[(index + 1) % count].cell
        pins = [pin(after, ROLES[after][0])]
        if index == 0:
            pins.append(pin("su_inv_1", "A"))      # the divider's buffer
        return ring.stages[index].wire_ff / 1000 + sum(
            item.number(f"{edge}_capacitance") for item in pins)

    def arc(index, edge_in, slew):
        cell = ring.stages[index].cell
        through, output, _ = ROLES[cell]
        edge_out = edge_in
        if cell in INVERTING:
            edge_out = "fall" if edge_in == "rise" else "rise"
        (timing,) = pin(cell, output).timing(related_pin=through, timing_type="combinational")
        cap = load(index, edge_out)
        return (edge_out, timing.table(f"cell_{edge_out}").at(slew, cap),
                timing.table(f"{edge_out}_transition").at(slew, cap))

    # from ring0 rising, twice round, until the slew settles
    edge, slew = "rise", 0.05
    for _ in range(rounds):
        legs = {"rise": 0.0, "fall": 0.0, "opened_rise": 0.0, "opened_fall": 0.0}
        leg = edge
        for step in range(2 * count):
            index = (step + 1) % count
            edge, delay, slew = arc(index, edge, slew)
            if index == 0:
                legs[f"opened_{edge}"] += delay
                leg = edge
            else:
                legs[leg] += delay
    return legs


def test_opensta_sum_matches_a_hand_sum(tmp_path):
    ring = read_description(RING)
    loop = time_loop(ring, TYPICAL, tmp_path)
    hand = hand_sum(ring, read_liberty(TYPICAL))

    # each leg within 1 %, so that one latch's D to Q (near 8 % of a leg),
    # a swapped edge or a factor of 2 is caught
    assert loop.rise_ns == pytest.approx(hand["rise"], rel=0.01)
    assert loop.fall_ns == pytest.approx(hand["fall"], rel=0.01)
    assert loop.opened_rise_ns == pytest.approx(hand["opened_rise"], rel=0.01)
    assert loop.opened_fall_ns == pytest.approx(hand["opened_fall"], rel=0.01)
    assert loop.total_ns == pytest.approx(sum(hand.values()), rel=0.01)


# ----------------------------------------------------------------------------
# pending list
# ----------------------------------------------------------------------------

def test_listed_rings(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open items\nstudy:ring_vs_liberty:ring_su_inv_1  1.0 ns against 1.2 ns\n"
                    "doc:bench_pages  none yet\n")
    assert pending_rings(path) == {"ring_su_inv_1"}


def test_study_listed_as_not_built_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("study:ring_vs_liberty  not built\n")
    with pytest.raises(StudyError, match="listed as not built"):
        pending_rings(path)


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(StudyError, match="no pending list"):
        pending_rings(tmp_path / "pending")


def test_miss_without_a_row_is_reported():
    results = [result("ring_su_inv_1", 2.0, 2.3), result("ring_su_inv_2", 2.0, 2.1)]
    (message,) = check_pending(results, set())
    assert "ring_su_inv_1 misses" in message


def test_row_without_a_miss_is_reported():
    results = [result("ring_su_inv_1", 2.0, 2.1)]
    (message,) = check_pending(results, {"ring_su_inv_1"})
    assert "agrees within" in message


def test_listed_miss_passes():
    assert check_pending([result("ring_su_inv_1", 2.0, 2.3)], {"ring_su_inv_1"}) == []
