# ----------------------------------------------------------------------------
# mux.py  Two-input multiplexer on the flexcell hs canvas
# ----------------------------------------------------------------------------

import asyncio

from su130.cells.clock_gate_flexcell import ClockGate, JoggedConstraints, LiPin
from su130.cells.latch import Latch
from su130.flexcell import HsCell, generate, licon9_clearance


class MuxConstraints(JoggedConstraints):
    """Jogged constraints for the tristate stacks.

    A stack node has no contact, and its diffusion is wider than that of
    a contacted column, so a jog beside it is widened until the narrower
    gate keeps poly.4. Each side pad is set beside its gate, towards a
    given column, at the least offset that keeps licon.9 with psdm.5a
    from the diffusion on the gate's far side. Both side pads take the
    same offset, so a gate that keeps a poly space from one pad keeps it
    from the other as well.
    """

    def _size_sd(self):
        super()._size_sd()
        canvas, rows = self.cell.canvas, self.cell.ac_canvas
        for column in self.activecolumns:
            if not (column._leftjog or column._rightjog):
                continue
            for sd in (column._nsd, column._psd):
                if sd is None or sd.with_contact:
                    continue
                half = sd._unplaced.bounds(mask=canvas._active.mask).right
                needed = half + canvas.l / 2 + canvas._min_active_poly_space
                rows._min_actjog_dx = max(rows._min_actjog_dx,
                                          self.cell.tech.on_grid(needed, rounding="ceiling"))

    async def _place_actcols(self):
        sides = [asyncio.create_task(self._place_side(*side)) for side in self.cell.sides]
        await super()._place_actcols()
        await asyncio.gather(*sides)

    async def _place_side(self, pad, gate, toward):
        x = await gate._wait4x()
        along = 1 if await toward._wait4x() > x else -1
        pad._x = x + along * self.side_offset()

    def side_offset(self):
        canvas = self.cell.canvas
        active, licon = canvas._active, canvas._contact
        spacing = self.cell.tech.computed.min_space(active, licon) + licon9_clearance()
        beside = canvas.l / 2 + canvas._min_active_poly_space
        return self.cell.tech.on_grid(licon.width / 2 + spacing - beside, rounding="ceiling")


class Clear:
    """A met1 route position one metal space beside an mcon on a placed
    column, to its right (side 1) or left (side -1). The mcon's met1 runs
    on along a route that lands there, or is only as wide as the mcon's
    side enclosure where a router's via lands on a pin."""

    def __init__(self, cell, column, side=1, via=False):
        self.cell, self.column, self.side, self.via = cell, column, side, via

    @property
    def _x(self):
        prims = self.cell.tech.primitives
        mcon, met1 = prims["mcon"], prims["m1"]
        enclosure = mcon.min_top_enclosure[0]
        wire = mcon.width / 2 + enclosure.first
        landing = wire if self.via else mcon.width / 2 + enclosure.second
        return self.cell.tech.on_grid(
            self.column._x + self.side * (landing + met1.min_space + wire),
            rounding="ceiling" if self.side > 0 else "floor")


class Mux(HsCell):
    """Two-input multiplexer: an S inverter, two tristate inverters that
    share xb, and the output inverter, in one diffusion strip.

    Each tristate has its data transistors next to the rail and its
    select transistors next to xb. S crosses in poly on the middle row,
    from the A0 pmos to the A1 nmos, with its pad in the xb column. sb
    reaches the A0 nmos on a low-row pad and the A1 pmos on a high-row
    pad, each set beside its gate towards xb. The data gates and the
    output gate carry their pads on the middle row, and the S pad sits in
    the sb column between its contacts.

    li carries the pins and each contact column's own contacts. met1
    carries sb from both of its contacts to the two pads, S from its pin
    to the crossing, and xb from both of its contacts to the output pad.
    The two sb routes meet on a met1 column just clear of the S landing.
    """

    # three poly rows, column and route helpers
    row_centre = Latch.row_centre
    contacts = Latch.contacts
    gate = Latch.gate
    check_poly_nets = Latch.check_poly_nets
    rails = ClockGate.rails
    route = ClockGate.route
    tracks = ClockGate.tracks

    def build_generator(self):
        net, mos = self.net, self.transistor
        bottom, _, top = self.tracks()

        # S inverter, S pad between the sb contacts
        s_pad = self.polypad(name="s_pad", net=net("S"))
        sb_n = self.signal_nsd(name="sb_n", net=net("sb"), with_contact=True)
        sb_p = self.signal_psd(name="sb_p", net=net("sb"), with_contact=True)
        sb_column = self.activecolumn(name="sb", connect=False, elements=(sb_n, sb_p))
        select_knot, select_gate = self.gate("select", "XMN1", "XMP1")

        # A0 tristate inverter
        a0_pad = self.polypad(name="a0_pad", net=net("A0"))
        a0_knot, a0_gate = self.gate("a0", "XMN2", "XMP2", pads=(a0_pad,))
        stack0 = self.stack("n0", "p0")
        pass0_n, pass0_p = mos("XMN3"), mos("XMP3")
        pass0 = self.activecolumn(name="pass0", connect=False, elements=(pass0_n, pass0_p))
        sb_low = self.polypad(name="sb_low", net=net("sb"))

        # xb, S pad over the crossing
        cross_pad = self.polypad(name="cross_pad", net=net("S"))
        xb_n = self.signal_nsd(name="xb_n", net=net("xb"), with_contact=True)
        xb_p = self.signal_psd(name="xb_p", net=net("xb"), with_contact=True)
        xb_column = self.activecolumn(name="xb", connect=False, elements=(xb_n, cross_pad, xb_p))

        # A1 tristate inverter
        pass1_n, pass1_p = mos("XMN4"), mos("XMP4")
        pass1 = self.activecolumn(name="pass1", connect=False, left=sb_low,
                                  elements=(pass1_n, pass1_p))
        sb_high = self.polypad(name="sb_high", net=net("sb"))
        stack1 = self.stack("n1", "p1")
        a1_pad = self.polypad(name="a1_pad", net=net("A1"))
        a1_knot, a1_gate = self.gate("a1", "XMN5", "XMP5", pads=(a1_pad,))

        # output inverter, xb pad on its gate
        xb_pad = self.polypad(name="xb_pad", net=net("xb"))
        out_knot, out_gate = self.gate("out", "XMN6", "XMP6", pads=(xb_pad,))
        x_n, x_p, x_column = self.contacts("X", left=xb_pad)

        columns = (
            sb_column, select_gate, self.rails("rail_a0"), a0_gate, stack0, pass0, xb_column,
            pass1, stack1, a1_gate, self.rails("rail_out", left=a1_pad), out_gate, x_column,
        )
        self.sides = [(sb_low, pass0, xb_column), (sb_high, pass1, xb_column)]

        # poly rows
        low = self.polyrow(name="sb_low_row", elements=(pass0_n, sb_low)).multipolyrow
        middle = self.multipolyrow(name="middle", rows=(
            self.polyrow(name="s_row", elements=(s_pad, select_knot)),
            self.polyrow(name="a0_row", elements=(a0_knot, a0_pad)),
            self.polyrow(name="s_cross", elements=(pass0_p, cross_pad, pass1_n)),
            self.polyrow(name="a1_row", elements=(a1_knot, a1_pad)),
            self.polyrow(name="xb_row", elements=(out_knot, xb_pad)),
        ))
        high = self.polyrow(name="sb_high_row", elements=(sb_high, pass1_p)).multipolyrow
        self.check_poly_nets(low, middle, high)

        # li
        m1columns = (
            self.m1pin(name="S", elements=s_pad, bottom=sb_n, top=sb_p).multim1column,
            self.m1pin(name="X", elements=(x_n, x_p)).multim1column,
        )
        self.straps.extend((LiPin(net("A0"), a0_gate), LiPin(net("A1"), a1_gate)))

        # met1
        # The two sb routes meet as close to the S landing as spacing
        # allows, to leave the A1 pin room for a via. The S route is part
        # of the S pin, because the sb routes leave its li no room.
        joint = Clear(self, xb_column)
        self.route("sb", (sb_column, bottom), (select_gate, bottom, "bend"),
                   (select_gate, low, "bend"), (sb_low, low), (joint, low, "bend"),
                   (joint, high, "bend"), (sb_high, high))
        self.route("sb", (sb_column, top), (select_gate, top, "bend"),
                   (select_gate, high, "bend"), (sb_high, high))
        self.route("S", (sb_column, middle), (xb_column, middle))
        # xb turns up to the output pad a via's room left of the X pin
        turn = Clear(self, x_column, side=-1, via=True)
        self.route("xb", (xb_column, bottom), (turn, bottom, "bend"), (turn, middle, "bend"),
                   (out_gate, middle))
        self.route("xb", (xb_column, xb_p), (turn, xb_p, "bend"), (turn, middle, "bend"))

        return MuxConstraints(cell=self, activecolumns=columns, polyrows=(low, middle, high),
                              m1rows=(), m1columns=m1columns)

    def stack(self, nmos_net, pmos_net):
        """Diffusion between two series transistors, without contacts."""
        nsd = self.signal_nsd(name=nmos_net, net=self.net(nmos_net), with_contact=False)
        psd = self.signal_psd(name=pmos_net, net=self.net(pmos_net), with_contact=False)
        return self.activecolumn(name=nmos_net, connect=False, elements=(nsd, psd))


def su_mux2_1():
    return generate(Mux, "su_mux2_1")
