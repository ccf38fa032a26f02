# ----------------------------------------------------------------------------
# latch.py  Transparent-high latch on the flexcell hs canvas
# ----------------------------------------------------------------------------

from su130.flexcell import HsCell, generate


class Latch(HsCell):
    """D latch, transparent while GATE is high, in one diffusion strip
    from the GATE inverter to the storage inverter, and the output
    inverter apart.

    The pass gate and the clocked keeper share the m column and take the
    two phases in opposite halves, so gn and gp cross there. gn crosses
    in poly on the middle row. gp, gn to the pass gate, m to the output
    inverter and mb to the keeper run on met1 straps.
    """

    def row_centre(self):
        # three rows, the low one over one source or drain contact row
        rows, canvas = self.canvas._ac_canvas, self.canvas
        licon = canvas._contact
        active = licon.min_bottom_enclosure[licon.bottom.index(canvas._active)].max()
        li = licon.min_top_enclosure[0].max()
        low = (rows._nact_bottom + active + licon.width + li + canvas.min_m1_space
               + rows._polyrow_width / 2)
        return round(low + rows._min_polyrow_pitch, 3)

    def build_generator(self):
        net, mos = self.net, self.transistor

        # GATE inverter and the gn pad for the phase inverter
        gate_pad = self.polypad(name="gate_pad", net=net("GATE"))
        gate_knot, gate_gate = self.gate("gate", "XMN1", "XMP1")
        gn_n, gn_p, gn_column = self.contacts("gn")
        gn_knot = self.m1knot(name="gn_knot", net=net("gn"))
        gn_li = self.m1column(name="gn_li", elements=(gn_n, gn_knot, gn_p))
        gn_pad = self.polypad(name="gn_pad", net=net("gn"), left=gn_li)

        # phase and data inverters
        gp_n, gp_p, gp_column = self.contacts("gp", left=gn_pad)
        gp_li = self.m1column(name="gp_li", elements=(gp_n, gp_p))
        phase_knot, phase_gate = self.gate("phase", "XMN2", "XMP2")
        d_pad = self.polypad(name="d_pad", net=net("D"), left=phase_gate)
        data_knot, data_gate = self.gate("data", "XMN3", "XMP3", left=d_pad)
        db_n, db_p, db_column = self.contacts("db")
        db_li = self.m1column(name="db_li", elements=(db_n, db_p))

        # pass gate and clocked keeper around m, gates split
        pass_n, pass_p = mos("XMN4"), mos("XMP4")
        pass_gp = self.polypad(name="pass_gp", net=net("gp"))
        pass_gn = self.polypad(name="pass_gn", net=net("gn"))
        pass_gate = self.activecolumn(name="pass", connect=False, left=db_li,
                                      elements=(pass_n, pass_gp, pass_gn, pass_p))
        m_n, m_p, m_column = self.contacts("m", left=(pass_gp, pass_gn))
        m_li = self.m1column(name="m_li", elements=(m_n, m_p))
        clock_n, clock_p = mos("XMN5"), mos("XMP5")
        clock_gp = self.polypad(name="clock_gp", net=net("gp"))
        clock_gate = self.activecolumn(name="clock", connect=False, left=m_li,
                                       elements=(clock_n, clock_gp, clock_p))
        keeper = self.activecolumn(name="keeper", connect=False, elements=(
            self.signal_nsd(name="kn", net=net("kn"), with_contact=False),
            self.signal_psd(name="kp", net=net("kp"), with_contact=False)))
        keep_pad = self.polypad(name="keep_pad", net=net("mb"))
        keep_knot, keep_gate = self.gate("keep", "XMN6", "XMP6", pads=(keep_pad,))

        # storage and output inverters
        store_knot, store_gate = self.gate("store", "XMN7", "XMP7")
        mb_n, mb_p, mb_column = self.contacts("mb")
        mb_li = self.m1column(name="mb_li", elements=(mb_n, mb_p))
        m_pad = self.polypad(name="m_pad", net=net("m"))
        out_knot, out_gate = self.gate("out", "XMN8", "XMP8")
        q_n, q_p, q_column = self.contacts("Q")

        columns = (
            self.rails("rail_gate"), gate_gate, gn_column, self.gap("gap_gn"), gp_column,
            phase_gate, self.rails("rail_data"), data_gate, db_column, pass_gate, m_column,
            clock_gate, keeper, keep_gate, self.rails("rail_store"), store_gate, mb_column,
            self.gap("gap_out", m_pad, left=mb_li), self.rails("rail_out", left=m_pad),
            out_gate, q_column,
        )

        # poly rows
        low = self.multipolyrow(name="low", rows=(
            self.polyrow(name="pass_gp_row", elements=(pass_n, pass_gp)),
            self.polyrow(name="mb_row", elements=(keep_knot, keep_pad)),
        ))
        middle = self.multipolyrow(name="middle", rows=(
            self.polyrow(name="gate_row", elements=(gate_pad, gate_knot)),
            self.polyrow(name="gn_row", elements=(gn_pad, phase_knot)),
            self.polyrow(name="d_row", elements=(d_pad, data_knot)),
            self.polyrow(name="gn_cross", elements=(pass_p, clock_n)),
            self.polyrow(name="m_row", elements=(store_knot, m_pad, out_knot)),
        ))
        high = self.multipolyrow(name="high", rows=(
            self.polyrow(name="pass_gn_row", elements=(pass_gn, pass_p)),
            self.polyrow(name="clock_gp_row", elements=(clock_gp, clock_p)),
        ))

        # li, left to right
        m1rows = self.m1row(name="gn_row_li", elements=(gn_knot, gn_pad)).multim1row
        m1columns = (
            self.m1pin(name="GATE", elements=gate_pad).multim1column,
            gn_li.multim1column, gp_li.multim1column,
            self.m1pin(name="D", elements=d_pad).multim1column,
            db_li.multim1column, m_li.multim1column, mb_li.multim1column,
            self.m1pin(name="Q", elements=(q_n, q_p)).multim1column,
        )

        # met1 straps
        self.strap(net("gn"), (gn_column, high), (pass_gate, high))
        self.strap(net("gp"), (gp_column, low), (pass_gate, low), (clock_gate, high))
        self.strap(net("mb"), (mb_column, low), (keep_gate, low))
        self.strap(net("m"), (m_column, m_p), (m_pad, m_p, "bend"), (m_pad, middle))

        return self.constraints(activecolumns=columns, polyrows=(low, middle, high),
                                m1rows=m1rows, m1columns=m1columns)

    # ------------------------------------------------------------------------
    # columns
    # ------------------------------------------------------------------------

    def rails(self, name, left=()):
        return self.activecolumn(name=name, connect=False, left=left, elements=(
            self.vss_sd(name=f"{name}_n"), self.vdd_sd(name=f"{name}_p")))

    def contacts(self, net, left=()):
        nsd = self.signal_nsd(name=f"{net}_n", net=self.net(net), with_contact=True)
        psd = self.signal_psd(name=f"{net}_p", net=self.net(net), with_contact=True)
        return nsd, psd, self.activecolumn(name=net, connect=False, left=left,
                                           elements=(nsd, psd))

    def gate(self, name, nmos, pmos, left=(), pads=()):
        nfet, pfet = self.transistor(nmos), self.transistor(pmos)
        if nfet.net is not pfet.net:
            raise ValueError(f"{self.name}: {nmos} and {pmos} differ in gate net")
        knot = self.polyknot(name=f"{name}_knot", net=nfet.net)
        return knot, self.activecolumn(name=name, connect=True, left=left,
                                       elements=(nfet, knot, pfet, *pads))

    def gap(self, name, *pads, left=()):
        return self.activecolumn(name=name, connect=False, elements=pads, left=left)


def su_dlxtp_1():
    return generate(Latch, "su_dlxtp_1")
