# ----------------------------------------------------------------------------
# tie.py  Tie cell on the flexcell hs canvas
# ----------------------------------------------------------------------------

from su130.flexcell import HsCell, generate

# The columns fit two sites, but their poly pads sit at the cell sides,
# where the npc islands off the template band would meet a neighbour's.
# Centred in three sites, the islands keep clear of both sides.
TIE_SITES = 3


class Tie(HsCell):
    """Cross-coupled ties in one split gate column. The pmos, gated by LO,
    pulls HI up, and the nmos, gated by HI, pulls LO down, so neither gate
    is tied straight to a rail. HI takes the left column's p contact and
    the low pad, LO the right column's n contact and the high pad."""

    def build_generator(self):
        hi, lo = self.net("HI"), self.net("LO")

        # columns
        hi_psd = self.signal_psd(name="hi_psd", net=hi, with_contact=True)
        left = self.activecolumn(name="left", connect=False,
                                 elements=(self.vss_sd(name="vss_sd"), hi_psd))
        nmos, pmos = self.transistor("XMN1"), self.transistor("XMP1")
        ties = self.activecolumn(name="ties", connect=False, elements=(nmos, pmos))
        lo_nsd = self.signal_nsd(name="lo_nsd", net=lo, with_contact=True)
        right = self.activecolumn(name="right", connect=False,
                                  elements=(lo_nsd, self.vdd_sd(name="vdd_sd")))

        # gate pads and pins
        hi_pad = self.polypad(name="hi_pad", net=hi)
        lo_pad = self.polypad(name="lo_pad", net=lo)
        return self.constraints(
            activecolumns=(left, ties, right),
            polyrows=(self.polyrow(name="hi_row", elements=(hi_pad, nmos)).multipolyrow,
                      self.polyrow(name="lo_row", elements=(pmos, lo_pad)).multipolyrow),
            m1rows=(),
            m1columns=(self.m1pin(name="HI", elements=(hi_pad, hi_psd)).multim1column,
                       self.m1pin(name="LO", elements=(lo_nsd, lo_pad)).multim1column),
        )


def su_conb_1():
    return generate(Tie, "su_conb_1", sites=TIE_SITES)
