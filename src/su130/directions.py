# ----------------------------------------------------------------------------
# directions.py  Signal pin directions of the su130 cells
# ----------------------------------------------------------------------------

# Kept apart from the generators, whose imports take seconds, so that the
# structure benches start quickly.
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
