# ----------------------------------------------------------------------------
# inverter.py  Inverter cells on the flexcell hs canvas
# ----------------------------------------------------------------------------

from su130.flexcell import HsCell, generate


class Inverter(HsCell):
    """One gate column between a rail column and an output column, the
    input pad on the rail column's li track."""

    def build_generator(self):
        a, y = self.net("A"), self.net("Y")

        # columns
        rails = self.activecolumn(name="rails", connect=False,
                                  elements=(self.vss_sd(name="vss_sd"), self.vdd_sd(name="vdd_sd")))
        knot = self.polyknot(name="a_knot", net=a)
        gate = self.activecolumn(name="gate", connect=True, elements=(
            self.transistor("XMN"), knot, self.transistor("XMP")))
        y_nsd = self.signal_nsd(name="y_nsd", net=y, with_contact=True)
        y_psd = self.signal_psd(name="y_psd", net=y, with_contact=True)
        output = self.activecolumn(name="output", connect=False, elements=(y_nsd, y_psd))

        # input pad and pins
        pad = self.polypad(name="a_pad", net=a)
        return self.constraints(
            activecolumns=(rails, gate, output),
            polyrows=self.polyrow(name="a_row", elements=(pad, knot)).multipolyrow,
            m1rows=(),
            m1columns=(self.m1pin(name="A", elements=pad).multim1column,
                       self.m1pin(name="Y", elements=(y_nsd, y_psd)).multim1column),
        )


def su_inv_1():
    return generate(Inverter, "su_inv_1")
