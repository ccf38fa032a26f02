# ----------------------------------------------------------------------------
# latch.py  Transparent-high latch on the hs template
# ----------------------------------------------------------------------------

from su130.finish import finish
from su130.layout import CellBuilder, Contact, Gate, Strip

# channel heights (nm)
BAND  = 1465     # pads in the npc band of the template
LOW   = 930      # pads just above the n diffusion
HIGH  = 2135     # pads just below the p diffusion
CLEAR = 125      # room for a pad's li beside a joined column


def su_dlxtp_1():
    cell = CellBuilder("su_dlxtp_1")
    cell.strips([
        # output inverter
        Strip([Contact("q", "Q", "Q", join=True),
               Gate("out", "m", "m"),
               Contact("vss_out", "VGND", "VPWR")], wn=640, wp=1000),

        # storage inverter
        Strip([Contact("vss_store", "VGND", "VPWR"),
               Gate("store", "m", "m"),
               Contact("mb", "mb", "mb", join=True)], wn=420, wp=640),

        # keeper, pass gate, data and clock inverters
        Strip([Contact("vss_keep", "VGND", "VPWR"),
               Gate("keep", "mb", "mb", gap=55),
               Gate("clock_keep", "gn", "gp", cut=(1760, 1970), gap=60),
               Contact("m", "m", "m", join=True, gap=CLEAR),
               Gate("pass", "gp", "gn", cut=(1095, 1305), gap=CLEAR),
               Contact("db", "db", "db", join=True, gap=CLEAR),
               Gate("data", "D", "D", gap=CLEAR),
               Contact("vss_data", "VGND", "VPWR"),
               Gate("phase", "gn", "gn"),
               Contact("gp", "gp", "gp", join=True)], wn=420, wp=640),

        # gate inverter
        Strip(gap=30, columns=[Contact("gn", "gn", "gn", join=True),
               Gate("gate", "GATE", "GATE"),
               Contact("vss_gate", "VGND", "VPWR")], wn=420, wp=640),
    ])

    x = cell.x

    # m: both inverter gates on one bar, pad beyond the mb column
    pad_m = x("mb") + 340
    cell.poly(x("out"), BAND, pad_m, BAND)
    cell.poly_contact(pad_m, BAND, horizontal=True)
    cell.li(pad_m, BAND, x("m"), BAND)

    # mb: pad clear of the storage gate, bar to the keeper gate
    pad_mb = x("mb") + 205
    cell.poly_contact(pad_mb, LOW)
    cell.li(x("mb"), LOW, pad_mb, LOW, width=330)
    cell.poly(pad_mb, LOW, x("keep"), LOW)

    # gn: pass gate p half to keeper n half under the m column
    cell.poly(x("clock_keep"), BAND, x("pass"), BAND)
    cell.poly_contact(x("pass"), HIGH)
    cell.via(x("pass"), HIGH)
    cell.via(x("gn"), HIGH)
    cell.met1(x("gn"), HIGH, x("pass"), HIGH)

    # gn: phase inverter gate from a pad beside the gn column
    pad_gn = x("gn") - 205
    cell.poly(x("phase"), BAND, pad_gn, BAND)
    cell.poly_contact(pad_gn, BAND)
    cell.li(pad_gn, BAND, x("gn"), BAND, width=330)

    # gp: pass gate n half and keeper p half
    cell.poly_contact(x("pass"), LOW)
    cell.poly_contact(x("clock_keep"), HIGH)
    cell.via(x("pass"), LOW)
    cell.via(x("gp"), LOW)
    cell.via(x("clock_keep"), HIGH, horizontal=False)
    cell.met1(x("gp"), LOW, x("clock_keep"), LOW)
    cell.met1(x("clock_keep"), LOW, x("clock_keep"), HIGH)

    # data and gate inputs
    cell.poly_contact(x("data"), BAND)
    cell.li(x("data"), 715 + 85, x("data"), 2275 - 85)
    cell.pin("D", x("data") - 85, 715, x("data") + 85, 2275)

    gate_pad = x("vss_gate")
    cell.poly_contact(gate_pad, BAND)
    cell.poly(gate_pad, BAND, x("gate"), BAND, width=330)
    cell.li(gate_pad, 715 + 85, gate_pad, 2275 - 85)
    cell.pin("GATE", gate_pad - 85, 715, gate_pad + 85, 2275)

    # output
    q = cell.places["q"]
    cell.pin("Q", x("q") - 85, q.n_li[0], x("q") + 85, q.p_li[1])
    return finish(cell, sites=13)
