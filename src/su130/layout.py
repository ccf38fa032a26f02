# ----------------------------------------------------------------------------
# layout.py  Transistor strips and local wiring in klayout.db
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as kdb

from su130.primitives import Nfet, Pfet

# ----------------------------------------------------------------------------
# layers
# ----------------------------------------------------------------------------

LAYERS = {
    "nwell":    (64, 20),
    "nwell_pin": (64, 16),
    "nwell_label": (64, 5),
    "pwell_pin": (122, 16),
    "pwell_label": (64, 59),
    "diff":     (65, 20),
    "poly":     (66, 20),
    "licon":    (66, 44),
    "npc":      (95, 20),
    "li":       (67, 20),
    "li_pin":   (67, 16),
    "li_label": (67, 5),
    "mcon":     (67, 44),
    "met1":     (68, 20),
    "met1_pin": (68, 16),
    "met1_label": (68, 5),
    "nsdm":     (93, 44),
    "psdm":     (94, 20),
    "areaid_sc": (81, 4),
    "boundary": (236, 0),
}

# ----------------------------------------------------------------------------
# rules in nm
# ----------------------------------------------------------------------------

GRID            = 5
LICON           = 170
LICON_SPACE     = 170
DIFF_LICON_SIDE = 40     # diff around licon, left and right
DIFF_LICON_END  = 60     # diff around licon, top and bottom
LICON_GATE      = 55
POLY_SPACE      = 210
POLY_ENDCAP     = 130
POLY_LICON_SIDE = 50
POLY_LICON_END  = 80
POLY_DIFF_SPACE = 75
PLICON_DIFF     = 190    # poly licon to diff
NPC_LICON       = 100
NPC_MIN         = 270
LI_WIDTH        = 170
LI_SPACE        = 170
LI_LICON_END    = 80
MCON            = 170
MET1_MCON_SIDE  = 30
MET1_MCON_END   = 60
MET1_WIDTH      = 140

# template rows in nm, from the row template
N_DIFF_BOTTOM   = 235    # poly endcap then half poly space to the row edge
P_DIFF_TOP      = 3095
ROW_HEIGHT      = 3330
LI_RAIL_HALF    = 85
SIGNAL_LI_LOW   = LI_RAIL_HALF + LI_SPACE
SIGNAL_LI_HIGH  = ROW_HEIGHT - LI_RAIL_HALF - LI_SPACE


def snap(value):
    return int(round(value / GRID)) * GRID


def um(value):
    return snap(value * 1000)


def box(x0, y0, x1, y1):
    return kdb.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


# ----------------------------------------------------------------------------
# strip description
# ----------------------------------------------------------------------------

@dataclass
class Contact:
    name: str
    nmos: str | None            # net of the n diffusion contact, None for no contact
    pmos: str | None
    join: bool = False          # one li column from n to p contact
    gap: int = 0                # extra diffusion before this column


@dataclass
class Gate:
    name: str
    nmos: str                   # gate net over the n diffusion
    pmos: str                   # gate net over the p diffusion
    cut: tuple | None = None    # (top of n poly, bottom of p poly) for a split gate
    gap: int = 0


@dataclass
class Strip:
    columns: list
    wn: int
    wp: int
    gap: int = 0                # extra space before the strip


@dataclass
class Placed:
    x: int
    column: object
    strip: Strip


@dataclass
class Device:
    kind: str                   # nfet or pfet
    gate: str
    left: str
    right: str
    w: int
    l: int


# ----------------------------------------------------------------------------
# builder
# ----------------------------------------------------------------------------

@dataclass
class CellBuilder:
    name: str
    layout: kdb.Layout = field(default_factory=kdb.Layout)
    places: dict = field(default_factory=dict)
    devices: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    met1_pins: dict = field(default_factory=dict)   # pin name to its net's met1 wiring
    width: int = 0

    def __post_init__(self):
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(self.name)
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}

    def shape(self, layer, shape):
        self.cell.shapes(self.index[layer]).insert(shape)

    def rect(self, layer, x0, y0, x1, y1):
        self.shape(layer, box(snap(x0), snap(y0), snap(x1), snap(y1)))

    # ------------------------------------------------------------------------
    # strips of transistors
    # ------------------------------------------------------------------------

    def strips(self, strips, left=135):
        x = left
        for strip in strips:
            x += strip.gap
            x = self._strip(strip, x)
            x += 270
        return x - 270

    def _strip(self, strip, x0):
        if not strip.columns or not isinstance(strip.columns[0], Contact):
            raise ValueError(f"{self.name}: a strip must start with a contact column")

        # sizes against the kit minimums, through the primitives
        Nfet(l=0.15, w=strip.wn / 1000)
        Pfet(l=0.15, w=strip.wp / 1000)

        x = x0 + DIFF_LICON_SIDE
        previous = None
        for column in strip.columns:
            x += column.gap
            if isinstance(column, Contact):
                if previous is not None:
                    x += LICON_GATE
                self.places[column.name] = Placed(x + LICON // 2, column, strip)
                x += LICON
            else:
                if isinstance(previous, Gate):
                    x += POLY_SPACE
                elif previous is not None:
                    x += LICON_GATE
                self.places[column.name] = Placed(x + 75, column, strip)
                x += 150
            previous = column
        if not isinstance(previous, Contact):
            raise ValueError(f"{self.name}: a strip must end in a contact column")
        x1 = x + DIFF_LICON_SIDE

        n_top = N_DIFF_BOTTOM + strip.wn
        p_bottom = P_DIFF_TOP - strip.wp
        self.rect("diff", x0, N_DIFF_BOTTOM, x1, n_top)
        self.rect("diff", x0, p_bottom, x1, P_DIFF_TOP)

        columns = strip.columns
        for index, column in enumerate(columns):
            place = self.places[column.name]
            if isinstance(column, Contact):
                self._contact(place, strip, n_top, p_bottom)
            else:
                self._gate(place, strip, n_top, p_bottom)
                left, right = columns[index - 1], columns[index + 1]

                for kind, net, w in (("nfet", column.nmos, strip.wn), ("pfet", column.pmos, strip.wp)):
                    side = "nmos" if kind == "nfet" else "pmos"
                    self.devices.append(Device(kind, net, self._node(left, column, side),
                                               self._node(column, right, side), w, 150))
        return x1

    @staticmethod
    def _node(left, right, side):
        for column in (left, right):
            if isinstance(column, Contact):
                return getattr(column, side) or f"{column.name}_{side}"
        return f"{left.name}_{right.name}_{side}"

    def _contact(self, place, strip, n_top, p_bottom):
        column = place.column
        x = place.x
        for side, net in (("n", column.nmos), ("p", column.pmos)):
            if net is None:
                continue
            rail = net in ("VGND", "VPWR")
            if side == "n":
                low = N_DIFF_BOTTOM + DIFF_LICON_END
                if not rail:
                    low = max(low, SIGNAL_LI_LOW + LI_LICON_END)
                high = n_top - DIFF_LICON_END
            else:
                low = p_bottom + DIFF_LICON_END
                high = P_DIFF_TOP - DIFF_LICON_END
                if not rail:
                    high = min(high, SIGNAL_LI_HIGH - LI_LICON_END)
            if high - low < LICON:
                raise ValueError(f"{self.name}: no room for a licon in {column.name} {side}")
            count = (high - low + LICON_SPACE) // (LICON + LICON_SPACE)
            span = count * LICON + (count - 1) * LICON_SPACE
            start = snap(low + (high - low - span) / 2)
            if rail and side == "n":
                start = low
            if rail and side == "p":
                start = high - span
            for k in range(count):
                y = start + k * (LICON + LICON_SPACE)
                self.rect("licon", x - LICON // 2, y, x + LICON // 2, y + LICON)
            bottom, top = start - LI_LICON_END, start + span + LI_LICON_END
            if rail and side == "n":
                bottom = -LI_RAIL_HALF
            if rail and side == "p":
                top = ROW_HEIGHT + LI_RAIL_HALF
            self.rect("li", x - LI_WIDTH // 2, bottom, x + LI_WIDTH // 2, top)
            if side == "n":
                place.n_li = (bottom, top)
            else:
                place.p_li = (bottom, top)
        if column.join:
            self.rect("li", x - LI_WIDTH // 2, place.n_li[1] - LI_WIDTH, x + LI_WIDTH // 2,
                      place.p_li[0] + LI_WIDTH)

    def _gate(self, place, strip, n_top, p_bottom):
        column = place.column
        x = place.x
        bottom, top = N_DIFF_BOTTOM - POLY_ENDCAP, P_DIFF_TOP + POLY_ENDCAP
        if column.cut is None:
            if column.nmos != column.pmos:
                raise ValueError(f"{self.name}: gate {column.name} has two nets and no cut")
            self.rect("poly", x - 75, bottom, x + 75, top)
        else:
            n_end, p_start = column.cut
            if p_start - n_end < POLY_SPACE:
                raise ValueError(f"{self.name}: cut of {column.name} under poly spacing")
            self.rect("poly", x - 75, bottom, x + 75, n_end)
            self.rect("poly", x - 75, p_start, x + 75, top)

    # ------------------------------------------------------------------------
    # local wiring
    # ------------------------------------------------------------------------

    def x(self, name, offset=0):
        return self.places[name].x + offset

    def poly_contact(self, x, y, li=True, horizontal=False):
        """A poly pad with its licon centred on (x, y), and li over it."""
        half = LICON // 2
        if horizontal:
            self.rect("poly", x - half - POLY_LICON_END, y - half - POLY_LICON_SIDE,
                      x + half + POLY_LICON_END, y + half + POLY_LICON_SIDE)
        else:
            self.rect("poly", x - half - POLY_LICON_SIDE, y - half - POLY_LICON_END,
                      x + half + POLY_LICON_SIDE, y + half + POLY_LICON_END)
        self.rect("licon", x - half, y - half, x + half, y + half)
        self.rect("npc", x - half - NPC_LICON, y - half - NPC_LICON,
                  x + half + NPC_LICON, y + half + NPC_LICON)
        if li:
            self.rect("li", x - half, y - half - LI_LICON_END, x + half, y + half + LI_LICON_END)

    def segment(self, layer, x0, y0, x1, y1, width, end):
        """A horizontal or vertical wire, each end past its point by end."""
        half = width // 2
        if x0 == x1:
            self.rect(layer, x0 - half, min(y0, y1) - end, x0 + half, max(y0, y1) + end)
        elif y0 == y1:
            self.rect(layer, min(x0, x1) - end, y0 - half, max(x0, x1) + end, y0 + half)
        else:
            raise ValueError(f"{layer} segments are horizontal or vertical")

    def poly(self, x0, y0, x1, y1, width=150):
        self.segment("poly", x0, y0, x1, y1, width, 75)

    def li(self, x0, y0, x1, y1, width=LI_WIDTH):
        self.segment("li", x0, y0, x1, y1, width, LI_WIDTH // 2)

    def via(self, x, y, horizontal=True):
        """An mcon on li with met1 over it."""
        half = MCON // 2
        self.rect("mcon", x - half, y - half, x + half, y + half)
        side, end = (MET1_MCON_SIDE, MET1_MCON_END) if not horizontal else (MET1_MCON_END, MET1_MCON_SIDE)
        self.rect("met1", x - half - side, y - half - end, x + half + side, y + half + end)
        self.rect("li", x - half, y - half - LI_LICON_END, x + half, y + half + LI_LICON_END)

    def met1(self, x0, y0, x1, y1, width=MET1_WIDTH):
        self.segment("met1", x0, y0, x1, y1, width, MET1_WIDTH // 2)

    def pin(self, name, x0, y0, x1, y1):
        """A signal pin on li1, over li that the wiring has drawn."""
        self.pins[name] = box(snap(x0), snap(y0), snap(x1), snap(y1))
