# ----------------------------------------------------------------------------
# gates.py  Two-input NAND and NOR on the flexcell hs canvas
# ----------------------------------------------------------------------------

from su130.flexcell import FlexcellError, HsCell, generate

# gate devices of each input, nmos first
DEVICES = {
    "A": ("XMN1", "XMP1"),
    "B": ("XMN2", "XMP2"),
}


class TwoInput(HsCell):
    """Rail column, outer gate, stack column, inner gate and output
    column. The inner input is the one whose series device sits next to
    Y. The outer pad is on the rail column, and the inner pad on the
    output column's li track, between the Y contact of the series side
    and the rail contact of the parallel side.

    Y leaves the output column as a li plate over its series-side contact
    and runs up or down the stack column to the shared parallel-side
    contact. The stack column carries the Y pin, so no li passes the
    output column's rail contact.
    """

    def row_centre(self):
        return self.raised_row_centre()

    def build_generator(self):
        outer = "B" if self.inner == "A" else "A"
        y = self.net("Y")

        # rail column and outer gate
        rails = self.activecolumn(name="rails", connect=False, elements=(
            self.vss_sd(name="rails_n"), self.vdd_sd(name="rails_p")))
        outer_pad = self.polypad(name=f"{outer.lower()}_pad", net=self.net(outer))
        outer_knot, outer_gate = self.gate(outer)

        # stack, inner gate and output
        stack, y_stack = self.stack()
        inner_knot, inner_gate = self.gate(self.inner)
        inner_pad = self.polypad(name=f"{self.inner.lower()}_pad", net=self.net(self.inner))
        output, y_output = self.output()

        # poly rows
        middle = self.multipolyrow(name="middle", rows=(
            self.polyrow(name=f"{outer.lower()}_row", elements=(outer_pad, outer_knot)),
            self.polyrow(name=f"{self.inner.lower()}_row", elements=(inner_knot, inner_pad)),
        ))

        # li plate and pins
        y_knot = self.m1knot(name="y_knot", net=y)
        plate = self.m1row(name="y_plate", elements=(y_knot, y_output))
        clear_of_plate = {self.series_side: y_output}
        return self.constraints(
            activecolumns=(rails, outer_gate, stack, inner_gate, output),
            polyrows=middle,
            m1rows=plate.multim1row,
            m1columns=(
                self.m1pin(name=outer, elements=outer_pad).multim1column,
                self.m1pin(name="Y", elements=self.y_track(y_knot, y_stack)).multim1column,
                self.m1pin(name=self.inner, elements=inner_pad,
                           **clear_of_plate).multim1column,
            ),
        )

    def gate(self, port):
        nmos, pmos = (self.transistor(name) for name in DEVICES[port])
        net = self.net(port)
        if nmos.net is not net or pmos.net is not net:
            raise FlexcellError(f"{self.name}: {nmos.name} and {pmos.name} are gated by "
                                f"{nmos.net.name} and {pmos.net.name}, not both by {port}")
        knot = self.polyknot(name=f"{port.lower()}_knot", net=nmos.net)
        return knot, self.activecolumn(name=f"{port.lower()}_gate", connect=True,
                                       elements=(nmos, knot, pmos))


class Nand2(TwoInput):
    """NAND, the nmos pair in series with A next to Y."""

    inner       = "A"
    series_side = "bottom"

    def stack(self):
        y_p = self.signal_psd(name="y_p", net=self.net("Y"), with_contact=True)
        return self.activecolumn(name="stack", connect=False, elements=(
            self.signal_nsd(name="x", net=self.net("x"), with_contact=False), y_p)), y_p

    def output(self):
        y_n = self.signal_nsd(name="y_n", net=self.net("Y"), with_contact=True)
        return self.activecolumn(name="output", connect=False, elements=(
            y_n, self.vdd_sd(name="output_p"))), y_n

    def y_track(self, knot, contact):
        return knot, contact


class Nor2(TwoInput):
    """NOR, the pmos pair in series with B next to Y."""

    inner       = "B"
    series_side = "top"

    def stack(self):
        y_n = self.signal_nsd(name="y_n", net=self.net("Y"), with_contact=True)
        return self.activecolumn(name="stack", connect=False, elements=(
            y_n, self.signal_psd(name="x", net=self.net("x"), with_contact=False))), y_n

    def output(self):
        y_p = self.signal_psd(name="y_p", net=self.net("Y"), with_contact=True)
        return self.activecolumn(name="output", connect=False, elements=(
            self.vss_sd(name="output_n"), y_p)), y_p

    def y_track(self, knot, contact):
        return contact, knot


def su_nand2_1():
    return generate(Nand2, "su_nand2_1")


def su_nor2_1():
    return generate(Nor2, "su_nor2_1")
