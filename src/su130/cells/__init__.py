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

DIRECTIONS = {
    "su_inv_1":     {"A": "INPUT", "Y": "OUTPUT"},
    "su_dlxtp_1":   {"D": "INPUT", "GATE": "INPUT", "Q": "OUTPUT"},
    "su_dlxtn_1":   {"D": "INPUT", "GATE_N": "INPUT", "Q": "OUTPUT"},
    "su_dlrtp_1":   {"D": "INPUT", "GATE": "INPUT", "RESET_B": "INPUT", "Q": "OUTPUT"},
    "su_dlclkp_1":  {"CLK": "INPUT", "GATE": "INPUT", "GCLK": "OUTPUT"},
    "su_dlclkp_2":  {"CLK": "INPUT", "GATE": "INPUT", "GCLK": "OUTPUT"},
    "su_sdlclkp_1": {"CLK": "INPUT", "GATE": "INPUT", "SCE": "INPUT", "GCLK": "OUTPUT"},
    "su_inv_2":     {"A": "INPUT", "Y": "OUTPUT"},
    "su_conb_1":    {"HI": "OUTPUT", "LO": "OUTPUT"},
    "su_nand2_1":   {"A": "INPUT", "B": "INPUT", "Y": "OUTPUT"},
    "su_nor2_1":    {"A": "INPUT", "B": "INPUT", "Y": "OUTPUT"},
    "su_mux2_1":    {"A0": "INPUT", "A1": "INPUT", "S": "INPUT", "X": "OUTPUT"},
    "su_clkbuf_4":  {"A": "INPUT", "X": "OUTPUT"},
}
