# ----------------------------------------------------------------------------
# buffer.py  Clock buffer on the flexcell hs canvas
# ----------------------------------------------------------------------------

from su130.cells.clock_gate_flexcell import ClockGate, JoggedConstraints, LiPin, Route
from su130.cells.latch import Latch
from su130.flexcell import HsCell, generate


class ClockBuffer(HsCell):
    """Input inverter and a four-finger output inverter in one diffusion
    strip. The ab contact column stands at the left cell edge, the input
    inverter shares its VGND and VPWR column with the first output finger,
    and the fingers take turns on two X columns and two more rail columns.

    The A pad sits on the input gate under the A pin, one li pitch from
    the ab column, which therefore has no room for the ab pad. The ab pad
    sits on the rail column at the right edge, at the end of the middle
    poly row through the output gates. The X columns block li between the
    ab column and that pad, so ab runs on met1 along the top track and
    drops to the pad, which leaves the A and X pins free below the track.
    An li row joins the two X columns across the middle rail column, whose
    only contacts lie on the rails.
    """

    fingers = ("XMN2", "XMP2"), ("XMN3", "XMP3"), ("XMN4", "XMP4"), ("XMN5", "XMP5")

    # rail pads, gates and tracks of the latch and clock gate
    rails = ClockGate.rails
    gate = Latch.gate
    tracks = ClockGate.tracks

    def build_generator(self):
        net = self.net
        _, _, top = self.tracks()

        # input inverter
        ab_n, ab_p, ab_column = self.contacts("ab", "ab")
        ab_li = self.m1column(name="ab_li", elements=(ab_n, ab_p))
        a_pad = self.polypad(name="a_pad", net=net("A"))
        a_knot, a_gate = self.gate("in", "XMN1", "XMP1", left=ab_li, pads=(a_pad,))

        # output fingers
        knots, gates = zip(*(self.gate(f"out{index}", nmos, pmos)
                             for index, (nmos, pmos) in enumerate(self.fingers, 1)))
        x_first_n, x_first_p, x_first = self.contacts("X", "x_first")
        x_second_n, x_second_p, x_second = self.contacts("X", "x_second")
        ab_pad = self.polypad(name="ab_pad", net=net("ab"))
        rail_edge = self.rails("rail_edge", pad=ab_pad)

        columns = (
            ab_column, a_gate, self.rails("rail_in"), gates[0], x_first, gates[1],
            self.rails("rail_out"), gates[2], x_second, gates[3], rail_edge,
        )

        # poly rows
        middle = self.multipolyrow(name="middle", rows=(
            self.polyrow(name="a_row", elements=(a_knot, a_pad)),
            self.polyrow(name="ab_row", elements=(*knots, ab_pad)),
        ))

        # li
        x_first_knot = self.m1knot(name="x_first_knot", net=net("X"))
        x_second_knot = self.m1knot(name="x_second_knot", net=net("X"))
        x_row = self.m1row(name="x_row", elements=(x_first_knot, x_second_knot))
        x_pin = self.m1pin(name="X", elements=(x_first_n, x_first_knot, x_first_p))
        x_li = self.m1column(name="x_li", elements=(x_second_n, x_second_knot, x_second_p))
        self.straps.append(LiPin(net("A"), a_gate))

        # met1
        self.straps.append(Route(net("ab"), (
            (ab_column, top), (rail_edge, top, "bend"), (rail_edge, middle))))

        return JoggedConstraints(
            cell=self, activecolumns=columns, polyrows=(middle,), m1rows=(x_row.multim1row,),
            m1columns=(ab_li.multim1column, x_pin.multim1column, x_li.multim1column))

    # ------------------------------------------------------------------------
    # columns
    # ------------------------------------------------------------------------

    def contacts(self, net, name):
        nsd = self.signal_nsd(name=f"{name}_n", net=self.net(net), with_contact=True)
        psd = self.signal_psd(name=f"{name}_p", net=self.net(net), with_contact=True)
        return nsd, psd, self.activecolumn(name=name, connect=False, elements=(nsd, psd))


def su_clkbuf_4():
    return generate(ClockBuffer, "su_clkbuf_4")
