# ----------------------------------------------------------------------------
# test_template.py  Row template against its stated numbers
# ----------------------------------------------------------------------------

import copy
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from su130 import template as row
from su130.template import TemplateError, read_template

CASES = Path(__file__).parent / "cases" / "template"

LOGIC_CELL = "sky130_fd_sc_hs__inv_1"
TAP_CELL   = "sky130_fd_sc_hs__tapvpwrvgnd_1"


# ----------------------------------------------------------------------------
# stated row template
# ----------------------------------------------------------------------------

EXPECTED = {
    "site_name":         "unit",
    "site_width":        0.48,
    "site_height":       3.33,
    "li1_pitch":         0.48,
    "li1_direction":     "vertical",
    "li1_offset":        0.24,
    "li1_width":         0.17,
    "met1_pitch":        0.37,
    "met1_direction":    "horizontal",
    "met1_offset":       0.185,
    "mcon_width":        0.17,
    "met1_rail_width":   0.49,
    "met1_rail_centres": (0.0, 3.33),
    "li1_rail_width":    0.17,
    "mcon_rail_pitch":   0.48,
    "mcon_rail_offset":  0.24,
    "npc_band":          (1.23, 1.73),
    "pin_layer":         "li1",
    "nwell_bottom":      1.66,
    "nwell_top":         3.52,
    "nwell_overhang":    0.19,
    "implant_split":     1.66,
    "nsdm_bottom":       -0.19,
    "psdm_top":          3.52,
    "areaid_standardc":  (81, 4),
    "tap_cell":          TAP_CELL,
    "tap_distance":      14.0,
    "fill_cells":        ("sky130_fd_sc_hs__fill_1", "sky130_fd_sc_hs__fill_2",
                          "sky130_fd_sc_hs__fill_4", "sky130_fd_sc_hs__fill_8"),
}


def same(value, expected):
    if isinstance(expected, (str, tuple)):
        return type(value) is type(expected) and value == pytest.approx(expected, abs=1e-9)
    return isinstance(value, (int, float)) and value == pytest.approx(expected, abs=1e-9)


# ----------------------------------------------------------------------------
# platform inputs
# ----------------------------------------------------------------------------

PLATFORM = {
    "tech_lef": row.TECH_LEF,
    "cell_lef": row.CELL_LEF,
    "cell_gds": row.CELL_GDS,
    "tracks":   row.TRACKS,
    "tapcell":  row.TAPCELL,
    "config":   row.CONFIG,
    "layers":   row.LAYERS,
}

SITE_UNIT  = ("SITE unit\n", "END unit\n")
LAYER_MET1 = ("LAYER met1\n", "END met1\n")
MACRO_INV  = (f"MACRO {LOGIC_CELL}\n", f"END {LOGIC_CELL}\n")


def inputs(**changes):
    return {**PLATFORM, **changes}


def planted(tmp_path, name, scope, old, new):
    text = Path(PLATFORM[name]).read_text()
    start, end = 0, len(text)
    if scope is not None:
        start = text.index(scope[0])
        end = text.index(scope[1], start)
    assert text.count(old, start, end) == 1, f"{old!r} is not unique in its scope"
    at = text.index(old, start, end)
    path = tmp_path / Path(PLATFORM[name]).name
    path.write_text(text[:at] + new + text[at + len(old):])
    return path


@pytest.fixture(scope="module")
def table():
    return read_template()


# ----------------------------------------------------------------------------
# table against stated numbers
# ----------------------------------------------------------------------------

def test_keys_match_expected(table):
    assert sorted(set(table) - set(EXPECTED)) == [], "key without an expected value"
    assert sorted(set(EXPECTED) - set(table)) == [], "expected key not read"


@pytest.mark.parametrize("key", EXPECTED)
def test_entry_matches_expected(table, key):
    assert key in table
    assert same(table[key].value, EXPECTED[key]), f"{key} = {table[key].value!r}"


def test_every_entry_has_source(table):
    for key, entry in table.items():
        assert isinstance(entry, row.Entry)
        assert isinstance(entry.source, str) and entry.source.strip(), key


def test_template_holds_values_alone(table):
    assert row.template() == {key: entry.value for key, entry in table.items()}


# ----------------------------------------------------------------------------
# missing inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", PLATFORM)
def test_missing_input_raises(tmp_path, name):
    with pytest.raises(TemplateError, match="file not found"):
        read_template(**inputs(**{name: tmp_path / "absent"}))


# ----------------------------------------------------------------------------
# garbled text inputs
# ----------------------------------------------------------------------------

TEXT_CASES = [
    pytest.param("tech_lef", SITE_UNIT, "SIZE 0.48 BY 3.33 ;", "SIZE 0.48 3.33 ;",
                 "SIZE is garbled", id="site_size_without_by"),
    pytest.param("tech_lef", SITE_UNIT, "SIZE 0.48 BY 3.33 ;", "SIZE abc BY 3.33 ;",
                 "site width is not a number", id="site_width_not_number"),
    pytest.param("tech_lef", SITE_UNIT, "SIZE 0.48 BY 3.33 ;", "SIZE 0.48 BY 3.33 6.66 ;",
                 "SIZE is garbled", id="site_size_extra_word"),
    pytest.param("tech_lef", LAYER_MET1, "  PITCH 0.37 ;\n", "",
                 "LAYER met1 has no PITCH", id="met1_without_pitch"),
    pytest.param("cell_lef", MACRO_INV, "RECT 0.000000 -0.245000 1.440000 0.245000 ;",
                 "RECT 0.000000 -0.165000 1.440000 0.165000 ;",
                 "rails differ in width", id="vgnd_rail_narrow"),
    pytest.param("cell_lef", MACRO_INV, "RECT 0.000000 3.085000 1.440000 3.575000 ;",
                 "RECT 0.000000 3.085000 1.440000 3.580000 ;",
                 "rails differ in width", id="vpwr_rail_0.495"),
    pytest.param("cell_lef", MACRO_INV, "RECT 0.000000 3.085000 1.440000 3.575000 ;",
                 "RECT 0.000000 3.085000 1.440000 3.576000 ;",
                 "off the 0.005 um grid", id="vpwr_rail_0.491"),
    pytest.param("tracks", None, "make_tracks li1 -x_offset 0.24 -x_pitch 0.48 "
                 "-y_offset 0.185 -y_pitch 0.37\n", "",
                 "no make_tracks for li1", id="tracks_without_li1"),
    pytest.param("tracks", None, "make_tracks li1 -x_offset 0.24 ", "make_tracks li1 ",
                 "has no -x_offset", id="tracks_li1_without_offset"),
]


@pytest.mark.parametrize("name, scope, old, new, message", TEXT_CASES)
def test_garbled_text_raises(tmp_path, name, scope, old, new, message):
    path = planted(tmp_path, name, scope, old, new)
    with pytest.raises(TemplateError, match=message):
        read_template(**inputs(**{name: path}))


def test_merged_lef_without_logic_cell_raises(tmp_path):
    text = Path(PLATFORM["cell_lef"]).read_text()
    text, count = re.subn(rf"^MACRO {LOGIC_CELL}\n.*?^END {LOGIC_CELL}\n", "", text,
                          count=1, flags=re.M | re.S)
    assert count == 1
    path = tmp_path / "merged.lef"
    path.write_text(text)
    with pytest.raises(TemplateError, match=f"no MACRO {LOGIC_CELL}"):
        read_template(**inputs(cell_lef=path))


# ----------------------------------------------------------------------------
# small GDS
# ----------------------------------------------------------------------------

BOUNDARY = (236, 0)
NWELL    = (64, 20)
NSDM     = (93, 44)
PSDM     = (94, 20)
NPC      = (95, 20)
MCON     = (67, 44)

# boxes in um as left, bottom, right, top
SMALL_GDS = {
    LOGIC_CELL: {
        BOUNDARY: [(0.0, 0.0, 1.44, 3.33)],
        NWELL:    [(-0.19, 1.66, 1.63, 3.52)],
        NSDM:     [(0.0, -0.19, 1.44, 1.66)],
        PSDM:     [(0.0, 1.66, 1.44, 3.52)],
        NPC:      [(0.0, 1.23, 1.44, 1.73)],
        MCON:     [(0.155, -0.085, 0.325, 0.085), (0.635, -0.085, 0.805, 0.085),
                   (1.115, -0.085, 1.285, 0.085), (0.155, 3.245, 0.325, 3.415),
                   (0.635, 3.245, 0.805, 3.415), (1.115, 3.245, 1.285, 3.415)],
    },
    TAP_CELL: {
        BOUNDARY: [(0.0, 0.0, 0.48, 3.33)],
        NWELL:    [(-0.19, 1.66, 0.67, 3.52)],
        NSDM:     [(0.0, -0.19, 0.48, 0.19), (0.0, 2.04, 0.48, 3.14)],
        PSDM:     [(0.0, 0.19, 0.48, 1.275), (0.0, 3.14, 0.48, 3.52)],
        MCON:     [(0.155, -0.085, 0.325, 0.085), (0.155, 3.245, 0.325, 3.415)],
    },
}


def small_gds(path, change=None):
    cells = copy.deepcopy(SMALL_GDS)
    if change is not None:
        change(cells)
    layout = kdb.Layout()
    layout.dbu = 0.001
    for name, shapes in cells.items():
        cell = layout.create_cell(name)
        for (layer, datatype), boxes in shapes.items():
            index = layout.layer(layer, datatype)
            for box in boxes:
                cell.shapes(index).insert(kdb.DBox(*box))
    layout.write(str(path))
    return path


def two_nwells(cells):
    cells[LOGIC_CELL][NWELL] = [(-0.19, 1.66, 0.60, 3.52), (0.80, 1.66, 1.63, 3.52)]


def npc_short(cells):
    cells[LOGIC_CELL][NPC] = [(0.005, 1.23, 1.44, 1.73)]


def implant_gap(cells):
    cells[LOGIC_CELL][NSDM] = [(0.0, -0.19, 1.44, 1.62)]


def implant_overlap(cells):
    cells[LOGIC_CELL][PSDM] = [(0.0, 1.62, 1.44, 3.52)]


def tap_nwell_short(cells):
    cells[TAP_CELL][NWELL] = [(-0.19, 1.66, 0.67, 3.47)]


def overhang_right(extra):
    def change(cells):
        for name, width in ((LOGIC_CELL, 1.44), (TAP_CELL, 0.48)):
            cells[name][NWELL] = [(-0.19, 1.66, width + 0.19 + extra, 3.52)]
    return change


GDS_CASES = [
    pytest.param(two_nwells, "2 n-well shapes", id="two_nwells"),
    pytest.param(npc_short, "npc is not one band", id="npc_short_of_side"),
    pytest.param(implant_gap, "nsdm and psdm do not meet", id="implant_gap"),
    pytest.param(implant_overlap, "nsdm and psdm do not meet", id="implant_overlap"),
    pytest.param(tap_nwell_short, "n-well differs between", id="tap_nwell_short"),
    pytest.param(overhang_right(0.005), "overhang differs", id="overhang_0.195"),
    pytest.param(overhang_right(0.001), "off the 0.005 um grid", id="overhang_0.191"),
]


def test_small_gds_passes(tmp_path):
    table = read_template(**inputs(cell_gds=small_gds(tmp_path / "small.gds")))
    for key, expected in EXPECTED.items():
        assert same(table[key].value, expected), f"{key} = {table[key].value!r}"


@pytest.mark.parametrize("change, message", GDS_CASES)
def test_planted_gds_raises(tmp_path, change, message):
    path = small_gds(tmp_path / "planted.gds", change)
    with pytest.raises(TemplateError, match=message):
        read_template(**inputs(cell_gds=path))


def test_text_file_as_gds_raises():
    with pytest.raises(TemplateError, match="unreadable GDS"):
        read_template(**inputs(cell_gds=CASES / "not_a_gds.txt"))


def test_cut_gds_raises(tmp_path):
    whole = small_gds(tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(TemplateError, match="unreadable GDS"):
        read_template(**inputs(cell_gds=path))


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------

def test_command_prints_named_values(capsys):
    assert row.main(["template", "tap_cell", "fill_cells"]) == 0
    tap, fills = capsys.readouterr().out.splitlines()
    assert tap == "sky130_fd_sc_hs__tapvpwrvgnd_1"
    assert "sky130_fd_sc_hs__fill_1" in fills.split()


def test_command_with_unknown_entry_fails(capsys):
    assert row.main(["template", "tap_cell", "nokit_entry"]) == 2
    assert capsys.readouterr().out == ""
