# ----------------------------------------------------------------------------
# inverter.py  Inverter cells on the hs template
# ----------------------------------------------------------------------------

from su130.finish import finish
from su130.layout import CellBuilder, Contact, Gate, Strip


def su_inv_1():
    cell = CellBuilder("su_inv_1")
    cell.strips([Strip([Contact("source", "VGND", "VPWR"),
                        Gate("input", "A", "A"),
                        Contact("output", "Y", "Y", join=True)],
                       wn=740, wp=1120)])

    # input pad left of the gate
    gate = cell.x("input")
    x, y = cell.x("source"), 1465
    cell.poly_contact(x, y)
    cell.poly(x, y, gate, y, width=330)
    cell.li(x, 1140, x, 1850)
    cell.pin("A", x - 85, 1055, x + 85, 1935)

    output = cell.x("output")
    top = cell.places["output"].p_li[1]
    bottom = cell.places["output"].n_li[0]
    cell.pin("Y", output - 85, bottom, output + 85, top)
    return finish(cell, sites=2)
