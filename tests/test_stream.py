# ----------------------------------------------------------------------------
# test_stream.py  Routed DEF to GDS, and bad inputs
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb
import pytest

from su130.cells import su_inv_1
from su130.stream import StreamError, main, stream
from su130.template import TECH_LEF

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DEF   = CASES / "stream" / "one_inverter.def"
LEF   = ROOT / "lef" / "su_inv_1.lef"
TOP   = "one_inverter"


@pytest.fixture(scope="module")
def inverter_gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("cells") / "su_inv_1.gds"
    su_inv_1().layout.write(str(path))
    return path


def run(tmp_path, gds, def_path=DEF, lefs=(TECH_LEF, LEF), top=TOP):
    return stream(def_path, top, list(lefs), [gds] if gds else [], tmp_path / "out.gds")


# ----------------------------------------------------------------------------
# good case
# ----------------------------------------------------------------------------

def test_cells_vias_and_pins_are_streamed(tmp_path, inverter_gds):
    layout = run(tmp_path, inverter_gds)
    names = {cell.name: cell for cell in layout.each_cell()}
    assert {"su_inv_1", "VIA_M1M2_PR", "VIA_L1M1_PR_MR"} <= set(names)
    assert all(not names[name].is_empty() for name in ("su_inv_1", "VIA_M1M2_PR", "VIA_L1M1_PR_MR"))

    # the pin of A lies on met2 drawing as well as on met2 pin
    top = layout.cell(TOP)
    pin = kdb.Box(2500, 0, 2780, 800)
    for datatype in (16, 20):
        region = kdb.Region(top.shapes(layout.layer(69, datatype)))
        assert (kdb.Region(pin) - region).is_empty()

    written = kdb.Layout()
    written.read(str(tmp_path / "out.gds"))
    assert written.cell(TOP).child_instances() == top.child_instances()


def test_cell_placed_where_the_def_says(tmp_path, inverter_gds):
    layout = run(tmp_path, inverter_gds)
    top = layout.cell(TOP)
    placed = [instance.trans.disp for instance in top.each_inst()
              if instance.cell.name == "su_inv_1"]
    assert placed == [kdb.Vector(2400, 3330)]


# ----------------------------------------------------------------------------
# missing and garbled inputs
# ----------------------------------------------------------------------------

def test_missing_cell_gds_fails(tmp_path):
    with pytest.raises(StreamError, match="no layout for su_inv_1"):
        run(tmp_path, None)


def test_missing_technology_lef_loses_vias_and_fails(tmp_path, inverter_gds):
    with pytest.raises(StreamError, match="Invalid via name: M1M2_PR"):
        run(tmp_path, inverter_gds, lefs=(LEF,))


def test_missing_cell_lef_fails(tmp_path, inverter_gds):
    with pytest.raises(StreamError, match="Macro not found"):
        run(tmp_path, inverter_gds, lefs=(TECH_LEF,))


def test_missing_def_fails(tmp_path, inverter_gds):
    with pytest.raises(StreamError, match="file not found"):
        run(tmp_path, inverter_gds, def_path=tmp_path / "absent.def")


def test_garbled_def_fails(tmp_path, inverter_gds):
    with pytest.raises(StreamError, match="unreadable DEF"):
        run(tmp_path, inverter_gds, def_path=CASES / "stream" / "garbled.def")


def test_unreadable_gds_fails(tmp_path):
    with pytest.raises(StreamError, match="unreadable GDS"):
        run(tmp_path, CASES / "template" / "not_a_gds.txt")


def test_wrong_design_name_fails(tmp_path, inverter_gds):
    with pytest.raises(StreamError, match="no design nokit_block"):
        run(tmp_path, inverter_gds, top="nokit_block")


def test_block_without_pins_fails(tmp_path, inverter_gds):
    with pytest.raises(StreamError, match="no pin shapes"):
        run(tmp_path, inverter_gds, def_path=CASES / "stream" / "no_pins.def")


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------

def test_command_without_separator_fails(tmp_path, inverter_gds):
    assert main(["stream", str(DEF), TOP, str(tmp_path / "out.gds"), str(LEF)]) == 2


def test_command_with_missing_gds_fails(tmp_path):
    assert main(["stream", str(DEF), TOP, str(tmp_path / "out.gds"), str(LEF), "--"]) == 1
