# ----------------------------------------------------------------------------
# test_bench_page.py  Ring bench pages and their check
# ----------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from su130.structures import bench_page, die
from su130.structures.bench_page import (PageError, array_page, chain_figures, chain_page,
                                         committed_commit, corners_of, die_page, figures,
                                         ring_page, scan_figures, timing_figures)
from su130.structures.chain import read_description as read_chain
from su130.structures.ring import read_description

CASES  = Path("tests/cases/bench_page")
LIMITS = "signoff/su130.limits.toml"
CORNERS = corners_of(LIMITS)


@pytest.fixture
def benches(tmp_path):
    folder = tmp_path / "bench"
    shutil.copytree(CASES / "bench", folder)
    return folder


@pytest.fixture
def timing(tmp_path):
    folder = tmp_path / "timing"
    shutil.copytree(CASES / "timing", folder)
    return folder


def log(folder, ring, corner):
    return folder / ring / corner / "command.log"


# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------

def test_one_start_and_divider_share():
    found, ratios = figures(CASES / "bench", read_description("rings/ring_su_dlrtp_1.toml"),
                            CORNERS)
    assert found["tt_025C_1v80"] == {"": (1.81319, 2.15436)}
    assert ratios == {"tt_025C_1v80": 0.499999, "ss_100C_1v60": 0.5, "ff_n40C_1v95": 0.5}


def test_both_start_states():
    found, ratios = figures(CASES / "bench", read_description("rings/ring_su_dlclkp_1.toml"),
                            CORNERS)
    assert set(found["ss_100C_1v60"]) == {"start0", "start1"}
    assert ratios == {}


def test_stopped_ring_fails(benches):
    log(benches, "ring_su_dlrtp_1", "ss_100C_1v60").write_text("swing_pct = 0.5\n")
    with pytest.raises(PageError, match="did not run"):
        figures(benches, read_description("rings/ring_su_dlrtp_1.toml"), CORNERS)


def test_missing_corner_fails(benches):
    log(benches, "ring_su_dlrtp_1", "ff_n40C_1v95").unlink()
    with pytest.raises(PageError, match="no bench output of ring_su_dlrtp_1 at ff_n40C_1v95"):
        figures(benches, read_description("rings/ring_su_dlrtp_1.toml"), CORNERS)


def test_garbled_figure_fails(benches):
    path = log(benches, "ring_su_dlrtp_1", "tt_025C_1v80")
    path.write_text(path.read_text().replace("1.81319", "1.81.319"))
    with pytest.raises(PageError, match="'1.81.319' is not a number"):
        figures(benches, read_description("rings/ring_su_dlrtp_1.toml"), CORNERS)


def test_start_states_that_differ_between_corners_fail(benches):
    path = log(benches, "ring_su_dlclkp_1", "ff_n40C_1v95")
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith("start1")) + "\n")
    with pytest.raises(PageError, match="start states differ"):
        figures(benches, read_description("rings/ring_su_dlclkp_1.toml"), CORNERS)


def test_divider_share_at_some_corners_fails(benches):
    path = log(benches, "ring_su_dlrtp_1", "ss_100C_1v60")
    path.write_text(path.read_text().replace("divider_ratio = 0.5\n", ""))
    with pytest.raises(PageError, match="some corners only"):
        figures(benches, read_description("rings/ring_su_dlrtp_1.toml"), CORNERS)


# ----------------------------------------------------------------------------
# page
# ----------------------------------------------------------------------------

def test_page_levels_and_figures(tmp_path):
    text = ring_page("su_dlrtp_1", "rings", CASES / "bench", CORNERS, "abc1234")
    assert "ring_select3, ring_select2, ring_select1 and ring_select0 low, high, low" in text
    assert "ring_select0  input      high" in text
    assert "1.813             551.5                 2.154" in text
    assert "at commit abc1234." in text
    path = tmp_path / "ring_su_dlrtp_1.rst"
    path.write_text(text)
    assert committed_commit(path) == "abc1234"


def test_clock_gate_page_has_a_row_for_each_start():
    text = ring_page("su_dlclkp_1", "rings", CASES / "bench", CORNERS, "abc1234")
    rows = [line for line in text.splitlines() if line.startswith(("tt_", "ss_", "ff_"))]
    assert [row.split("  ")[0] for row in rows] == ["tt_025C_1v80"] * 2 + ["ss_100C_1v60"] * 2 \
        + ["ff_n40C_1v95"] * 2
    assert sum("set to 0" in row for row in rows) == 3
    assert "loads its tied-high GATE" in text


def test_page_without_a_run_section_fails(tmp_path):
    path = tmp_path / "ring_su_dlrtp_1.rst"
    path.write_text("no run here\n")
    with pytest.raises(PageError, match="no single commit"):
        committed_commit(path)


def test_missing_page_fails(tmp_path):
    with pytest.raises(PageError, match="no committed bench page"):
        committed_commit(tmp_path / "ring_su_dlrtp_1.rst")


# ----------------------------------------------------------------------------
# check
# ----------------------------------------------------------------------------

def check(folder, benches, timing=CASES / "timing"):
    return bench_page.main([str(folder), "--check", "--benches", str(benches),
                            "--timing", str(timing)])


def write_pages(folder, benches, monkeypatch):
    monkeypatch.setattr(bench_page, "head", lambda: "abc1234")
    folder.mkdir()
    for cell in ("su_dlrtp_1", "su_dlclkp_1"):
        text = ring_page(cell, "rings", benches, CORNERS, "abc1234")
        (folder / f"ring_{cell}.rst").write_text(text)
    (folder / "chain64.rst").write_text(chain_page("chains", benches, CORNERS, "abc1234"))
    (folder / "array8x8.rst").write_text(array_page(CASES / "timing", benches, CORNERS,
                                                    "abc1234"))
    (folder / "su_testdie.rst").write_text(die_page(CASES / "timing", benches, CORNERS,
                                                    "abc1234"))


def test_check_of_two_rings(tmp_path, benches, monkeypatch):
    pages = tmp_path / "pages"
    write_pages(pages, benches, monkeypatch)
    monkeypatch.setattr(bench_page, "RINGS", {"su_dlrtp_1": 2, "su_dlclkp_1": 7})
    assert check(pages, benches) == 0


def test_check_fails_on_a_changed_figure(tmp_path, benches, monkeypatch, capsys):
    pages = tmp_path / "pages"
    write_pages(pages, benches, monkeypatch)
    monkeypatch.setattr(bench_page, "RINGS", {"su_dlrtp_1": 2, "su_dlclkp_1": 7})
    path = log(benches, "ring_su_dlrtp_1", "tt_025C_1v80")
    path.write_text(path.read_text().replace("1.81319", "1.81419"))
    assert check(pages, benches) == 1
    assert "+tt_025C_1v80  1.80     25               1.814" in capsys.readouterr().out


def test_check_fails_on_a_changed_chain_figure(tmp_path, benches, monkeypatch, capsys):
    pages = tmp_path / "pages"
    write_pages(pages, benches, monkeypatch)
    monkeypatch.setattr(bench_page, "RINGS", {"su_dlrtp_1": 2, "su_dlclkp_1": 7})
    path = log(benches, "chain64_loop", "ss_100C_1v60")
    text = path.read_text()
    value = next(line for line in text.splitlines() if line.startswith("period_ns"))
    path.write_text(text.replace(value, "period_ns = 40"))
    assert check(pages, benches) == 1
    assert "+ss_100C_1v60" in capsys.readouterr().out


def test_check_fails_without_bench_output(tmp_path, benches, monkeypatch):
    pages = tmp_path / "pages"
    write_pages(pages, benches, monkeypatch)
    monkeypatch.setattr(bench_page, "RINGS", {"su_dlrtp_1": 2, "su_inv_1": 19})
    assert check(pages, benches) == 1


# ----------------------------------------------------------------------------
# chain64
# ----------------------------------------------------------------------------

def test_chain_figures_at_every_corner():
    found = chain_figures(CASES / "bench", read_chain("chains/chain64.toml"), CORNERS)
    assert set(found) == {corner.name for corner in CORNERS}
    assert all(entry["edges_least"] == entry["edges_most"] == 1 for entry in found.values())


def test_chain_bench_that_stopped_fails(benches):
    log(benches, "chain64_loop", "tt_025C_1v80").write_text(
        "swing_pct = 0.5\nedges_least = 1\nedges_most = 1\n")
    with pytest.raises(PageError, match="no period_ns, divided_mhz"):
        chain_figures(benches, read_chain("chains/chain64.toml"), CORNERS)


def test_chain_delay_bench_missing_fails(benches):
    log(benches, "chain64_delay", "ff_n40C_1v95").unlink()
    with pytest.raises(PageError, match="no bench output of chain64_delay at ff_n40C_1v95"):
        chain_figures(benches, read_chain("chains/chain64.toml"), CORNERS)


def test_chain_page_names_the_loop_code_and_settling_time():
    text = chain_page("chains", CASES / "bench", CORNERS, "abc1234")
    assert "code 9" in text and "25 ns" in text
    assert "at commit abc1234." in text


def test_chain_shift_step_follows_the_timing_run():
    text = " ".join(chain_page("chains", CASES / "bench", CORNERS, "abc1234").split())
    assert "each step of 100 ns. chain_phase1 is high from 0 to 25 ns" in text
    assert "chain_phase2 from 50 to 75 ns" in text
    assert "Change chain_in as chain_phase2 falls, 25 ns before chain_phase1 rises" in text
    assert "read chain_out as chain_phase1 rises" in text


# ----------------------------------------------------------------------------
# array8x8
# ----------------------------------------------------------------------------

def test_scan_flop_figures_at_every_corner():
    found = scan_figures(CASES / "bench", CORNERS)
    assert found["ff_n40C_1v95"]["hold_margin_ns"] == 0.221
    assert {entry["errors"] for entry in found.values()} == {0}


def test_scan_flop_bench_that_stopped_fails(benches):
    log(benches, "scan_flop", "ss_100C_1v60").write_text("errors = 2\n")
    with pytest.raises(PageError, match="no clk_q_rise_ns, clk_q_fall_ns, hold_margin_ns"):
        scan_figures(benches, CORNERS)


def test_scan_flop_bench_missing_fails(benches):
    log(benches, "scan_flop", "tt_025C_1v80").unlink()
    with pytest.raises(PageError, match="no bench output of scan_flop at tt_025C_1v80"):
        scan_figures(benches, CORNERS)


def test_array_page_gives_the_map_and_the_clock_rate():
    text = array_page(CASES / "timing", CASES / "bench", CORNERS, "abc1234")
    assert "0    su_dlxtp_1    su_dlclkp_1   su_dlxtn_1" in text
    assert "bench clock of 10 MHz" in text
    assert "ff_n40C_1v95  1.95     -40              0       0.301" in text


def test_array_page_gives_the_write_window_and_the_worst_hold():
    text = " ".join(array_page(CASES / "timing", CASES / "bench", CORNERS, "abc1234").split())
    assert "every other input changed at least 25 ns before" in text
    assert "the address and array_data only 25 ns after it rises" in text
    assert "fails hold by up to 0.623 ns (ss)" in text


@pytest.mark.parametrize("slacks, least, corner", [
    ((-0.412, -0.623, 0.042), -0.623, "ss"),
    ((-0.623, -0.412, 0.042), -0.623, "tt"),
    ((0.042, 0.051, 0.038), 0.038, "ff"),
])
def test_write_hold_takes_the_least_slack(slacks, least, corner):
    found = {item.name: {"write_hold_slack_ns": slack} for item, slack in zip(CORNERS, slacks)}
    assert bench_page.write_hold(found, CORNERS)[0] == least
    assert bench_page.write_hold(found, CORNERS)[1].process == corner


def test_array_page_with_the_write_hold_met(timing):
    for corner in ("tt_025C_1v80", "ss_100C_1v60"):
        path = figures_file(timing, corner)
        text = path.read_text().replace("write_hold_slack_ns = -", "write_hold_slack_ns = ")
        path.write_text(text)
    page = " ".join(array_page(timing, CASES / "bench", CORNERS, "abc1234").split())
    assert "meets hold by 0.042 ns at the least (ff)" in page


def test_array_page_without_timing_figures_fails(timing):
    figures_file(timing, "tt_025C_1v80").unlink()
    with pytest.raises(PageError, match="no timing figures"):
        array_page(timing, CASES / "bench", CORNERS, "abc1234")


def test_check_fails_on_a_changed_scan_flop_figure(tmp_path, benches, monkeypatch, capsys):
    pages = tmp_path / "pages"
    write_pages(pages, benches, monkeypatch)
    monkeypatch.setattr(bench_page, "RINGS", {"su_dlrtp_1": 2, "su_dlclkp_1": 7})
    path = log(benches, "scan_flop", "ff_n40C_1v95")
    path.write_text(path.read_text().replace("0.221", "0.222"))
    assert check(pages, benches) == 1
    assert "+ff_n40C_1v95" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# su_testdie
# ----------------------------------------------------------------------------

def section(text, heading):
    return text.split(f"\n{heading}\n")[1].split("\n\n\n")[0]


def figures_file(folder, corner):
    return folder / corner / "figures.log"


def test_die_page_lists_every_pin():
    pins = section(die_page(CASES / "timing", None, CORNERS, "abc1234"), "1 Pins")
    module = die.die()
    for pin in module.inputs:
        assert any(line.split()[:2] == [pin, "input"] for line in pins.splitlines()), pin
    for pin in module.outputs:
        assert any(line.split()[:2] == [pin, "output"] for line in pins.splitlines()), pin


def test_pin_without_levels_fails(monkeypatch):
    levels = bench_page.die_levels()
    del levels["scan_in"]
    monkeypatch.setattr(bench_page, "die_levels", lambda: levels)
    with pytest.raises(PageError, match="no level of scan_in"):
        die_page(CASES / "timing", None, CORNERS, "abc1234")


def test_die_page_gives_the_figures_and_the_misses():
    text = die_page(CASES / "timing", None, CORNERS, "abc1234")
    timing = section(text, "5 Test modes and timing")
    rows = [line.split() for line in timing.splitlines()]
    assert ["write", "hold", "slack", "-0.412", "-0.623", "0.042"] in rows
    assert ["scan", "time", "borrowed", "0.000", "0.092", "0.001"] in rows
    assert "negative at tt_025C_1v80 and ss_100C_1v60." in " ".join(timing.split())
    assert "change these inputs only 25 ns after array_clock rises." in " ".join(timing.split())
    assert "at commit abc1234." in text


def test_missing_timing_figures_fail(timing):
    figures_file(timing, "ss_100C_1v60").unlink()
    with pytest.raises(PageError, match="no timing figures"):
        timing_figures(timing, CORNERS)


def test_garbled_timing_figure_fails(timing):
    path = figures_file(timing, "tt_025C_1v80")
    path.write_text(path.read_text().replace("-0.412", "-0.4.12"))
    with pytest.raises(PageError, match="'-0.4.12' is not a number"):
        timing_figures(timing, CORNERS)


def test_timing_figure_missing_for_one_mode_fails(timing):
    path = figures_file(timing, "ff_n40C_1v95")
    path.write_text(path.read_text().replace("chain_pulse_slack_ns = 24.977\n", ""))
    with pytest.raises(PageError, match="no chain_pulse_slack_ns"):
        timing_figures(timing, CORNERS)


def test_check_fails_on_a_changed_timing_figure(tmp_path, benches, timing, monkeypatch,
                                                capsys):
    pages = tmp_path / "pages"
    write_pages(pages, benches, monkeypatch)
    monkeypatch.setattr(bench_page, "RINGS", {"su_dlrtp_1": 2, "su_dlclkp_1": 7})
    path = figures_file(timing, "ss_100C_1v60")
    path.write_text(path.read_text().replace("0.092", "0.093"))
    assert check(pages, benches, timing) == 1
    assert "+scan" in capsys.readouterr().out
