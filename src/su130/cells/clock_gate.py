# ----------------------------------------------------------------------------
# clock_gate.py  Integrated clock gates on the hs template
# ----------------------------------------------------------------------------

from su130.finish import finish
from su130.layout import LI_SPACE, LI_WIDTH, POLY_SPACE, CellBuilder, Contact, Gate, Strip

HALF = LI_WIDTH // 2
PAD  = 165          # poly pad and its li above and below the licon centre

# channel heights (nm)
BAND      = 1465    # pads in the npc band of the template
LOW       = 930     # pads just above a 0.42 um n diffusion
WIDE_LOW  = 1220    # pads just above the rail li of a 0.64 um n diffusion
STAGGER   = 480     # pads on gates one column apart, one above the other
RING_LOW  = 800     # li just clear of the VGND contacts
RING_TOP  = 2190    # li just clear of the VPWR contacts
NB_PAD    = WIDE_LOW + STAGGER
NB_DROP   = 660     # nb li over the NAND clock gate to its n drain
CN_PAD    = 2000

# keeper and pass gate, from the pass gate pad upwards
PASS_PAD  = 1220    # lowest pad clear of the db ring
PASS_CUT  = (PASS_PAD + PAD, PASS_PAD + PAD + POLY_SPACE)
BAR       = PASS_CUT[1] + 75
KEEP_CUT  = (BAR + 75, BAR + 75 + POLY_SPACE)
KEEP_N    = 1430
KEEP_P    = KEEP_CUT[1] + PAD
KEEP_VIA  = 2330

# sideways offsets (nm)
CLEAR     = 125     # room for a pad's li beside a joined column
KEEP_GAP  = 60      # keeper clock pads clear of the keep gate poly
JOG       = 125     # a joined column's li moved off its contacts
DATA_JOG  = 90      # db li between the pass gate pad and the GATE pin
GAP_PAD   = 180     # pad in a strip gap, beside its own net's column

# met1 tracks (nm)
TRACK_MB  = 800
TRACK_CP  = 1300
TRACK_M   = 1750
TRACK_CN  = 2500


def su_dlclkp_1():
    return clock_gate("su_dlclkp_1", scan=False)


def su_sdlclkp_1():
    return clock_gate("su_sdlclkp_1", scan=True)


def jog(cell, name, offset):
    """Join a column's n and p contacts by li moved sideways by offset."""
    place = cell.places[name]
    x, side = place.x, place.x + offset
    low, high = min(x, side) - HALF, max(x, side) + HALF
    cell.rect("li", low, place.n_li[0], high, place.n_li[1])
    cell.rect("li", low, place.p_li[0], high, place.p_li[1])
    cell.rect("li", side - HALF, place.n_li[0], side + HALF, place.p_li[1])
    return side


def clock_gate(name, scan):
    if scan:
        data = [Contact("db", "db", "db"),
                Gate("data", "GATE", "GATE"),
                Contact("nor_mid", "VGND", None),
                Gate("scan", "SCE", "SCE"),
                Contact("db_n", "db", "VPWR")]
    else:
        data = [Contact("db", "db", "db", gap=CLEAR - DATA_JOG),
                Gate("data", "GATE", "GATE"),
                Contact("vss_data", "VGND", "VPWR")]

    # The output column's li is moved left of its contacts to clear the nb
    # pad, so the first strip starts 35 nm further in than usual.
    cell = CellBuilder(name)
    cell.strips(left=170, strips=[
        # output inverter and NAND
        Strip([Contact("gclk", "GCLK", "GCLK"),
               Gate("out", "nb", "nb"),
               Contact("vss_out", "VGND", "VPWR"),
               Gate("nand_mb", "mb", "mb"),
               Contact("nand_mid", None, "nb"),
               Gate("nand_clk", "CLK", "CLK"),
               Contact("nb", "nb", "VPWR")], wn=640, wp=1000),

        # clock and phase inverters
        Strip([Contact("cn", "cn", "cn", join=True),
               Gate("clock", "CLK", "CLK"),
               Contact("vss_phase", "VGND", "VPWR"),
               Gate("phase", "cn", "cn"),
               Contact("cp", "cp", "cp")], wn=420, wp=640),

        # storage, keeper, pass gate and data stage
        Strip([Contact("mb", "mb", "mb"),
               Gate("store", "m", "m"),
               Contact("vss_store", "VGND", "VPWR"),
               Gate("keep", "mb", "mb"),
               Gate("clock_keep", "cp", "cn", cut=KEEP_CUT, gap=KEEP_GAP),
               Contact("m", "m", "m", join=True, gap=CLEAR),
               Gate("pass", "cn", "cp", cut=PASS_CUT, gap=CLEAR)] + data,
              wn=420, wp=640),
    ])

    x = cell.x
    places = cell.places

    # ------------------------------------------------------------------------
    # output inverter and NAND
    # ------------------------------------------------------------------------

    gclk = jog(cell, "gclk", -JOG)

    # nb: output gate pad, NAND p drain, n drain over the clock gate
    cell.poly_contact(x("out"), NB_PAD)
    cell.li(x("out"), NB_PAD, x("nand_clk"), NB_PAD)
    cell.li(x("nand_mid"), NB_PAD, x("nand_mid"), places["nand_mid"].p_li[0])
    cell.li(x("nand_clk"), NB_PAD, x("nand_clk"), NB_DROP)
    cell.li(x("nand_clk"), NB_DROP, x("nb"), NB_DROP)

    # mb: NAND gate pad, down to its met1 track
    cell.poly_contact(x("nand_mb"), WIDE_LOW)
    cell.via(x("nand_mb"), WIDE_LOW, horizontal=False)
    cell.met1(x("nand_mb"), TRACK_MB, x("nand_mb"), WIDE_LOW)

    # CLK: both clock gates on one bar, pad and pin in the strip gap
    clk_pad = x("nb") + GAP_PAD
    cell.poly(x("nand_clk"), BAND, clk_pad, BAND, width=330)
    cell.poly(clk_pad, BAND, x("clock"), BAND)
    cell.poly_contact(clk_pad, BAND)
    clk_low = NB_DROP + HALF + LI_SPACE
    clk_high = places["nb"].p_li[0] - LI_SPACE
    cell.li(clk_pad, clk_low + HALF, clk_pad, clk_high - HALF)
    cell.pin("CLK", clk_pad - HALF, clk_low, clk_pad + HALF, clk_high)

    # ------------------------------------------------------------------------
    # clock and phase inverters
    # ------------------------------------------------------------------------

    # cn: phase gate pad, li to the cn column, met1 up to its track
    cell.poly_contact(x("phase"), CN_PAD)
    cell.li(x("phase"), CN_PAD, x("cn"), CN_PAD)
    cell.via(x("phase"), CN_PAD, horizontal=False)

    # cp: li moved right, clear of the phase gate pad
    cp = jog(cell, "cp", JOG)
    cell.via(cp, TRACK_CP)

    # ------------------------------------------------------------------------
    # storage, keeper and pass gate
    # ------------------------------------------------------------------------

    # mb: li loop from both contacts round the storage gate pad to the keeper
    mb_n, mb_p = places["mb"].n_li, places["mb"].p_li
    cell.li(x("mb"), mb_n[1], x("mb"), RING_LOW)
    cell.li(x("mb"), mb_p[0], x("mb"), RING_TOP)
    cell.li(x("mb"), RING_LOW, x("keep"), RING_LOW)
    cell.li(x("mb"), RING_TOP, x("keep"), RING_TOP)
    cell.li(x("keep"), RING_LOW, x("keep"), RING_TOP)
    cell.poly_contact(x("keep"), LOW)
    cell.via(x("mb"), TRACK_MB)
    cell.met1(x("nand_mb"), TRACK_MB, x("mb"), TRACK_MB)

    # m: storage gate pad inside the loop, out to the m column on met1
    cell.poly_contact(x("store"), TRACK_M)
    cell.via(x("store"), TRACK_M)
    cell.via(x("m"), TRACK_M, horizontal=False)
    cell.met1(x("store"), TRACK_M, x("m"), TRACK_M)

    # cp: keeper n half pad, bar under the m column to the pass gate p half
    cell.poly_contact(x("clock_keep"), KEEP_N)
    cell.li(x("clock_keep"), KEEP_N, x("clock_keep"), TRACK_CP)
    cell.via(x("clock_keep"), TRACK_CP)
    cell.met1(cp, TRACK_CP, x("clock_keep"), TRACK_CP)
    cell.poly(x("clock_keep"), BAR, x("pass"), BAR)

    # cn: keeper p half and pass gate n half, met1 from the phase gate pad
    cell.poly_contact(x("clock_keep"), KEEP_P)
    cell.li(x("clock_keep"), KEEP_P, x("clock_keep"), KEEP_VIA)
    cell.via(x("clock_keep"), KEEP_VIA, horizontal=False)
    cell.poly_contact(x("pass"), PASS_PAD)
    cell.via(x("pass"), PASS_PAD, horizontal=False)
    cell.met1(x("phase"), CN_PAD, x("phase"), TRACK_CN)
    cell.met1(x("phase"), TRACK_CN, x("pass"), TRACK_CN)
    cell.met1(x("clock_keep"), TRACK_CN, x("clock_keep"), KEEP_VIA)
    cell.met1(x("pass"), TRACK_CN, x("pass"), PASS_PAD)

    # ------------------------------------------------------------------------
    # data stage
    # ------------------------------------------------------------------------

    if scan:
        # db: li ring from the p contact round both input pads to the n drains
        ring = x("db_n") + JOG
        cell.li(x("db"), places["db"].n_li[1], x("db"), RING_LOW)
        cell.li(x("db"), places["db"].p_li[0], x("db"), RING_TOP)
        cell.li(x("db_n"), places["db_n"].n_li[1], x("db_n"), RING_LOW)
        cell.li(x("db"), RING_LOW, ring, RING_LOW)
        cell.li(x("db"), RING_TOP, ring, RING_TOP)
        cell.li(ring, RING_LOW, ring, RING_TOP)

        # inputs inside the ring, pads staggered
        pin_low = RING_LOW + HALF + LI_SPACE
        pin_high = RING_TOP - HALF - LI_SPACE
        for gate, pin, pad in (("data", "GATE", WIDE_LOW + STAGGER), ("scan", "SCE", WIDE_LOW)):
            cell.poly_contact(x(gate), pad)
            cell.li(x(gate), pin_low + HALF, x(gate), pin_high - HALF)
            cell.pin(pin, x(gate) - HALF, pin_low, x(gate) + HALF, pin_high)
        sites = 14
    else:
        # db: li moved right; GATE pad beyond the rail column
        jog(cell, "db", DATA_JOG)
        gate_pad = x("vss_data")
        cell.poly_contact(gate_pad, BAND)
        cell.poly(gate_pad, BAND, x("data"), BAND, width=330)
        cell.li(gate_pad, 715 + HALF, gate_pad, 2275 - HALF)
        cell.pin("GATE", gate_pad - HALF, 715, gate_pad + HALF, 2275)
        sites = 13

    # output
    cell.pin("GCLK", gclk - HALF, places["gclk"].n_li[0], gclk + HALF, places["gclk"].p_li[1])
    return finish(cell, sites=sites)
