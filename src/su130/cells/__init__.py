# ----------------------------------------------------------------------------
# __init__.py  su130 cell generators by name
# ----------------------------------------------------------------------------

from su130.cells.buffer import su_clkbuf_4
from su130.cells.clock_gate import su_sdlclkp_1
from su130.cells.clock_gate_flexcell import su_dlclkp_1, su_dlclkp_2
from su130.cells.gates import su_nand2_1, su_nor2_1
from su130.cells.inverter import su_inv_1, su_inv_2
from su130.cells.latch import su_dlxtn_1, su_dlxtp_1
from su130.cells.mux import su_mux2_1
from su130.cells.reset_latch import su_dlrtp_1
from su130.cells.tie import su_conb_1
from su130.directions import DIRECTIONS  # noqa: F401

GENERATORS = {
    "su_inv_1":     su_inv_1,
    "su_dlxtp_1":   su_dlxtp_1,
    "su_dlxtn_1":   su_dlxtn_1,
    "su_dlrtp_1":   su_dlrtp_1,
    "su_dlclkp_1":  su_dlclkp_1,
    "su_dlclkp_2":  su_dlclkp_2,
    "su_sdlclkp_1": su_sdlclkp_1,
    "su_inv_2":     su_inv_2,
    "su_conb_1":    su_conb_1,
    "su_nand2_1":   su_nand2_1,
    "su_nor2_1":    su_nor2_1,
    "su_mux2_1":    su_mux2_1,
    "su_clkbuf_4":  su_clkbuf_4,
}
