# ----------------------------------------------------------------------------
# inverter.py  Inverter cells on the flexcell hs canvas
# ----------------------------------------------------------------------------

from su130.flexcell import HsCell, generate


class Inverter(HsCell):
    """Gate columns between rail and output columns, rails at both ends,
    the input pad on the first rail column's li track. Each finger is an
    (nmos, pmos) pair of the schematic."""

    fingers = (("XMN", "XMP"),)

    def build_generator(self):
        a, y = self.net("A"), self.net("Y")

        # columns, a rail column before each even finger
        columns, knots, outputs = [], [], []
        for index, (nmos, pmos) in enumerate(self.fingers):
            if index % 2 == 0:
                columns.append(self.rail_column(f"rails{index // 2}"))
            knot = self.polyknot(name=f"a_knot{index}", net=a)
            columns.append(self.activecolumn(name=f"gate{index}", connect=True, elements=(
                self.transistor(nmos), knot, self.transistor(pmos))))
            knots.append(knot)
            if index % 2 == 0:
                y_nsd = self.signal_nsd(name=f"y_nsd{index}", net=y, with_contact=True)
                y_psd = self.signal_psd(name=f"y_psd{index}", net=y, with_contact=True)
                columns.append(self.activecolumn(name=f"output{index}", connect=False,
                                                 elements=(y_nsd, y_psd)))
                outputs.append((y_nsd, y_psd))
        if len(self.fingers) % 2 == 0:
            columns.append(self.rail_column(f"rails{len(self.fingers) // 2}"))
        if len(outputs) != 1:
            raise ValueError(f"{self.name}: {len(outputs)} output columns, the pin takes one")

        # input pad and pins
        pad = self.polypad(name="a_pad", net=a)
        return self.constraints(
            activecolumns=columns,
            polyrows=self.polyrow(name="a_row", elements=(pad, *knots)).multipolyrow,
            m1rows=(),
            m1columns=(self.m1pin(name="A", elements=pad).multim1column,
                       self.m1pin(name="Y", elements=outputs[0]).multim1column),
        )

    def rail_column(self, name):
        return self.activecolumn(name=name, connect=False, elements=(
            self.vss_sd(name=f"{name}_vss"), self.vdd_sd(name=f"{name}_vdd")))


class DoubleInverter(Inverter):
    """Two fingers around one output column."""

    fingers = (("XMN1", "XMP1"), ("XMN2", "XMP2"))

    def row_centre(self):
        return self.raised_row_centre()


def su_inv_1():
    return generate(Inverter, "su_inv_1")


def su_inv_2():
    return generate(DoubleInverter, "su_inv_2")
