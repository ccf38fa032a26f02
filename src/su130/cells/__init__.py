# ----------------------------------------------------------------------------
# __init__.py  su130 cell generators by name
# ----------------------------------------------------------------------------

from su130.cells.inverter import su_inv_1
# latch pending

GENERATORS = {
    "su_inv_1":   su_inv_1,

}

DIRECTIONS = {
    "su_inv_1":   {"A": "INPUT", "Y": "OUTPUT"},
}
