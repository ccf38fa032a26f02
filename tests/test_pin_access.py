# ----------------------------------------------------------------------------
# test_pin_access.py  Room for a router's via on every signal pin
# ----------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from su130.cells import GENERATORS

# mcon and its met1 landing, in nm
MCON        = 170
MET1_SIDE   = 30
MET1_END    = 60
MET1_SPACE  = 140
STEP        = 5


def landings(pin):
    """met1 landings of an mcon inside the pin, each way round, up the pin."""
    x = pin.center().x
    half = MCON // 2
    for y in range(pin.bottom + half, pin.top - half + 1, STEP):
        for side, end in ((MET1_SIDE, MET1_END), (MET1_END, MET1_SIDE)):
            yield kdb.Box(x - half - side, y - half - end, x + half + side, y + half + end)


def free_landing(pin, met1):
    """The first landing that keeps met1 spacing from every met1 shape of
    the cell, or None."""
    blocked = met1.sized(MET1_SPACE - 1)
    for landing in landings(pin):
        if blocked.interacting(kdb.Region(landing)).is_empty():
            return landing
    return None


@pytest.fixture(scope="module", params=sorted(GENERATORS))
def cell(request):
    return GENERATORS[request.param]()


def reachable(cell):
    """Pins with room for a via on their li, or with met1 of their own."""
    met1 = kdb.Region(cell.cell.shapes(cell.index["met1"])).merged()
    return {name for name, pin in cell.pins.items()
            if name in cell.met1_pins or free_landing(pin, met1) is not None}


def test_every_pin_can_be_reached(cell):
    assert reachable(cell) == set(cell.pins)


# ----------------------------------------------------------------------------
# the check itself
# ----------------------------------------------------------------------------

PIN = kdb.Box(0, 700, 170, 2600)


def test_open_pin_has_a_landing():
    assert free_landing(PIN, kdb.Region()) is not None


def test_pin_between_close_wires_has_none():
    # wires one nm inside spacing from the narrower landing on both sides
    gap = MET1_SPACE + MET1_SIDE - 1
    met1 = kdb.Region(kdb.Box(-1000, 0, 85 - MCON // 2 - gap, 3330))
    met1 += kdb.Region(kdb.Box(85 + MCON // 2 + gap, 0, 2000, 3330))
    assert free_landing(PIN, met1) is None


def test_pin_between_wires_just_apart_has_one():
    gap = MET1_SPACE + MET1_SIDE
    met1 = kdb.Region(kdb.Box(-1000, 0, 85 - MCON // 2 - gap, 3330))
    met1 += kdb.Region(kdb.Box(85 + MCON // 2 + gap, 0, 2000, 3330))
    assert free_landing(PIN, met1) is not None


def test_pin_under_a_wire_has_none():
    assert free_landing(PIN, kdb.Region(kdb.Box(-500, 0, 700, 3330))) is None


def test_pin_shorter_than_an_mcon_has_none():
    assert free_landing(kdb.Box(0, 700, 170, 860), kdb.Region()) is None


def test_crowded_pin_with_met1_is_reached():
    mux = GENERATORS["su_mux2_1"]()
    assert "S" in mux.met1_pins
    assert free_landing(mux.pins["S"], kdb.Region(mux.cell.shapes(mux.index["met1"]))) is None
    assert "S" in reachable(mux)
