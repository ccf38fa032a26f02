# ----------------------------------------------------------------------------
# test_kit_comparison.py  Kit lookups, shared benches and the page
# ----------------------------------------------------------------------------

import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from su130.char.cells import cell as describe
from su130.char.spice import Corner, SimulationError, netlist_models, write_deck
from su130.studies import kit, kit_page
from su130.studies.kit_comparison import (KITS, LOAD, SLEW, StudyError, input_edge, main,
                                          measure)

CASES     = Path("tests/cases/kit")
EXTRACTED = Path("build/extracted")
TYPICAL   = Path("lib/su130__tt_025C_1v80.lib")
TT        = Corner("tt_025C_1v80", "tt", 1.8, 25)
HS_TT     = Path(KITS["hs"]["liberty"].format(corner="tt_025C_1v80"))
HD_TT     = Path(KITS["hd"]["liberty"].format(corner="tt_025C_1v80"))
HS_INV    = "sky130_fd_sc_hs__inv_1"
HD_INV    = "sky130_fd_sc_hd__inv_1"
NEGATIVE  = {"rise": "fall", "fall": "rise"}


def lerp(a, b, t):
    return a + t * (b - a)


# ----------------------------------------------------------------------------
# hand checks of kit table lookups at an off-grid point
# ----------------------------------------------------------------------------

def test_hs_lookup_is_the_hand_bilinear_value():
    # hs inv_1 cell_rise, slew rows 0.05855 and 0.08782 ns, load columns 0
    # and 0.00894 pF of the platform's tt Liberty
    t = (0.07 - 0.05855) / (0.08782 - 0.05855)
    u = (0.006 - 0.0) / (0.00894 - 0.0)
    hand = lerp(lerp(0.02625, 0.06972, u), lerp(0.03035, 0.08109, u), t)
    library = kit.read_cells(HS_TT, [HS_INV])
    figures = kit.arc(library, HS_INV, "A", "Y", 0.07e-9, 6e-15, 1.8, NEGATIVE)
    assert figures["rise"]["delay"] == pytest.approx(hand * 1e-9, rel=1e-9)
    assert figures["rise"]["delay"] != pytest.approx(figures["fall"]["delay"], rel=0.1)


def test_hd_lookup_is_the_hand_bilinear_value():
    # hd inv_1 cell_fall, slew rows 0.0531329 and 0.122474 ns, load columns
    # 0.00356533 and 0.00952062 pF of the kit's tt Liberty
    t = (0.07 - 0.0531329) / (0.122474 - 0.0531329)
    u = (0.006 - 0.00356533) / (0.00952062 - 0.00356533)
    hand = lerp(lerp(0.0410519, 0.0615784, u), lerp(0.0579953, 0.087258, u), t)
    library = kit.read_cells(HD_TT, [HD_INV])
    figures = kit.arc(library, HD_INV, "A", "Y", 0.07e-9, 6e-15, 1.8, NEGATIVE)
    assert figures["fall"]["delay"] == pytest.approx(hand * 1e-9, rel=1e-9)


# ----------------------------------------------------------------------------
# su130 and hd on the same bench
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def inverters(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kit")
    ours = measure(describe("su_inv_1"), TT, EXTRACTED / "su_inv_1.spice", folder / "su")
    theirs = measure(replace(describe("su_inv_1"), name=HD_INV), TT,
                     EXTRACTED / "hd" / f"{HD_INV}.spice", folder / "hd")
    return ours, theirs, folder


def test_su130_bench_agrees_with_its_own_liberty(inverters):
    ours, _, _ = inverters
    library = kit.read_cells(TYPICAL, ["su_inv_1"])
    timing = library.cell("su_inv_1").pin("Y").timing(related_pin="A")[0]
    point = {"input_net_transition": SLEW / 1e-9, "total_output_net_capacitance": LOAD / 1e-12}
    measured = ours["arcs"][0]["edges"]
    for edge in ("rise", "fall"):
        delay = kit.at_point(timing, f"cell_{edge}", point) * 1e-9
        slew = kit.at_point(timing, f"{edge}_transition", point) * 1e-9
        assert measured[edge]["delay"] == pytest.approx(delay, rel=0.02)
        assert measured[edge]["slew"] == pytest.approx(slew, rel=0.02)
    rise, fall = measured["rise"]["delay"], measured["fall"]["delay"]
    assert abs(rise - fall) > 0.1 * rise, "case cannot tell rise from fall"
    assert ours["capacitance"]["A"] == pytest.approx(kit.capacitance(library, "su_inv_1", "A"),
                                                     rel=0.02)
    assert ours["leakage"] == pytest.approx(kit.leakage(library, "su_inv_1"), rel=0.02)


def test_su130_energy_agrees_with_its_own_liberty(inverters):
    ours, _, _ = inverters
    library = kit.read_cells(TYPICAL, ["su_inv_1"])
    power = library.cell("su_inv_1").pin("Y").children("internal_power")[0]
    point = {"input_transition_time": SLEW / 1e-9, "total_output_net_capacitance": LOAD / 1e-12}
    rise = kit.at_point(power, "rise_power", point) * 1e-12
    assert ours["arcs"][0]["edges"]["rise"]["energy"] == pytest.approx(rise, rel=0.02)


def test_both_cells_run_on_the_same_deck(inverters):
    _, _, folder = inverters

    def shared(path):
        return [line for line in path.read_text().splitlines()
                if not line.startswith(("* ", "xdut ")) and "/extracted/" not in line]

    ours, theirs = shared(folder / "su" / "deck.sp"), shared(folder / "hd" / "deck.sp")
    assert ours == theirs
    assert any("models_fet." in line for line in ours), "the model lines are missing"


def test_hd_bench_stands_near_the_hd_liberty(inverters):
    _, theirs, _ = inverters
    library = kit.read_cells(HD_TT, [HD_INV])
    figures = kit.arc(library, HD_INV, "A", "Y", SLEW, LOAD, 1.8, NEGATIVE)
    for edge in ("rise", "fall"):
        assert theirs["arcs"][0]["edges"][edge]["delay"] == pytest.approx(
            figures[edge]["delay"], rel=0.25)
        assert theirs["arcs"][0]["edges"][edge]["energy"] == pytest.approx(
            figures[edge]["energy"], abs=2e-15)


@pytest.mark.parametrize("name, whole", [
    ("su_inv_1", False), (HD_INV, False), ("sky130_fd_sc_hd__dlxtp_1", True),
    ("sky130_fd_sc_hd__conb_1", True)])
def test_deck_takes_the_whole_models_only_for_other_devices(tmp_path, name, whole):
    folder = EXTRACTED / "hd" if name.startswith("sky130") else EXTRACTED
    cell = describe("su_conb_1" if "conb" in name else
                    "su_dlxtp_1" if "dlxtp" in name else "su_inv_1")
    write_deck(tmp_path / "deck.sp", name, folder / f"{name}.spice", TT, cell.inputs,
               cell.outputs)
    lines = (tmp_path / "deck.sp").read_text().splitlines()
    assert any(line.startswith(".lib ") for line in lines) is whole
    assert any("models_fet." in line for line in lines) is not whole


def test_instance_without_a_model_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt nokit_inv_1 A Y\nX0 w=1\n.ends nokit_inv_1\n")
    with pytest.raises(SimulationError, match="instance without a model"):
        netlist_models(broken)


def test_input_edge_follows_the_side_state():
    mux = describe("su_mux2_1")
    select = [item for item in mux.arcs if item.pin == "S"]
    rising = [item for item in select if any(edge == "rise" for *_, edge in item.events)]
    falling = [item for item in select if any(edge == "fall" for *_, edge in item.events)]
    assert [input_edge(item, "rise") for item in rising] == ["rise", "fall"]
    assert [input_edge(item, "fall") for item in falling] == ["fall", "rise"]
    gate = [item for item in describe("su_dlxtp_1").arcs if item.pin == "GATE"][0]
    assert input_edge(gate, "fall") == "rise"


def test_input_edge_missing_from_the_sequence():
    settled = [item for item in describe("su_mux2_1").arcs if item.pin == "S"][0]
    with pytest.raises(StudyError, match="no fall"):
        input_edge(settled, "fall")


# ----------------------------------------------------------------------------
# picks in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("available", [
    ["sky130_fd_sc_hs__dlclkp_1", "sky130_fd_sc_hs__dlclkp_4"],
    ["sky130_fd_sc_hs__dlclkp_4", "sky130_fd_sc_hs__dlclkp_1"]])
def test_nearest_drive_in_both_orders(available):
    assert kit.nearest("su_dlclkp_2", available, "sky130_fd_sc_hs__") == "sky130_fd_sc_hs__dlclkp_1"


@pytest.mark.parametrize("available", [
    ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__nand2_3"],
    ["sky130_fd_sc_hd__nand2_3", "sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__inv_2"]])
def test_nearest_tie_takes_the_weaker_in_both_orders(available):
    assert kit.nearest("su_inv_3", available, "sky130_fd_sc_hd__") == "sky130_fd_sc_hd__inv_2"


def test_nearest_without_a_match_fails():
    with pytest.raises(kit.KitError, match="no sky130_fd_sc_hd__dlclkp cell"):
        kit.nearest("su_dlclkp_1", ["sky130_fd_sc_hd__inv_1"], "sky130_fd_sc_hd__")
    with pytest.raises(kit.KitError, match="no drive strength"):
        kit.nearest("su_inv", ["sky130_fd_sc_hd__inv_1"], "sky130_fd_sc_hd__")


@pytest.fixture(scope="module")
def states():
    return kit.read_cells(CASES / "states.lib", ["nokit_slow_first_1", "nokit_slow_second_1"])


@pytest.mark.parametrize("name", ["nokit_slow_first_1", "nokit_slow_second_1"])
def test_slowest_state_and_largest_energy_in_both_orders(states, name):
    figures = kit.arc(states, name, "A", "Y", SLEW, LOAD, 1.8, NEGATIVE)
    half = LOAD * 1.8 ** 2 / 2
    assert figures["rise"]["delay"] == pytest.approx(0.2e-9)
    assert figures["rise"]["slew"] == pytest.approx(0.05e-9)
    assert figures["fall"]["delay"] == pytest.approx(0.3e-9)
    assert figures["fall"]["slew"] == pytest.approx(0.08e-9)

    # output 4 fJ and the input's fall 2 fJ; output 3 fJ and the input's rise 1 fJ
    assert figures["rise"]["energy"] == pytest.approx(6e-15 - half)
    assert figures["fall"]["energy"] == pytest.approx(4e-15 + half)


@pytest.mark.parametrize("name", ["nokit_slow_first_1", "nokit_slow_second_1"])
def test_largest_constraint_and_mean_leakage_in_both_orders(states, name):
    assert kit.constraint(states, name, "A", "CK", "setup", "rise", "rise", SLEW) == \
        pytest.approx(0.09e-9)
    assert kit.constraint(states, name, "A", "CK", "setup", "rise", "fall", SLEW) == \
        pytest.approx(0.07e-9)
    assert kit.leakage(states, name) == pytest.approx(2e-9)


def test_constraint_that_is_not_there_fails(states):
    with pytest.raises(kit.KitError, match="no hold_rising rise_constraint"):
        kit.constraint(states, "nokit_slow_first_1", "A", "CK", "hold", "rise", "rise", SLEW)


# ----------------------------------------------------------------------------
# missing and garbled inputs
# ----------------------------------------------------------------------------

def test_missing_liberty_fails(tmp_path):
    with pytest.raises(kit.KitError, match="no such Liberty file"):
        kit.read_cells(tmp_path / "nokit.lib", ["nokit_inv_1"])


def test_cell_missing_from_liberty_fails():
    with pytest.raises(kit.KitError, match="no cell sky130_fd_sc_hd__nokit_1"):
        kit.read_cells(HD_TT, [HD_INV, "sky130_fd_sc_hd__nokit_1"])


def test_garbled_table_fails():
    library = kit.read_cells(CASES / "garbled.lib", ["nokit_short_row_1"])
    with pytest.raises(kit.KitError, match="value row 2 has 1 entries"):
        kit.arc(library, "nokit_short_row_1", "A", "Y", SLEW, LOAD, 1.8, NEGATIVE)


def test_unparsable_liberty_fails(tmp_path):
    broken = tmp_path / "broken.lib"
    broken.write_text((CASES / "states.lib").read_text().replace("direction : input ;",
                                                                 "direction input ;", 1))
    with pytest.raises(kit.KitError, match="broken.lib:"):
        kit.read_cells(broken, ["nokit_slow_first_1"])


def test_table_without_its_template_fails():
    library = kit.read_cells(CASES / "garbled.lib", ["nokit_no_template_1"])
    with pytest.raises(kit.KitError, match="template variables"):
        kit.arc(library, "nokit_no_template_1", "A", "Y", SLEW, LOAD, 1.8, NEGATIVE)


def test_garbled_number_fails():
    library = kit.read_cells(CASES / "garbled.lib", ["nokit_bad_number_1"])
    with pytest.raises(kit.KitError, match="not a number"):
        kit.capacitance(library, "nokit_bad_number_1", "A")


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(StudyError, match="no extracted netlist"):
        measure(describe("su_inv_1"), TT, tmp_path / "su_inv_1.spice", tmp_path / "run")


def test_study_stops_before_simulating_without_kit_netlists(tmp_path):
    with pytest.raises(StudyError, match="no extracted netlist of sky130_fd_sc_hd__inv_1"):
        main([str(tmp_path / "page.rst"), "su_inv_1", "--kit-netlists", str(tmp_path),
              "--work", str(tmp_path / "work")])
    assert not (tmp_path / "page.rst").exists()


def test_footprint_of_kit_and_project_cells():
    assert kit.footprint(KITS["hs"]["lef"], KITS["hs"]["tech_lef"], HS_INV)["sites"] == 3
    assert kit.footprint(KITS["hd"]["lef"], KITS["hd"]["tech_lef"], HD_INV)["sites"] == 3
    assert kit.footprint("lef/su_inv_1.lef", KITS["hs"]["tech_lef"], "su_inv_1")["sites"] == 2


def test_footprint_without_size_or_whole_sites_fails():
    with pytest.raises(kit.KitError, match="has no SIZE"):
        kit.footprint(CASES / "no_size.lef", KITS["hs"]["tech_lef"], "nokit_inv_1")
    with pytest.raises(kit.KitError, match="not a whole number of sites"):
        kit.footprint(CASES / "no_size.lef", KITS["hs"]["tech_lef"], "nokit_wide_1")
    with pytest.raises(kit.KitError, match="no MACRO nokit_nand2_1"):
        kit.footprint(CASES / "no_size.lef", KITS["hs"]["tech_lef"], "nokit_nand2_1")


# ----------------------------------------------------------------------------
# the page
# ----------------------------------------------------------------------------

def figures(name, rise, fall):
    return {"cell": name, "arcs": [{"pin": "A", "output": "Y",
                                    "edges": {"rise": {"delay": rise}, "fall": {"delay": fall}}}]}


def test_area_delay_product_by_hand():
    # 3.1968 um2 at (96 + 64) / 2 ps against 4.7952 um2 at (90 + 66) / 2 ps
    ratio = kit_page.area_delay(3.1968, figures("su_inv_1", 96e-12, 64e-12),
                                4.7952, figures("hs", 90e-12, 66e-12))
    assert ratio == pytest.approx(3.1968 * 80 / (4.7952 * 78))


def test_area_delay_needs_both_edges():
    broken = {"cell": "su_inv_1", "arcs": [{"pin": "A", "output": "Y",
                                            "edges": {"rise": {"delay": 1e-10}}}]}
    with pytest.raises(kit_page.PageError, match="lacks a rise or a fall"):
        kit_page.area_delay(1.0, broken, 1.0, figures("hs", 1e-10, 1e-10))


def test_table_rejects_a_short_row():
    with pytest.raises(kit_page.PageError, match="2 cells for 3 columns"):
        kit_page.table(["cell", "a", "b"], [["su_inv_1", "1"]])


PAGE = """\
3.1 Delay
---------

Delay is listed below.

========  ======  ====  =====
cell      arc     edge  su130
========  ======  ====  =====
su_inv_1  A to Y  rise  {rise}
su_inv_1  A to Y  fall  64.2
========  ======  ====  =====
"""


def write(path, text):
    path.write_text(text)
    return path


@pytest.mark.parametrize("rise, differs", [("96.6", False), ("99.4", False), ("99.6", True),
                                           ("93.8", False), ("93.6", True), ("none", True)])
def test_page_comparison_limit(tmp_path, rise, differs):
    committed = write(tmp_path / "committed.rst", PAGE.format(rise="96.6"))
    rebuilt = write(tmp_path / "rebuilt.rst", PAGE.format(rise=rise))
    assert bool(kit_page.compare(committed, rebuilt)) is differs


def test_page_comparison_reports_a_changed_label(tmp_path):
    committed = write(tmp_path / "committed.rst", PAGE.format(rise="96.6"))
    changed = PAGE.format(rise="96.6").replace("A to Y  fall", "B to Y  fall")
    rebuilt = write(tmp_path / "rebuilt.rst", changed)
    assert kit_page.compare(committed, rebuilt) == [
        "3.1 Delay: su_inv_1, arc: A to Y against B to Y"]


def test_page_comparison_of_missing_or_garbled_pages_fails(tmp_path):
    committed = write(tmp_path / "committed.rst", PAGE.format(rise="96.6"))
    with pytest.raises(kit_page.PageError, match="no such page"):
        kit_page.compare(committed, tmp_path / "rebuilt.rst")
    cut = "\n".join(PAGE.format(rise="96.6").splitlines()[:-1])
    unclosed = write(tmp_path / "unclosed.rst", cut)
    with pytest.raises(kit_page.PageError, match="is not closed"):
        kit_page.compare(committed, unclosed)
    empty = write(tmp_path / "empty.rst", "3.1 Delay\n---------\n\nNo table.\n")
    with pytest.raises(kit_page.PageError, match="no table"):
        kit_page.compare(committed, empty)


def test_committed_page_covers_every_cell_and_corner():
    with open("signoff/su130.toml", "rb") as handle:
        names = set(tomllib.load(handle)["library"]["cells"])
    text = Path("doc/kit_comparison.rst").read_text()
    tables = kit_page.read_tables("doc/kit_comparison.rst")
    for corner in ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"):
        assert f"({corner})" in text
    area = [rows for title, _, rows in tables if title.endswith("Cells and area")]
    assert {row[0] for row in area[0]} == names
    delay = [rows for title, _, rows in tables if title.endswith("Delay")]
    assert len(delay) == 3
    for rows in delay:
        assert {row[0] for row in rows} == names - {"su_conb_1"}


def goal_data(delay, energy):
    ours = {"cell": "su_inv_1", "arcs": [{"pin": "A", "output": "Y", "edges": {
        "rise": {"delay": delay, "energy": energy}, "fall": {"delay": 50e-12, "energy": 1e-15}}}]}
    hs = {"cell": "hs", "arcs": [{"pin": "A", "output": "Y", "edges": {
        "rise": {"delay": 90e-12, "energy": 10e-15}, "fall": {"delay": 60e-12, "energy": 5e-15}}}]}
    return {"su130": {"su_inv_1": ours}, "hs Liberty": {"su_inv_1": hs}}


@pytest.mark.parametrize("delay, energy, missed", [
    (90e-12, 8e-15, []),
    (90.01e-12, 8e-15, ["delay"]),
    (90e-12, 8.01e-15, ["energy"]),
    (91e-12, 9e-15, ["delay", "energy"])])
def test_goal_misses_just_past_each_limit(delay, energy, missed):
    misses, counts = kit_page.goal_misses(["su_inv_1"], goal_data(delay, energy))
    assert [miss[3] for miss in misses] == missed
    assert all(miss[2] == "rise" for miss in misses)
    assert counts == {("su_inv_1", "delay"): 2, ("su_inv_1", "energy"): 2}
