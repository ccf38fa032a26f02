# ----------------------------------------------------------------------------
# test_flexcell.py  flexcell canvas, tapless frame and export
# ----------------------------------------------------------------------------

import re

import klayout.db as kdb
import pytest
from c4m.flexcell import activecolumnscell as acc

from su130 import flexcell
from su130.cells import clock_gate_flexcell
from su130.cells.clock_gate_flexcell import ClockGate, DoubleClockGate, su_dlclkp_1, su_dlclkp_2
from su130.cells.inverter import DoubleInverter, Inverter, su_inv_1, su_inv_2
from su130.cells.latch import Latch, LatchLow, su_dlxtn_1, su_dlxtp_1
from su130.cells.reset_latch import ResetLatch, su_dlrtp_1
from su130.cells.tie import TIE_SITES, Tie, su_conb_1
from su130.flexcell import (FlexcellError, contact_offset, generate, hs_canvas, hs_factory,
                            licon9_clearance, poly_edge_limit, rail_width_limit,
                            read_schematic)
from su130.layout import Device
from su130.template import template

GRID = 0.005


def same(value, expected):
    return value == pytest.approx(expected, abs=1e-9)


SCHEMATIC = """\
.subckt {name} A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w={wp} l=0.15
.ends
"""


def inverter(wn=0.74, wp=1.12, name="su_inv_case", folder=None):
    path = folder / f"{name}.spice"
    path.write_text(SCHEMATIC.format(name=name, wn=wn, wp=wp))
    return Inverter(name=name, fab=hs_factory(), schematic=path)


def diffusion_outside_rows(cell):
    rows = cell.canvas._ac_canvas
    mask = cell.canvas._active.mask
    bounds = [polygon.shape.bounds
              for polygon in cell.layout.filter_polygons(mask=mask, split=True)]
    return [edges for edges in bounds
            if edges.bottom < rows._nact_bottom - 1e-9 or edges.top > rows._pact_top + 1e-9]


@pytest.fixture(scope="module")
def canvas():
    return hs_canvas()


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("schematics")


@pytest.fixture(scope="module")
def cell(folder):
    return inverter(name="su_inv_frame", folder=folder)


@pytest.fixture(scope="module")
def finished():
    return su_inv_1()


# ----------------------------------------------------------------------------
# canvas
# ----------------------------------------------------------------------------

def test_canvas_follows_template(canvas):
    table = template()
    assert same(canvas._cell_height, table["site_height"])
    assert same(canvas._cell_horplacement_grid, table["site_width"])
    assert same(canvas._well_edge_height, table["nwell_bottom"])


def test_default_rail_width_is_limit(canvas):
    limit = rail_width_limit()
    assert same(canvas._m1_vssrail_width, limit)
    assert same(canvas._m1_vddrail_width, limit)
    assert same(limit, poly_edge_limit() + contact_offset())


def test_rail_width_limit_by_hand():
    # poly end cap and half poly space
    edge = 0.13 + 0.21 / 2

    # li enclosure, licon, diffusion enclosure
    offset = 0.08 + 0.17 + 0.04

    assert same(poly_edge_limit(), edge)
    assert same(contact_offset(), offset)
    assert same(rail_width_limit(), 0.525)


def test_rail_width_under_limit_raises():
    with pytest.raises(FlexcellError, match=r"poly\.2"):
        hs_canvas(rail_width=rail_width_limit() - GRID)


def test_rail_width_at_limit_passes():
    limit = rail_width_limit()
    assert same(hs_canvas(rail_width=limit)._m1_vssrail_width, limit)


def test_licon9_clearance():
    # licon.9 plus psdm.5a less licon.14
    assert same(licon9_clearance(), 0.11 + 0.125 - 0.19)
    assert same(licon9_clearance(), 0.045)


# ----------------------------------------------------------------------------
# tapless frame
# ----------------------------------------------------------------------------

def test_frame_draws_no_tap(cell):
    assert cell._vsstap_lay is None
    assert cell._vddtap_lay is None
    assert diffusion_outside_rows(cell) == []


def test_stock_frame_draws_taps():
    # The same canvas under flexcell's own frame, so that a frame falling
    # back to it would fail the tapless test above.
    stock = acc.ActiveColumnsCellFrame(name="su_stock_frame", fab=hs_factory())
    stock.set_width(width=0.96)
    assert stock._vsstap_lay is not None
    assert stock._vddtap_lay is not None
    assert len(diffusion_outside_rows(stock)) > 0


# ----------------------------------------------------------------------------
# sized transistors
# ----------------------------------------------------------------------------

class FilledInverter(Inverter):
    """The inverter with flexcell's own widths that fill the rows."""

    def transistor(self, name):
        device = self.schematic.devices[name]
        make = self.nmos if device.kind == "nfet" else self.pmos
        self._placed[name] = mos = make(name=name, net=self.net(device.gate), w_size="max")
        return mos


@pytest.fixture(scope="module")
def room(folder):
    inverter(name="su_inv_filled", folder=folder)
    filled = FilledInverter(name="su_inv_filled", fab=hs_factory(),
                            schematic=folder / "su_inv_filled.spice")
    return {name: round(w, 3) for name, w in widths(filled).items()}


def sized(device, w, folder):
    return inverter(wn=w, folder=folder) if device == "XMN" else inverter(wp=w, folder=folder)


def widths(cell):
    return {instance.name: instance.params["w"] for instance in cell.circuit.instances}


def test_width_below_minimum_raises(folder):
    with pytest.raises(FlexcellError, match=r"XMN w = 0\.415 um is below 0\.42"):
        inverter(wn=0.415, folder=folder)


def test_width_at_minimum_passes(folder):
    assert same(widths(inverter(wn=0.42, folder=folder))["XMN"], 0.42)


@pytest.mark.parametrize("device", ["XMN", "XMP"])
def test_width_filling_row_passes(room, device, folder):
    assert same(widths(sized(device, room[device], folder))[device], room[device])


@pytest.mark.parametrize("device", ["XMN", "XMP"])
def test_width_far_past_row_raises(room, device, folder):
    with pytest.raises(FlexcellError, match=device):
        sized(device, room[device] + 20 * GRID, folder)


@pytest.mark.parametrize("device", ["XMN", "XMP"])
def test_width_one_step_past_row_raises(room, device, folder):
    with pytest.raises(FlexcellError, match=device):
        sized(device, room[device] + GRID, folder)


# ----------------------------------------------------------------------------
# version pins
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("package", sorted(flexcell.PINNED))
def test_other_version_raises(monkeypatch, package):
    def version(name):
        return "0.0.0" if name == package else flexcell.PINNED[name]

    monkeypatch.setattr(flexcell.metadata, "version", version)
    with pytest.raises(FlexcellError, match=re.escape(package)):
        flexcell.check_versions()


# ----------------------------------------------------------------------------
# exported inverter
# ----------------------------------------------------------------------------

def test_inverter_width(finished):
    assert finished.width == 2 * 480


def test_inverter_devices(finished):
    assert finished.devices == [Device("nfet", "A", "VGND", "Y", 955, 150),
                                Device("pfet", "A", "VPWR", "Y", 1255, 150)]


def test_inverter_pins_on_li_columns(finished):
    li = kdb.Region(finished.cell.shapes(finished.index["li"]))
    assert sorted(finished.pins) == ["A", "Y"]
    for pin in finished.pins.values():
        assert pin.width() == 170
        assert (kdb.Region(pin) - li).is_empty()


# ----------------------------------------------------------------------------
# double inverter and tie
# ----------------------------------------------------------------------------

def test_double_inverter_width():
    assert su_inv_2().width == 3 * 480


def terminals(devices):
    return sorted((device.kind, device.gate, *sorted((device.left, device.right)), device.w)
                  for device in devices)


def test_double_inverter_fingers_share_output():
    assert terminals(su_inv_2().devices) == [("nfet", "A", "VGND", "Y", 1010)] * 2 + \
                                            [("pfet", "A", "VPWR", "Y", 1255)] * 2


class ThreeFingerInverter(DoubleInverter):
    fingers = (("XMN1", "XMP1"), ("XMN2", "XMP2"), ("XMN1", "XMP1"))


def test_inverter_finger_placed_twice_raises():
    with pytest.raises(FlexcellError, match="placed twice"):
        ThreeFingerInverter(name="su_inv_2", fab=hs_factory())


@pytest.fixture(scope="module")
def tie():
    return su_conb_1()


def test_tie_width(tie):
    assert tie.width == TIE_SITES * 480


def test_tie_gates_cross(tie):
    assert terminals(tie.devices) == [("nfet", "HI", "LO", "VGND", 420),
                                      ("pfet", "LO", "HI", "VPWR", 420)]


def test_tie_is_centred(tie):
    # half a site of slack on each side, past the diffusion's own 135 nm
    diffusion = kdb.Region(tie.cell.shapes(tie.index["diff"])).bbox()
    assert min(diffusion.left, tie.width - diffusion.right) >= 240 + 135


def test_tie_pins_on_li(tie):
    li = kdb.Region(tie.cell.shapes(tie.index["li"]))
    assert sorted(tie.pins) == ["HI", "LO"]
    for pin in tie.pins.values():
        assert (kdb.Region(pin) - li).is_empty()


def test_generate_in_fewer_sites_raises():
    with pytest.raises(FlexcellError, match="need 2 sites, more than 1"):
        generate(Tie, "su_conb_1", sites=1)


# ----------------------------------------------------------------------------
# schematic binding
# ----------------------------------------------------------------------------

def write(folder, name, text):
    path = folder / f"{name}.spice"
    path.write_text(text)
    return path


def test_schematic_missing_raises(folder):
    with pytest.raises(FlexcellError, match="no schematic"):
        read_schematic(folder / "nokit_inv.spice", "nokit_inv")


def test_schematic_garbled_line_raises(folder):
    text = SCHEMATIC.format(name="su_inv_garbled", wn=0.74, wp=1.12).replace(
        "sky130_fd_pr__pfet_01v8", "nokit_pfet")
    with pytest.raises(FlexcellError, match="line 3 is not a known transistor line"):
        read_schematic(write(folder, "su_inv_garbled", text), "su_inv_garbled")


def test_schematic_without_width_raises(folder):
    text = SCHEMATIC.format(name="su_inv_nowidth", wn=0.74, wp=1.12).replace("w=0.74 ", "")
    with pytest.raises(FlexcellError, match="has no width"):
        read_schematic(write(folder, "su_inv_nowidth", text), "su_inv_nowidth")


def test_schematic_other_subcircuit_raises(folder):
    path = write(folder, "su_inv_other", SCHEMATIC.format(name="su_inv_other", wn=0.74, wp=1.12))
    with pytest.raises(FlexcellError, match="no subcircuit su_inv_named"):
        read_schematic(path, "su_inv_named")


@pytest.mark.parametrize("name, old, new, message", [
    # a device the columns leave out
    ("su_inv_extra", ".ends", "XMN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends",
     "not placed: XMN2"),
    # the nfet drawn between VGND and Y, the schematic's between VPWR and Y
    ("su_inv_swapped", "XMN Y A VGND", "XMN Y A VPWR",
     "XMN has source and drain VGND, Y in the columns"),
])
def test_columns_against_schematic_raise(folder, name, old, new, message):
    text = SCHEMATIC.format(name=name, wn=0.74, wp=1.12).replace(old, new)
    with pytest.raises(FlexcellError, match=message):
        Inverter(name=name, fab=hs_factory(), schematic=write(folder, name, text))


def test_strap_with_one_point_raises(cell):
    with pytest.raises(FlexcellError, match="needs two points"):
        flexcell.Strap(cell.circuit.nets["A"], [(None, None)])


# ----------------------------------------------------------------------------
# latch columns
# ----------------------------------------------------------------------------

class MisnamedLatch(Latch):
    def contacts(self, net, **options):
        return super().contacts("dbx" if net == "db" else net, **options)


class UnknownDeviceLatch(Latch):
    def gate(self, name, nmos, pmos, **options):
        return super().gate(name, "XMN9" if nmos == "XMN3" else nmos, pmos, **options)


class TwiceLatch(Latch):
    def gate(self, name, nmos, pmos, **options):
        return super().gate(name, "XMN1" if nmos == "XMN2" else nmos, pmos, **options)


class SwappedLatch(Latch):
    def contacts(self, net, **options):
        return super().contacts({"db": "m", "m": "db"}.get(net, net), **options)


@pytest.mark.parametrize("cls, message", [
    (MisnamedLatch, "net dbx is not in the schematic"),
    (UnknownDeviceLatch, "no device XMN9 in the schematic"),
    (TwiceLatch, "device XMN1 is placed twice"),
    (SwappedLatch, "XMN3 has source and drain"),
])
def test_latch_column_errors(cls, message):
    with pytest.raises(FlexcellError, match=message):
        cls(name="su_dlxtp_1", fab=hs_factory())


@pytest.fixture(scope="module")
def latch():
    return su_dlxtp_1()


def test_latch_width(latch):
    assert latch.width == 13 * 480


def test_latch_devices_follow_schematic(latch):
    schematic = read_schematic(flexcell.SCHEMATICS / "su_dlxtp_1.spice", "su_dlxtp_1")
    drawn = sorted((device.kind, device.gate, device.w) for device in latch.devices)
    expected = sorted((device.kind, device.gate, round(device.w * 1000))
                      for device in schematic.devices.values())
    assert drawn == expected


def test_latch_row_centre():
    # n active bottom 0.235, contact row 0.12 + 0.17 + 0.08, li space 0.17,
    # half a poly row 0.165, then one row pitch 0.54
    cell = Latch(name="su_dlxtp_1", fab=hs_factory())
    assert same(cell.ac_canvas._midrow_height, 1.48)


def test_inverter_row_centre(cell):
    # psdm edge 1.66, less licon.9 0.11 and half a licon 0.085
    assert same(cell.ac_canvas._midrow_height, 1.465)


# ----------------------------------------------------------------------------
# transparent-low latch columns
# ----------------------------------------------------------------------------

class PhasesSwappedLatch(LatchLow):
    phases = ("gn", "gp")


class PassSwappedLatch(LatchLow):
    pass_phase = "gn"


class HighOrderLatch(Latch):
    gate_port = "GATE_N"


class UnknownPhaseLatch(LatchLow):
    pass_phase = "g"


@pytest.mark.parametrize("cls, message", [
    (PhasesSwappedLatch, "poly row gn_row joins gn and gp"),
    (PassSwappedLatch, "poly row pass_gn_row joins gn and gp"),
    (HighOrderLatch, "poly row gn_row joins gn and gp"),
    (UnknownPhaseLatch, "pass phase g is not one of gp, gn"),
])
def test_latch_low_phase_errors(cls, message):
    with pytest.raises(FlexcellError, match=message):
        cls(name="su_dlxtn_1", fab=hs_factory())


@pytest.fixture(scope="module")
def latch_low():
    return su_dlxtn_1()


def test_latch_low_width(latch_low):
    assert latch_low.width == 13 * 480


def test_latch_low_devices_follow_schematic(latch_low):
    schematic = read_schematic(flexcell.SCHEMATICS / "su_dlxtn_1.spice", "su_dlxtn_1")
    drawn = sorted((device.kind, device.gate, device.w) for device in latch_low.devices)
    expected = sorted((device.kind, device.gate, round(device.w * 1000))
                      for device in schematic.devices.values())
    assert drawn == expected


def test_latch_low_pins(latch_low):
    assert sorted(latch_low.pins) == ["D", "GATE_N", "Q"]


def test_latch_low_first_phase_drives_pass_nmos(latch_low):
    nmos = [device for device in latch_low.devices if device.kind == "nfet"]
    inverter = next(device for device in nmos if device.gate == "GATE_N")
    passing = next(device for device in nmos if {device.left, device.right} == {"db", "m"})
    assert {inverter.left, inverter.right} == {"VGND", passing.gate}


# ----------------------------------------------------------------------------
# clock gate columns
# ----------------------------------------------------------------------------

class RecordedClockGate(ClockGate):
    def build_generator(self):
        self.recorded = super().build_generator()
        return self.recorded


def placed_columns(cell):
    return {column.name: column._x for column in cell.recorded.activecolumns}


@pytest.fixture(scope="module")
def clock_gate():
    return su_dlclkp_1()


def test_clock_gate_width(clock_gate):
    assert clock_gate.width == 14 * 480


def test_clock_gate_devices_follow_schematic(clock_gate):
    schematic = read_schematic(flexcell.SCHEMATICS / "su_dlclkp_1.spice", "su_dlclkp_1")
    drawn = sorted((device.kind, device.gate, device.w) for device in clock_gate.devices)
    expected = sorted((device.kind, device.gate, round(device.w * 1000))
                      for device in schematic.devices.values())
    assert drawn == expected


def test_clock_gate_pins_on_li(clock_gate):
    li = kdb.Region(clock_gate.cell.shapes(clock_gate.index["li"]))
    assert sorted(clock_gate.pins) == ["CLK", "GATE", "GCLK"]
    for pin in clock_gate.pins.values():
        assert (kdb.Region(pin) - li).is_empty()


def test_clock_gate_jogs_between_widths():
    # The clock inverter (0.42/0.64 um) shares its rail column with the
    # NAND's CLK transistors (0.64/1 um).
    cell = RecordedClockGate(name="su_dlclkp_1", fab=hs_factory())
    columns = placed_columns(cell)
    assert same(columns["clock"] - columns["rail_clock"], cell.ac_canvas._min_actjog_dx)
    assert same(columns["rail_clock"] - columns["nand_clk"],
                cell.ac_canvas._min_contactedgate_pitch / 2)


def test_clock_gate_without_jogs_packs_tighter(monkeypatch):
    monkeypatch.setattr(clock_gate_flexcell, "JoggedConstraints", flexcell._HsConstraints)
    cell = RecordedClockGate(name="su_dlclkp_1", fab=hs_factory())
    columns = placed_columns(cell)
    assert same(columns["clock"] - columns["rail_clock"],
                cell.ac_canvas._min_contactedgate_pitch / 2)


def test_clock_gate_tracks_clear_rails():
    cell = RecordedClockGate(name="su_dlclkp_1", fab=hs_factory())
    bottom, upper, top = (track._y for track in cell.tracks())

    # rail half width and met1 space, then half a wire over an mcon
    assert same(bottom, 0.245 + 0.14 + 0.115)
    assert same(top, 3.33 - bottom)
    assert same(top - upper, 0.23 + 0.14)


# ----------------------------------------------------------------------------
# reset latch columns
# ----------------------------------------------------------------------------

class RecordedResetLatch(ResetLatch):
    def build_generator(self):
        self.recorded = super().build_generator()
        return self.recorded


@pytest.fixture(scope="module")
def reset_latch():
    return su_dlrtp_1()


def test_reset_latch_width(reset_latch):
    assert reset_latch.width == 15 * 480


def test_reset_latch_devices_follow_schematic(reset_latch):
    schematic = read_schematic(flexcell.SCHEMATICS / "su_dlrtp_1.spice", "su_dlrtp_1")
    drawn = sorted((device.kind, device.gate, device.w) for device in reset_latch.devices)
    expected = sorted((device.kind, device.gate, round(device.w * 1000))
                      for device in schematic.devices.values())
    assert drawn == expected


def test_reset_latch_pins_on_li(reset_latch):
    li = kdb.Region(reset_latch.cell.shapes(reset_latch.index["li"]))
    assert sorted(reset_latch.pins) == ["D", "GATE", "Q", "RESET_B"]
    for pin in reset_latch.pins.values():
        assert (kdb.Region(pin) - li).is_empty()


def test_reset_latch_mb_row_under_middle():
    # The NAND's mb li row keeps one li row pitch under the middle poly row,
    # clear of the m pad on the high row.
    cell = RecordedResetLatch(name="su_dlrtp_1", fab=hs_factory())
    rows = {row.name: row._y for multirow in cell.recorded.m1rows for row in multirow}
    middle = cell.recorded.polyrows[1]._y
    assert same(rows["mb_row_li"], middle - cell.ac_canvas._min_m1row_pitch)


# ----------------------------------------------------------------------------
# clock gate with two output fingers
# ----------------------------------------------------------------------------

class RecordedDoubleClockGate(DoubleClockGate):
    def build_generator(self):
        self.recorded = super().build_generator()
        return self.recorded


@pytest.fixture(scope="module")
def double_clock_gate():
    return su_dlclkp_2()


def test_double_clock_gate_width(double_clock_gate):
    assert double_clock_gate.width == 15 * 480


def test_double_clock_gate_devices_follow_schematic(double_clock_gate):
    schematic = read_schematic(flexcell.SCHEMATICS / "su_dlclkp_2.spice", "su_dlclkp_2")
    drawn = sorted((device.kind, device.gate, device.w) for device in double_clock_gate.devices)
    expected = sorted((device.kind, device.gate, round(device.w * 1000))
                      for device in schematic.devices.values())
    assert drawn == expected


def test_double_clock_gate_pins_on_li(double_clock_gate):
    li = kdb.Region(double_clock_gate.cell.shapes(double_clock_gate.index["li"]))
    assert sorted(double_clock_gate.pins) == ["CLK", "GATE", "GCLK"]
    for pin in double_clock_gate.pins.values():
        assert (kdb.Region(pin) - li).is_empty()


def test_double_clock_gate_output_fingers(double_clock_gate):
    fingers = [device for device in double_clock_gate.devices if device.gate == "nb"]
    assert sorted((device.kind, device.w) for device in fingers) == [
        ("nfet", 740), ("nfet", 740), ("pfet", 1255), ("pfet", 1255)]
    for device in fingers:
        assert "GCLK" in (device.left, device.right)


def test_double_clock_gate_fingers_share_gclk_column():
    cell = RecordedDoubleClockGate(name="su_dlclkp_2", fab=hs_factory())
    columns = placed_columns(cell)
    half = cell.ac_canvas._min_contactedgate_pitch / 2
    assert same(columns["GCLK"] - columns["out_first"], half)
    assert same(columns["out"] - columns["GCLK"], half)


def test_double_clock_gate_clk_nmos_next_to_nb(double_clock_gate):
    stack = sorted((device.gate, *sorted((device.left, device.right)))
                   for device in double_clock_gate.devices
                   if device.kind == "nfet" and "x" in (device.left, device.right))
    assert stack == [("CLK", "nb", "x"), ("mb", "VGND", "x")]
