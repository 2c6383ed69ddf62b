from dataclasses import dataclass

from . import tech, template
from .pen import Pen, snap
from .template import EDGE_MARGIN, M2_TRACK_PITCH, ROW_HEIGHT, Canvas, LayoutError

# The starved stage is drawn for these sizes; anything else is refused, not stretched.
BITS = 4
CORE_FINGERS = 2
SWITCH_WIDTH = 0.30
LEG_N_RANGE = (0.64, 0.73)     # nMOS leg finger: two contact rows inside, poly line below
LEG_P_WIDTH = 1.00             # pMOS leg finger: VBP line between its two contact rows
CORE_N_MAX = 0.74
CORE_P_MAX = 1.12

PITCH = 0.51                   # gate 0.13 and inner diffusion 0.38
GATE = tech.GATE_LENGTH
TO_GATE = 0.19                 # column centre to the next gate edge
OUTER = 0.15                   # column centre to the Activ end of an outer diffusion
LANDING = 0.145                # half width of a Metal1 landing under Via1
M1_HALF = 0.08
SIDE = 0.13                    # contact with Metal1 end caps to the sides
PAD = 0.15                     # half size of a GatPoly contact pad

# ROWS, in um from the bottom edge
P_LOW = (0.22, 0.35)           # poly gate line of the inner nMOS legs, under everything
N_BAR = (0.53, 0.66)           # poly joining nMOS leg fingers under their diffusion
LEG_N_TOP = 1.44
CORE_N = (0.70, 1.44)
VSS_CONT_Y = 0.925             # bottom contact row of the nMOS legs
NS_CONT_Y = 1.29               # top contact row of the nMOS legs, under the ns strip
NS_STRIP = (1.21, 1.37)
L2 = (1.97, 2.13)              # gate line of the inner pMOS legs
P_BAR = (2.10, 2.23)
LEG_P = (2.30, 3.30)
CORE_P = (2.18, 3.30)
PS_CONT_Y = 2.45
PS_STRIP = (2.37, 2.53)
L5 = (2.71, 2.87)              # VBP
VDD_CONT_Y = 3.15
TOP_BAR = (3.37, 3.50)
ENDCAP = tech.POLY_ENDCAP

# bit slice rows
SL_N = (0.71, 1.01)
SL_P = (3.00, 3.30)
N_CONT_Y = 0.86
P_CONT_Y = 3.15
N_LAND = (0.78, 0.99)
P_LAND = (3.05, 3.38)
CHANNEL = (0.44, 0.60)         # gn out of a slice, under its nMOS
VBN_LINE = (1.17, 1.33)
T_LINE = (1.52, 1.70)
T_CONT_Y = 1.60
TB_LINE = (2.31, 2.47)
TB_CONT_Y = 2.39
TB_LAND = (2.31, 2.52)
JOG = (1.93, 2.06)             # poly joining the T gates of the switches
STRAP = (0.74, 3.30)

# core
NS_JOIN = (0.44, 0.60)
PS_JOIN = (3.18, 3.34)
A_M1 = (1.60, 1.96)
Y_LINK = (1.92, 2.08)
PS_WIRE = (2.26, 2.42)
MPH_GATE_DX = 1.42            # MPH gate contact right of the Y column
MPH_GATE_CONT_Y = 2.75
MPH_PAD = (2.60, 2.90)
VBN_HOP = (0.45, 0.65)
VBP_HOP = (2.10, 2.30)

# start slice
EN_CONT_Y = 1.25               # EN contact on the NAND gate, on the VBN line
LOW_BRIDGE = (1.20, 1.33)      # poly from the inverter gate to the clamp gate
HIGH_BRIDGE = (2.72, 2.85)     # poly from the inverter gate to the pMOS switch gates
SPUR = (2.325, 2.455)          # poly from the inverter gate to the tb pad by the NAND
TB_VIA_Y = 2.415

# Metal2 lanes, in um from the bottom edge
LANE_LOW = (0.30, 0.50)        # VBN under the slices
LANE_GNB = (0.86, 1.06)
LANE_CGN = (1.27, 1.47)
LANE_DGP = (1.68, 1.88)
LANE_CGP = (2.09, 2.29)
LANE_VBP = (2.50, 2.70)
EN_TOP = (3.28, 3.48)
EN_PAD = (1.12, 1.34)             # EN pin pad around its track crossing
E_GATE_Y = 2.47                # gate contacts of the base switch
E_EN_VIA_Y = 3.10              # EN from the top lane onto them, in the start
E_BRIDGE = (2.80, 2.93)        # poly from the clamp gate to the pMOS switch gate
E_CLAMP_Y = 2.00               # clamp gate contact of the base switch
RISER = 0.105                  # half width of a Metal1 riser under Via1


@dataclass
class Sizes:
    leg_n: float
    leg_p: float
    core_n: float
    core_p: float


def finger(total, fingers):
    return snap(total / fingers)


NAMES = ("bits", "start", "core_nmos", "core_pmos", "core_fingers", "leg_nmos", "leg_pmos", "leg_fingers",
         "switch_nmos", "switch_pmos", "hold_pmos", "width_sites")


def check(p):
    """Finger widths of a DelayStage parameter set, or LayoutError."""
    for key in NAMES:
        if key not in p:
            raise LayoutError(f"no {key} among the parameters")
    for key in ("bits", "core_fingers", "leg_fingers"):
        value = p[key]
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise LayoutError(f"{key} {value!r} is not a whole number of at least 1")
    if p["bits"] != BITS:
        raise LayoutError(f"bits {p['bits']} is not the {BITS} tune bits this layout holds")
    if p["core_fingers"] != CORE_FINGERS:
        raise LayoutError(f"core_fingers {p['core_fingers']} is not {CORE_FINGERS}: the core has one Y column")
    for key in ("core_nmos", "core_pmos", "leg_nmos", "leg_pmos", "switch_nmos", "switch_pmos", "hold_pmos"):
        value = p[key]
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
            raise LayoutError(f"{key} {value!r} is not a positive width")
    for key in ("switch_nmos", "switch_pmos", "hold_pmos"):
        if abs(p[key] - SWITCH_WIDTH) > 1e-9:
            raise LayoutError(f"{key} {p[key]:g} um is not the {SWITCH_WIDTH:g} um that the bit slices hold")
    sizes = Sizes(finger(p["leg_nmos"], p["leg_fingers"]), finger(p["leg_pmos"], p["leg_fingers"]),
                  finger(p["core_nmos"], CORE_FINGERS), finger(p["core_pmos"], CORE_FINGERS))
    if p["leg_fingers"] != 3 or not LEG_N_RANGE[0] - 1e-9 <= sizes.leg_n <= LEG_N_RANGE[1] + 1e-9 \
            or abs(sizes.leg_p - LEG_P_WIDTH) > 1e-9:
        raise LayoutError(f"legs of {p['leg_nmos']:g} and {p['leg_pmos']:g} um in {p['leg_fingers']} fingers "
                          f"give fingers of {sizes.leg_n:g} and {sizes.leg_p:g} um; the legs are drawn as three "
                          f"fingers of {LEG_N_RANGE[0]:g} to {LEG_N_RANGE[1]:g} um and {LEG_P_WIDTH:g} um")
    if sizes.core_n > CORE_N_MAX + 1e-9 or sizes.core_p > CORE_P_MAX + 1e-9:
        raise LayoutError(f"core fingers of {sizes.core_n:g} and {sizes.core_p:g} um are over the "
                          f"{CORE_N_MAX:g} and {CORE_P_MAX:g} um that the core holds")
    if sizes.core_n < tech.MIN_FINGER or sizes.core_p < tech.MIN_FINGER:
        raise LayoutError("core fingers are under the smallest contacted finger")
    return sizes


def on_track(near, low, high):
    """The Metal2 track x = 0.48 k in [low, high] nearest to near, or LayoutError."""
    k = round(near / M2_TRACK_PITCH)
    for step in (0, 1, -1, 2, -2):
        x = round((k + step) * M2_TRACK_PITCH, 6)
        if low - 1e-9 <= x <= high + 1e-9:
            return x
    raise LayoutError(f"no Metal2 track between x {low:g} and {high:g}")


# BIT SLICES

class Slice:
    """Stage bit: inverter of T, leg switches and clamps, in the local u of a Pen; u grows towards the legs.

    Columns from u = 0: tb, VSS/VDD, gn, VBN, VBP, gp, VDD (pMOS only); VBN comes on the low Metal2 lane.
    """

    GAP = 0.65      # VBN to VBP pitch: room for the VBP landing's Metal1 area

    def __init__(self, pen):
        self.pen = pen
        self.cols = [0.0, PITCH, 2 * PITCH, 3 * PITCH]
        self.cols += [round(self.cols[3] + self.GAP, 6)]
        self.cols += [round(self.cols[4] + PITCH, 6), round(self.cols[4] + 2 * PITCH, 6)]

    @classmethod
    def span(cls):
        """u of the VBN strap, the gp column and the innermost column."""
        c3 = 3 * PITCH
        return c3, round(c3 + cls.GAP + PITCH, 6), round(c3 + cls.GAP + 2 * PITCH, 6)

    def gate(self, k):
        return round(self.cols[k] + TO_GATE + GATE / 2, 6)

    def draw(self):
        pen, c = self.pen, self.cols
        g01, g12, g23, g45, g56 = (self.gate(k) for k in (0, 1, 2, 4, 5))
        half = GATE / 2

        # diffusion
        pen.box("Activ", c[0] - OUTER, SL_N[0], c[3] + OUTER, SL_N[1])
        pen.box("Activ", c[4] - OUTER, SL_N[0], c[5] + OUTER, SL_N[1])
        pen.box("Activ", c[0] - OUTER, SL_P[0], c[1] + OUTER, SL_P[1])
        pen.box("Activ", c[2] - OUTER, SL_P[0], c[3] + OUTER, SL_P[1])
        pen.box("Activ", c[4] - OUTER, SL_P[0], c[6] + OUTER, SL_P[1])

        # gates: T below on the T line, tb above on the tb line
        n_low, p_high = SL_N[0] - ENDCAP, SL_P[1] + ENDCAP
        pen.box("GatPoly", g01 - half, n_low, g01 + half, p_high)
        pen.box("GatPoly", g12 - half, n_low, g12 + half, TB_CONT_Y + PAD)
        for g in (g23, g45):
            pen.box("GatPoly", g - half, n_low, g + half, JOG[1])
            pen.box("GatPoly", g - half, TB_CONT_Y - PAD, g + half, p_high)
        pen.box("GatPoly", g56 - half, JOG[0], g56 + half, p_high)
        pen.box("GatPoly", g23 - half, JOG[0], g56 + half, JOG[1])
        for g in (g01, g23):
            pen.around("GatPoly", g, T_CONT_Y, PAD, PAD)
            pen.cont(g, T_CONT_Y)
        for g in (g12, g23, g45):
            pen.around("GatPoly", g, TB_CONT_Y, PAD, PAD)
            pen.cont(g, TB_CONT_Y)
        pen.box("Metal1", g01 - SIDE, T_LINE[0], g23 + SIDE, T_LINE[1])
        pen.box("Metal1", c[0] - LANDING, TB_LINE[0], g45 + SIDE, TB_LINE[1])

        # source and drain contacts
        for k in range(6):
            pen.cont(c[k], N_CONT_Y)
        for k in range(7):
            pen.cont(c[k], P_CONT_Y)
        pen.box("Metal1", c[1] - SIDE, 0, c[1] + SIDE, N_CONT_Y + M1_HALF)
        for k in (1, 6):
            pen.box("Metal1", c[k] - SIDE, P_CONT_Y - M1_HALF, c[k] + SIDE, ROW_HEIGHT)
        pen.box("Metal1", c[0] - LANDING, 0.40, c[0] + LANDING, N_LAND[1])
        for k in (2, 3, 5):
            pen.box("Metal1", c[k] - LANDING, N_LAND[0], c[k] + LANDING, N_LAND[1])
        pen.box("Metal1", c[3] + LANDING + 0.18, N_LAND[0], c[4] + LANDING, N_LAND[1])
        for k in (0, 2, 3, 5):
            pen.box("Metal1", c[k] - LANDING, P_LAND[0], c[k] + LANDING, P_LAND[1])
        pen.box("Metal1", c[4] - LANDING, P_LAND[0], c[4] + LANDING, 3.26)

        # gn down to the channel, a stub on the VBN strap for Metal1 area, VBP down to its line
        pen.box("Metal1", c[2] - M1_HALF, CHANNEL[0], c[2] + M1_HALF, N_LAND[0])
        pen.box("Metal1", c[3] - M1_HALF, N_LAND[1], c[3] + M1_HALF, VBN_LINE[1])
        pen.box("Metal1", c[4] - M1_HALF, L5[1], c[4] + M1_HALF, P_LAND[0])

        # straps from nMOS to pMOS: tb, gn, VBN (down to its lane), VBP, gp
        pen.box("Metal1", c[0] - LANDING, TB_LAND[0], c[0] + LANDING, TB_LAND[1])
        for k in (0, 2, 3, 4, 5):
            pen.box("Metal2", c[k] - 0.10, LANE_LOW[0] if k == 3 else STRAP[0], c[k] + 0.10, STRAP[1])
            pen.via(c[k], 0.885)
            pen.via(c[k], 3.155)
        pen.via(c[0], TB_VIA_Y)

    def outer(self):
        """Bit of an inner leg: gn onto the poly line P_LOW, gp onto the line L2."""
        pen, c = self.pen, self.cols
        pen.box("Metal1", c[2] - M1_HALF, CHANNEL[0], c[5] + 0.27, CHANNEL[1])
        pen.box("Metal1", c[5] + 0.01, 0.40, c[5] + 0.27, 0.56)
        pen.cont(c[5] + 0.14, 0.48)
        pen.box("GatPoly", c[5] - 0.01, 0.33, c[5] + 0.29, 0.63)
        pen.box("Metal1", c[5] - LANDING, N_LAND[0], c[5] + 0.285, N_LAND[1])
        pen.box("Metal1", c[5] - LANDING, 1.92, c[5] + LANDING, L2[1])
        pen.via(c[5], 2.025)

    def inner(self, gn_to, gp_to):
        """Bit of an outer leg: gn along the channel to u = gn_to, gp along the nMOS contact row to gp_to."""
        pen, c = self.pen, self.cols
        pen.box("Metal1", c[2] - M1_HALF, CHANNEL[0], gn_to, CHANNEL[1])
        pen.box("Metal1", c[5] - LANDING, N_LAND[0], gp_to, 0.94)

    def t_pin(self, name):
        """Metal1 pin of T on the T line, labelled over a Metal2 track clear of the straps."""
        pen = self.pen
        near = pen.x(self.cols[1])
        x = on_track(near, near - 0.10, near + 0.10)
        pen.box("Metal1.pin", self.gate(0) - SIDE, T_LINE[0], self.gate(2) + SIDE, T_LINE[1])
        pen.canvas.label("Metal1.text", name, x, 1.68)
        return x


class TrackSlice(Slice):
    """Stage bit whose VBP strap is the VBP pin: a wider gap puts the strap on a track with the T pin."""

    GAP = 0.85


class StartSlice(Slice):
    """Start bit: NAND of T and EN, inverter of tb, leg switches and clamps.

    The NAND sits at negative u: columns k0 (VSS/VDD), k1 (series node/tb), k2 (tb/VDD). EN runs on the
    VBN line, T on the T line, the inverter output on the tb line; tb reaches its gates through poly.
    """

    GAP = 0.80      # room for the Metal1 area of both strap landings on the nMOS side
    BREAK = 1.00    # k2 to the inverter output column: the tb pad sits in between
    T_REACH = 0.40  # T line past k0, for the pin

    def __init__(self, pen):
        super().__init__(pen)
        k2 = -self.BREAK
        self.k = [round(k2 - 2 * PITCH, 6), round(k2 - PITCH, 6), k2]

    @classmethod
    def reach(cls):
        """u of k0, the outermost column."""
        return round(-cls.BREAK - 2 * PITCH, 6)

    def draw(self):
        pen, c, k = self.pen, self.cols, self.k
        half = GATE / 2
        g01, g12, g23, g45, g56 = (self.gate(j) for j in (0, 1, 2, 4, 5))
        k_en, k_t = round(k[0] + TO_GATE + half, 6), round(k[1] + TO_GATE + half, 6)
        tb_pad = round(k[2] + 0.40, 6)
        n_low, p_high = SL_N[0] - ENDCAP, SL_P[1] + ENDCAP

        # diffusion
        for lo, hi in ((k[0], k[2]), (c[0], c[3]), (c[4], c[5])):
            pen.box("Activ", lo - OUTER, SL_N[0], hi + OUTER, SL_N[1])
        for lo, hi in ((k[0], k[2]), (c[0], c[1]), (c[2], c[3]), (c[4], c[6])):
            pen.box("Activ", lo - OUTER, SL_P[0], hi + OUTER, SL_P[1])

        # NAND gates: EN contacted on the VBN line, T on the T line
        for g in (k_en, k_t, g01):
            pen.box("GatPoly", g - half, n_low, g + half, p_high)
        pen.around("GatPoly", k_en, EN_CONT_Y, PAD, PAD)
        pen.cont(k_en, EN_CONT_Y)
        pen.around("GatPoly", k_t, T_CONT_Y, PAD, PAD)
        pen.cont(k_t, T_CONT_Y)

        # tb: the inverter gate, bridged low to the clamp, high to the pMOS switches, and to a pad by k2
        pen.box("GatPoly", g12 - half, n_low, g12 + half, LOW_BRIDGE[1])
        pen.box("GatPoly", g01 - half, LOW_BRIDGE[0], g12 + half, LOW_BRIDGE[1])
        pen.box("GatPoly", g01 - half, HIGH_BRIDGE[0], g45 + half, HIGH_BRIDGE[1])
        for g in (g23, g45):
            pen.box("GatPoly", g - half, HIGH_BRIDGE[0], g + half, p_high)
        pen.box("GatPoly", tb_pad, SPUR[0], g01, SPUR[1])
        pen.around("GatPoly", tb_pad, TB_CONT_Y, PAD, PAD)
        pen.cont(tb_pad, TB_CONT_Y)

        # inverter output to the nMOS switch gate on the tb line; T to the switches by the poly jog
        pen.box("GatPoly", g23 - half, n_low, g23 + half, TB_CONT_Y + PAD)
        pen.around("GatPoly", g23, TB_CONT_Y, PAD, PAD)
        pen.cont(g23, TB_CONT_Y)
        pen.box("GatPoly", g45 - half, n_low, g45 + half, JOG[1])
        pen.around("GatPoly", g45, T_CONT_Y, PAD, PAD)
        pen.cont(g45, T_CONT_Y)
        pen.box("GatPoly", g56 - half, JOG[0], g56 + half, p_high)
        pen.box("GatPoly", g45 - half, JOG[0], g56 + half, JOG[1])

        # lines
        pen.box("Metal1", k[0] - self.T_REACH, T_LINE[0], g45 + SIDE, T_LINE[1])
        pen.box("Metal1", c[0] - LANDING, TB_LINE[0], g23 + SIDE, TB_LINE[1])
        pen.box("Metal1", k[1] - LANDING, TB_LINE[0], tb_pad + SIDE, TB_LINE[1])
        for u in (k[1], k[2], c[0]):
            pen.box("Metal1", u - LANDING, TB_LAND[0], u + LANDING, TB_LAND[1])
            pen.via(u, TB_VIA_Y)

        # source and drain contacts
        for u in (k[0], k[2]) + tuple(c[:6]):
            pen.cont(u, N_CONT_Y)
        for u in tuple(k) + tuple(c):
            pen.cont(u, P_CONT_Y)
        for u in (k[0], c[1]):
            pen.box("Metal1", u - SIDE, 0, u + SIDE, N_CONT_Y + M1_HALF)
        for u in (k[0], k[2], c[1], c[6]):
            pen.box("Metal1", u - SIDE, P_CONT_Y - M1_HALF, u + SIDE, ROW_HEIGHT)
        pen.box("Metal1", k[2] - 0.35, N_LAND[0], k[2] + 0.40, N_LAND[1])
        pen.box("Metal1", c[0] - 0.30, N_LAND[0], c[0] + 0.20, N_LAND[1])
        pen.box("Metal1", c[2] - LANDING, N_LAND[0], c[2] + LANDING, N_LAND[1])
        pen.box("Metal1", c[3] - 0.185, N_LAND[0], c[3] + 0.29, N_LAND[1])
        pen.box("Metal1", c[4] - 0.29, N_LAND[0], c[4] + 0.185, N_LAND[1])
        pen.box("Metal1", c[5] - LANDING, N_LAND[0], c[5] + LANDING, N_LAND[1])
        for u in (k[1], c[0], c[2], c[3], c[5]):
            pen.box("Metal1", u - LANDING, P_LAND[0], u + LANDING, P_LAND[1])
        pen.box("Metal1", c[4] - LANDING, P_LAND[0], c[4] + LANDING, 3.26)
        pen.box("Metal1", c[2] - M1_HALF, CHANNEL[0], c[2] + M1_HALF, N_LAND[0])
        pen.box("Metal1", c[4] - M1_HALF, L5[1], c[4] + M1_HALF, P_LAND[0])

        # straps: tb (pMOS side and nMOS side), inverter output, gn, VBN (down to its lane), VBP, gp
        pen.box("Metal2", k[1] - 0.10, TB_VIA_Y - 0.145, k[1] + 0.10, STRAP[1])
        pen.via(k[1], 3.155)
        pen.box("Metal2", k[2] - 0.10, STRAP[0], k[2] + 0.10, TB_VIA_Y + 0.145)
        pen.via(k[2], 0.885)
        for u in (c[0], c[2], c[3], c[4], c[5]):
            pen.box("Metal2", u - 0.10, LANE_LOW[0] if u == c[3] else STRAP[0], u + 0.10, STRAP[1])
            pen.via(u, 0.885)
            pen.via(u, 3.155)

    def t_pin(self, name, low, high):
        """Metal1 pin of T on the T line by k0, labelled over a Metal2 track in [low, high] clear of the tb strap."""
        pen, k = self.pen, self.k
        ends = sorted((pen.x(k[0] - self.T_REACH + 0.05), pen.x(k[2] - 0.455)))
        x = on_track(pen.x(k[0]), max(low, ends[0]), min(high, ends[1]))
        pen.box("Metal1.pin", k[0] - self.T_REACH, T_LINE[0], k[1] + TO_GATE + GATE / 2 + SIDE, T_LINE[1])
        pen.canvas.label("Metal1.text", name, x, 1.68)
        return x

    def en_x(self):
        """x of the EN contact on the NAND gate."""
        return self.pen.x(self.k[0] + TO_GATE + GATE / 2)


GP_OFFSET = 0.57        # gp pad of the inner slice past its gp column, clear of its last gate
LEG_REACH = round(0.48 + 0.22 + 7 * PITCH + OUTER, 6)   # gp pad to the Y column, the same in both variants


# LEGS AND CORE, the same in the stage and the start

@dataclass
class Legs:
    x_gn: float     # left pads, at the end of the left strips
    x_gp: float
    x_gn_r: float   # right pads
    x_gp_r: float
    cl: list        # contact columns: left, right nMOS, right pMOS
    cn: list
    cp: list
    base_n: float   # gate contacts of the inner right legs and of the middle pMOS legs
    base_p: float
    b1_l2: float
    b2_l2: float


def draw_legs(canvas, X, sizes, x_gp):
    """Legs, core and MPH around the Y column at X, with their gate pads; MPH gate left open."""
    half = GATE / 2
    pen0 = Pen(canvas)
    x_gn = snap(x_gp + 0.48)
    cl = [round(X - PITCH - j * PITCH, 6) for j in range(7)]
    cp = [round(X + 1.76 + j * PITCH, 6) for j in range(10)]
    cn = [round(X + PITCH + j * PITCH, 6) for j in range(10)]
    x_gn_r = snap(cn[9] + 0.44)
    x_gp_r = snap(cp[8] + TO_GATE + half)

    # LEFT LEGS: b0 outer (strip end), b1 inner (P_LOW and L2)
    n_lo = snap(LEG_N_TOP - sizes.leg_n)
    canvas.box("Activ", snap(cl[6] - OUTER), n_lo, snap(X - 0.32), LEG_N_TOP)
    canvas.box("Activ", snap(cl[6] - OUTER), LEG_P[0], snap(X - 0.32), LEG_P[1])
    for j in range(6):
        g0, g1 = snap(cl[j] - TO_GATE - GATE), snap(cl[j] - TO_GATE)
        if j < 3:
            canvas.box("GatPoly", g0, P_LOW[0], g1, LEG_N_TOP + ENDCAP)
            canvas.box("GatPoly", g0, P_BAR[0] if j else LEG_P[0] - ENDCAP, g1, TOP_BAR[1])
        else:
            canvas.box("GatPoly", g0, N_BAR[0], g1, LEG_N_TOP + ENDCAP)
            canvas.box("GatPoly", g0, P_BAR[0], g1, LEG_P[1] + ENDCAP)
    canvas.box("GatPoly", snap(cl[2] - TO_GATE - GATE), TOP_BAR[0], snap(cl[0] - TO_GATE), TOP_BAR[1])
    canvas.box("GatPoly", snap(cl[2] - TO_GATE - GATE), P_BAR[0], snap(cl[1] - TO_GATE), P_BAR[1])
    b1_l2 = snap(cl[2] - TO_GATE - half)
    canvas.box("GatPoly", snap(b1_l2 - PAD), snap(L2[0] - 0.07), snap(b1_l2 + PAD), snap(L2[1] + 0.07))
    pen0.cont(b1_l2, (L2[0] + L2[1]) / 2)
    canvas.box("GatPoly", snap(x_gn - PAD), N_BAR[0], snap(cl[3] - TO_GATE), N_BAR[1])
    canvas.box("GatPoly", snap(x_gp - half), P_BAR[0], snap(cl[3] - TO_GATE), P_BAR[1])
    # gp of bit 0: pad on the nMOS contact row, poly up to the pMOS bar
    canvas.box("GatPoly", snap(x_gp - PAD), 0.71, snap(x_gp + PAD), 1.01)
    canvas.box("GatPoly", snap(x_gp - half), 1.01, snap(x_gp + half), P_BAR[1])
    pen0.cont(x_gp, N_CONT_Y)
    # gn of bit 0: pad on the channel's end
    canvas.box("GatPoly", snap(x_gn - PAD), N_BAR[0], snap(x_gn + PAD), 0.83)
    pen0.cont(x_gn, 0.68)
    canvas.box("Metal1", snap(x_gn - SIDE), CHANNEL[0], snap(x_gn + SIDE), 0.76)
    for j in range(1, 7):
        if j % 2:
            pen0.cont(cl[j], VSS_CONT_Y)
            canvas.box("Metal1", snap(cl[j] - SIDE), 0, snap(cl[j] + SIDE), snap(VSS_CONT_Y + M1_HALF))
            pen0.cont(cl[j], VDD_CONT_Y)
            canvas.box("Metal1", snap(cl[j] - SIDE), snap(VDD_CONT_Y - M1_HALF), snap(cl[j] + SIDE), ROW_HEIGHT)
        else:
            pen0.cont(cl[j], NS_CONT_Y)
            pen0.cont(cl[j], PS_CONT_Y)
    canvas.box("Metal1", snap(cl[6] - SIDE), NS_STRIP[0], snap(X - PITCH + SIDE), NS_STRIP[1])
    canvas.box("Metal1", snap(cl[6] - SIDE), PS_STRIP[0], snap(X - PITCH), PS_STRIP[1])

    # RIGHT LEGS: base inner (Metal2 drops), b2 (P_LOW and L2), b3 outer (strip end)
    canvas.box("Activ", snap(X + 0.32), n_lo, snap(cn[9] + OUTER), LEG_N_TOP)
    canvas.box("Activ", snap(X + 1.64), LEG_P[0], snap(cp[9] + OUTER), LEG_P[1])
    for j in range(9):
        g0, g1 = snap(cn[j] + TO_GATE), snap(cn[j] + TO_GATE + GATE)
        if j < 3:
            canvas.box("GatPoly", g0, N_BAR[0], g1, 1.81 if j == 2 else LEG_N_TOP + ENDCAP)
        elif j < 6:
            canvas.box("GatPoly", g0, P_LOW[0], g1, LEG_N_TOP + ENDCAP)
        else:
            canvas.box("GatPoly", g0, N_BAR[0], g1, LEG_N_TOP + ENDCAP)
        g0, g1 = snap(cp[j] + TO_GATE), snap(cp[j] + TO_GATE + GATE)
        canvas.box("GatPoly", g0, 0.71 if j == 8 else P_BAR[0], g1, LEG_P[1] + ENDCAP)
    canvas.box("GatPoly", snap(cn[0] + TO_GATE), N_BAR[0], snap(cn[2] + TO_GATE + GATE), N_BAR[1])
    canvas.box("GatPoly", snap(cn[6] + TO_GATE), N_BAR[0], snap(x_gn_r + PAD), N_BAR[1])
    for lo, hi in ((0, 2), (3, 5), (6, 8)):
        canvas.box("GatPoly", snap(cp[lo] + TO_GATE), P_BAR[0], snap(cp[hi] + TO_GATE + GATE), P_BAR[1])
    base_n = snap(cn[2] + TO_GATE + half)
    canvas.box("GatPoly", snap(base_n - PAD), 1.51, snap(base_n + PAD), 1.81)
    pen0.cont(base_n, 1.66)
    canvas.box("Metal1", snap(base_n - LANDING), 1.555, snap(base_n + LANDING), 2.00)
    base_p = snap(cp[2] + TO_GATE + half)
    canvas.box("GatPoly", snap(base_p - PAD), 1.90, snap(base_p + PAD), 2.20)
    pen0.cont(base_p, 2.05)
    canvas.box("Metal1", snap(base_p - 0.17), 1.92, snap(base_p + 0.17), 2.19)
    b2_l2 = snap(cp[5] + TO_GATE + half)
    canvas.box("GatPoly", snap(b2_l2 - PAD), 1.90, snap(b2_l2 + PAD), 2.20)
    pen0.cont(b2_l2, 2.05)
    canvas.box("GatPoly", snap(x_gp_r - PAD), 0.71, snap(x_gp_r + PAD), 1.01)
    pen0.cont(x_gp_r, N_CONT_Y)
    canvas.box("GatPoly", snap(x_gn_r - PAD), N_BAR[0], snap(x_gn_r + PAD), 0.83)
    pen0.cont(x_gn_r, 0.68)
    canvas.box("Metal1", snap(x_gn_r - SIDE), CHANNEL[0], snap(x_gn_r + SIDE), 0.76)
    for j in range(1, 10):
        if j % 2:
            pen0.cont(cn[j], VSS_CONT_Y)
            canvas.box("Metal1", snap(cn[j] - SIDE), 0, snap(cn[j] + SIDE), snap(VSS_CONT_Y + M1_HALF))
            pen0.cont(cp[j], PS_CONT_Y)
        else:
            pen0.cont(cn[j], NS_CONT_Y)
    for j in range(0, 10, 2):
        pen0.cont(cp[j], VDD_CONT_Y)
        canvas.box("Metal1", snap(cp[j] - SIDE), snap(VDD_CONT_Y - M1_HALF), snap(cp[j] + SIDE), ROW_HEIGHT)
    canvas.box("Metal1", snap(X + PITCH - SIDE), NS_STRIP[0], snap(cn[8] + SIDE), NS_STRIP[1])
    canvas.box("Metal1", snap(cp[1] - SIDE), PS_STRIP[0], snap(cp[9] + SIDE), PS_STRIP[1])

    # CORE: ns Y ns under ps Y ps, A gates shared
    canvas.box("Activ", snap(X - 0.63), CORE_N[0], snap(X + 0.63), CORE_N[1])
    canvas.box("Activ", snap(X - 0.63), CORE_P[0], snap(X + 0.66), CORE_P[1])
    for g0 in (X - 0.32, X + 0.19):
        canvas.box("GatPoly", snap(g0), snap(CORE_N[0] - ENDCAP), snap(g0 + GATE), snap(CORE_P[1] + ENDCAP))
    for y in (0.93, 1.27):
        pen0.cont(X, y)
    for y in (0.93, NS_CONT_Y):
        pen0.cont(X - PITCH, y)
        pen0.cont(X + PITCH, y)
    for y in (2.43, 2.77):
        pen0.cont(X, y)
    for y in (PS_CONT_Y, 2.79, 3.13):
        pen0.cont(X - PITCH, y)
    for y in (2.43, 2.77, 3.11):
        pen0.cont(X + PITCH, y)
    for side in (-1, 1):
        xc = X + side * PITCH
        canvas.box("Metal1", snap(xc - M1_HALF), NS_JOIN[0], snap(xc + M1_HALF), 1.37)
    canvas.box("Metal1", snap(X - PITCH - M1_HALF), 2.27, snap(X - PITCH + M1_HALF), PS_JOIN[1])
    canvas.box("Metal1", snap(X + PITCH - M1_HALF), PS_WIRE[0], snap(X + PITCH + M1_HALF), PS_JOIN[1])
    canvas.box("Metal1", snap(X - PITCH - M1_HALF), NS_JOIN[0], snap(X + PITCH + M1_HALF), NS_JOIN[1])
    canvas.box("Metal1", snap(X - PITCH - M1_HALF), PS_JOIN[0], snap(X + PITCH + M1_HALF), PS_JOIN[1])
    canvas.box("Metal1", snap(X - M1_HALF), 0.80, snap(X + M1_HALF), 2.90)
    # A: pad left of Y on the 0.42 um track at 1.68
    canvas.box("GatPoly", snap(X - 0.54), 1.73, snap(X - 0.24), 2.03)
    canvas.box("GatPoly", snap(X - 0.24), 1.80, snap(X + 0.32), 1.93)
    pen0.cont(X - 0.39, 1.88)
    for name in ("Metal1", "Metal1.pin"):
        canvas.box(name, snap(X - 0.52), A_M1[0], snap(X - 0.26), A_M1[1])
    canvas.box("Metal1.pin", snap(X - M1_HALF), 0.80, snap(X + M1_HALF), 2.90)
    canvas.label("Metal1.text", "A", snap(X - 0.48), 1.68)
    canvas.label("Metal1.text", "Y", X, 1.68)

    # MPH shares the first VDD column of the right pMOS strip; its drain reaches Y by a poly jumper
    canvas.box("Activ", snap(X + 1.10), SL_P[0], snap(X + 1.76), SL_P[1])
    canvas.box("GatPoly", snap(X + 1.44), MPH_PAD[0], snap(X + 1.57), snap(SL_P[1] + ENDCAP))
    canvas.box("GatPoly", snap(X + 1.27), MPH_PAD[0], snap(X + 1.57), MPH_PAD[1])
    pen0.cont(X + MPH_GATE_DX, MPH_GATE_CONT_Y)
    pen0.cont(X + 1.25, P_CONT_Y)
    jumper = X + 0.88
    canvas.box("GatPoly", snap(jumper - PAD), 3.00, snap(jumper + PAD), 3.30)
    canvas.box("GatPoly", snap(jumper - half), 2.15, snap(jumper + half), 3.00)
    canvas.box("GatPoly", snap(jumper - PAD), 1.85, snap(jumper + PAD), 2.15)
    pen0.cont(jumper, P_CONT_Y)
    pen0.cont(jumper, 2.00)
    canvas.box("Metal1", snap(jumper - M1_HALF), 3.02, snap(jumper + M1_HALF), 3.28)
    canvas.box("Metal1", snap(jumper - M1_HALF), 3.07, snap(X + 1.38), 3.23)
    canvas.box("Metal1", snap(X - M1_HALF), Y_LINK[0], snap(jumper + SIDE), Y_LINK[1])
    canvas.box("Metal1", snap(X + PITCH - M1_HALF), PS_WIRE[0], snap(cp[1] + M1_HALF), PS_WIRE[1])

    return Legs(x_gn, x_gp, x_gn_r, x_gp_r, cl, cn, cp, base_n, base_p, b1_l2, b2_l2)



def draw_vbp_hop(canvas, X, legs):
    """VBP from the left L5 over the core to the right L5 and the base pMOS legs, in Metal2."""
    pen0 = Pen(canvas)
    canvas.box("Metal2", snap(X - 1.63), VBP_HOP[0], snap(legs.base_p + 0.10), VBP_HOP[1])
    for xv in (X - 1.53, X + 2.27):
        canvas.box("Metal2", snap(xv - 0.10), VBP_HOP[0], snap(xv + 0.10), 2.96)
        pen0.via(xv, 2.815)
    canvas.box("Metal2", snap(legs.base_p - 0.10), 1.91, snap(legs.base_p + 0.10), VBP_HOP[1])
    pen0.via(legs.base_p, 2.055)
    canvas.box("Metal1", snap(X - 1.675), L5[0], snap(X - 1.385), 2.92)
    canvas.box("Metal1", snap(X + 2.125), L5[0], snap(X + 2.415), 2.92)


# BASE SWITCH

E_PITCHES = (0.78, 0.67, 0.81)


def base_columns(e0):
    e = [e0]
    for step in E_PITCHES:
        e.append(round(e[-1] + step, 6))
    return e


def draw_base_switch(canvas, e0, start):
    """gnb: transmission gate from VBN and clamp to VSS, and in the start the EN inverter.

    Columns VBN, gnb, VSS/VDD and enb, with Metal1 links from nMOS to pMOS, so that the Metal2 lanes
    pass over. The stage ties the gates the start drives from EN and enb.
    """
    pen = Pen(canvas)
    e = base_columns(e0)
    half = GATE / 2
    ga = round(e[0] + E_PITCHES[0] / 2, 6)      # nMOS EN or VDD, pMOS enb or VSS
    gb = round(e[2] - TO_GATE - half, 6)        # clamp: enb or VSS
    gc = round(e[2] + 0.415, 6)                 # EN inverter, clear of the VDD column for its EN landing
    n_low, p_high = SL_N[0] - ENDCAP, SL_P[1] + ENDCAP
    last = 3 if start else 2

    # diffusion and contacts
    pen.box("Activ", e[0] - OUTER, SL_N[0], e[last] + OUTER, SL_N[1])
    pen.box("Activ", e[0] - OUTER, SL_P[0], e[1] + OUTER, SL_P[1])
    if start:
        pen.box("Activ", e[2] - OUTER, SL_P[0], e[3] + OUTER, SL_P[1])
    for k in range(last + 1):
        pen.cont(e[k], N_CONT_Y)
        if k != 2 or start:
            pen.cont(e[k], P_CONT_Y)

    # gates
    pen.box("GatPoly", ga - half, n_low, ga + half, E_GATE_Y + PAD)
    pen.around("GatPoly", ga, E_GATE_Y, PAD, PAD)
    pen.cont(ga, E_GATE_Y)
    pen.box("GatPoly", ga - half, E_BRIDGE[0], ga + half, p_high)
    pen.box("GatPoly", ga - half, E_BRIDGE[0], gb + half, E_BRIDGE[1])
    pen.box("GatPoly", gb - half, n_low, gb + half, E_BRIDGE[1])
    pen.around("GatPoly", gb, E_CLAMP_Y, PAD, PAD)
    pen.cont(gb, E_CLAMP_Y)
    if start:
        pen.box("GatPoly", gc - half, n_low, gc + half, p_high)
        pen.around("GatPoly", gc, E_GATE_Y, PAD, PAD)
        pen.cont(gc, E_GATE_Y)

    # Metal1: links, rails, gate landings
    pen.box("Metal1", e[0] - RISER, 0.405, e[0] + RISER, 3.33)
    pen.box("Metal1", e[1] - RISER, 0.73, e[1] + RISER, 3.33)
    pen.box("Metal1", e[2] - SIDE, 0, e[2] + SIDE, N_CONT_Y + M1_HALF)
    clamp = (E_CLAMP_Y - M1_HALF, E_CLAMP_Y + M1_HALF)
    if start:
        pen.box("Metal1", e[3] - RISER, 0.73, e[3] + RISER, 3.33)
        pen.box("Metal1", e[2] - SIDE, P_CONT_Y - M1_HALF, e[2] + SIDE, ROW_HEIGHT)
        pen.box("Metal1", gb - SIDE, clamp[0], e[3], clamp[1])
        for g in (ga, gc):
            pen.box("Metal1", g - RISER, E_GATE_Y - PAD, g + RISER, E_EN_VIA_Y + 0.145)
            pen.via(g, E_EN_VIA_Y)
            pen.box("Metal2", g - 0.10, E_EN_VIA_Y - 0.145, g + 0.10, EN_TOP[1])
    else:
        pen.box("Metal1", ga - RISER, E_GATE_Y - PAD, ga + RISER, E_GATE_Y + PAD)
        pen.box("Metal1", ga - M1_HALF, E_GATE_Y, ga + M1_HALF, ROW_HEIGHT)
        pen.box("Metal1", gb - SIDE, clamp[0], e[2] + SIDE, clamp[1])
        pen.box("Metal1", e[2] - SIDE, N_CONT_Y, e[2] + SIDE, clamp[1])
    pen.via(e[0], (VBN_HOP[0] + VBN_HOP[1]) / 2)
    pen.via(e[1], (LANE_GNB[0] + LANE_GNB[1]) / 2)
    return e


# RIGHT SIDE: drops from the lanes to the right legs, the base switch, and lifts from the right slices

@dataclass
class Right:
    cgp: float      # drops by the legs: gp of the inner right bit onto the contact row, VBP onto L5
    vbp: float
    e: list         # base switch columns
    vbn_jog: float
    lift_cgn: float  # lifts from the inner right slice: its gn and gp, the outer bit's gp and VBP, EN
    lift_cgp: float
    lift_dgp: float
    lift_en: float
    inner: float    # innermost column of the inner right slice


def right_side(X, start):
    cgp = snap(X + 6.81)
    vbp = snap(cgp + 0.43)                          # below L5, so clear of the right pMOS legs
    e0 = snap(vbp + 0.43)
    e = base_columns(e0)
    last = e[3] if start else e[2]
    lift_cgn = snap(last + 0.46)
    lift_cgp = snap(lift_cgn + 0.39)
    lift_dgp = snap(lift_cgp + 0.43)
    lift_en = snap(lift_dgp + 0.46)
    inner = snap(lift_en - 0.10) if start else snap(lift_dgp - 0.05)
    return Right(cgp, vbp, e, snap(last + 0.25), lift_cgn, lift_cgp, lift_dgp, lift_en, inner)


# PLAN

@dataclass
class Plan:
    x: float        # Y column, on a Metal2 track
    a: float        # slice origins (u = 0); the right slices are mirrored
    b: float
    c: float
    d: float
    vbp: float      # VBP pin track
    width: float
    right: Right


def near_track(x, tolerance):
    k = round(x / M2_TRACK_PITCH)
    return abs(x - k * M2_TRACK_PITCH) <= tolerance + 1e-9


def next_track(x):
    return round(-(-round(x / tech.GRID) // round(M2_TRACK_PITCH / tech.GRID)) * M2_TRACK_PITCH, 6)


def plan(start, width_sites=0):
    """Slice origins, the Y column, the right side and the VBP track, left to right."""
    kind = StartSlice if start else Slice
    c3, c5, c6 = kind.span()
    if start:
        reach = -kind.reach() + kind.T_REACH
        a = round(next_track(reach + 0.12 + c3) - c3, 6)   # VBN strap of the first slice on a track
        b = round(a + c6 + 2.75, 6)
    else:
        a = 0.39
        b = round(a + c6 + PITCH, 6)
        while not near_track(b + PITCH, 0.06):              # T pin over the VSS column
            b = round(b + 0.01, 6)
    if not near_track(a + c3, 0):
        raise LayoutError("VBN strap is off the Metal2 tracks")
    x_gp = b + c5 + GP_OFFSET
    x = next_track(x_gp + LEG_REACH)

    right = right_side(x, start)
    c = round(right.inner + c6, 6)
    if start:
        d = round(c + c6 + 2.75, 6)
        outer = d - kind.reach() + kind.T_REACH
        vbp = next_track(max(d - kind.reach() - 0.19 + 0.455, d - kind.reach() - PITCH + 0.41))
        width = template.width_for(max(vbp + 0.21, outer + 0.12), width_sites)
    else:
        while not near_track(c - PITCH, 0.06):
            c = round(c + 0.01, 6)
        c3_d, _, c6_d = TrackSlice.span()
        d = round(c + PITCH + c6_d, 6)
        while not near_track(d - c3_d - TrackSlice.GAP, 0):    # VBP strap on a track
            d = round(d + 0.005, 6)
        vbp = round(d - c3_d - TrackSlice.GAP, 6)
        width = template.width_for(d + OUTER + EDGE_MARGIN["Activ"], width_sites)
    return Plan(x, a, b, c, d, vbp, width, right)


# CELL

def draw_stage(layout, cell, p):
    sizes = check(p)
    start = bool(p["start"])
    pl = plan(start, p["width_sites"])
    canvas = Canvas(layout, cell)
    pen0 = Pen(canvas)
    X, r = pl.x, pl.right
    kind = StartSlice if start else Slice

    # SLICES: bit 1 and bit 0 left, bit 3 and bit 2 right
    left_a, left_b = kind(Pen(canvas, pl.a)), kind(Pen(canvas, pl.b))
    right_c = kind(Pen(canvas, pl.c, flip=True))
    right_d = (kind if start else TrackSlice)(Pen(canvas, pl.d, flip=True))
    for s in (left_a, left_b, right_c, right_d):
        s.draw()
    left_a.outer()
    right_d.outer()
    legs = draw_legs(canvas, X, sizes, snap(X - LEG_REACH))
    left_b.inner(legs.x_gn + SIDE - pl.b, legs.x_gp + SIDE - pl.b)
    right_c.inner(pl.c - (r.lift_cgn - RISER), pl.c - (r.lift_cgp - RISER))
    a3, a4, a5 = (pl.a + left_a.cols[k] for k in (3, 4, 5))
    c3, d3, d5 = pl.c - right_c.cols[3], pl.d - right_d.cols[3], pl.d - right_d.cols[5]

    # T PINS
    if start:
        left_a.t_pin("T1", 0.12, X)
        left_b.t_pin("T0", pl.a + left_a.cols[6] + 0.35, X)
        right_c.t_pin("T3", X, pl.d - right_d.cols[6] - 0.35)
        right_d.t_pin("T2", X, pl.vbp - 0.455)
    else:
        for s, name in ((left_a, "T1"), (left_b, "T0"), (right_c, "T3"), (right_d, "T2")):
            s.t_pin(name)

    # LEFT LINES: gn and gp of bit 1 on P_LOW and L2, VBP on L5
    canvas.box("Metal1", snap(a5 - LANDING), L2[0], snap(legs.b1_l2 + SIDE), L2[1])
    canvas.box("Metal1", snap(a4 - M1_HALF), L5[0], snap(X - 1.385), L5[1])
    canvas.box("GatPoly", snap(a5 - 0.01), P_LOW[0], snap(X - 0.70), P_LOW[1])

    # RIGHT LINES: gn of bit 2 on P_LOW; its gp on L2 and VBP on L5, lifted over the base switch
    canvas.box("GatPoly", snap(legs.cn[3] + TO_GATE), P_LOW[0], snap(d5 + 0.01), P_LOW[1])
    canvas.box("Metal1", snap(r.lift_dgp - LANDING), L2[0], snap(d5 + LANDING), L2[1])
    canvas.box("Metal1", snap(r.lift_dgp - LANDING), LANE_DGP[0] - 0.005, snap(r.lift_dgp + LANDING), L2[1])
    canvas.box("Metal1", snap(legs.b2_l2 - LANDING), LANE_DGP[0] - 0.005, snap(legs.b2_l2 + LANDING), L2[1])
    canvas.box("Metal2", snap(legs.b2_l2 - LANDING), LANE_DGP[0], snap(r.lift_dgp + LANDING), LANE_DGP[1])
    for xv in (legs.b2_l2, r.lift_dgp):
        pen0.via(xv, 1.78)
    canvas.box("Metal1", snap(X + 2.125), L5[0], snap(r.vbp + LANDING), L5[1])
    canvas.box("Metal1", snap(r.lift_dgp - LANDING), L5[0], snap(pl.vbp + LANDING), L5[1])
    for xv in (r.vbp, r.lift_dgp):
        canvas.box("Metal1", snap(xv - LANDING), LANE_VBP[0] - 0.005, snap(xv + LANDING), L5[1])
        pen0.via(xv, 2.60)
    canvas.box("Metal2", snap(r.vbp - LANDING), LANE_VBP[0], snap(r.lift_dgp + LANDING), LANE_VBP[1])

    # gn and gp of bit 3: lifted by its slice, dropped onto its pads by the legs
    canvas.box("Metal1", snap(legs.x_gn_r - RISER), CHANNEL[0], snap(legs.x_gn_r + RISER), 1.52)
    canvas.box("Metal1", snap(r.lift_cgn - RISER), CHANNEL[0], snap(r.lift_cgn + RISER), 1.52)
    for xv in (legs.x_gn_r, r.lift_cgn):
        pen0.via(xv, 1.37)
    canvas.box("Metal2", snap(legs.x_gn_r - LANDING), LANE_CGN[0], snap(r.lift_cgn + LANDING), LANE_CGN[1])
    canvas.box("Metal1", snap(legs.x_gp_r - SIDE), N_LAND[0], snap(r.cgp + RISER), 0.94)
    for xv in (r.cgp, r.lift_cgp):
        canvas.box("Metal1", snap(xv - RISER), N_LAND[0], snap(xv + RISER), 2.335)
        pen0.via(xv, 2.19)
    canvas.box("Metal2", snap(r.cgp - LANDING), LANE_CGP[0], snap(r.lift_cgp + LANDING), LANE_CGP[1])

    # BASE LEG: gnb from the base switch over the right legs, down onto the base nMOS gates
    e = draw_base_switch(canvas, r.e[0], start)
    canvas.box("Metal2", snap(legs.base_n - 0.10), LANE_GNB[0], snap(e[1] + LANDING), LANE_GNB[1])
    canvas.box("Metal2", snap(legs.base_n - 0.10), LANE_GNB[0], snap(legs.base_n + 0.10), 1.805)
    pen0.via(legs.base_n, 1.66)

    # VBN: low lane under the slices, over the core at VBN_HOP, through the base switch
    x_gp = legs.x_gp
    canvas.box("Metal2", snap(a3 - 0.10), LANE_LOW[0], snap(x_gp + 0.10), LANE_LOW[1])
    canvas.box("Metal2", snap(x_gp - 0.10), LANE_LOW[0], snap(x_gp + 0.10), VBN_HOP[1])
    canvas.box("Metal2", snap(x_gp - 0.10), VBN_HOP[0], snap(r.vbn_jog + 0.10), VBN_HOP[1])
    canvas.box("Metal2", snap(r.vbn_jog - 0.10), LANE_LOW[0], snap(r.vbn_jog + 0.10), VBN_HOP[1])
    canvas.box("Metal2", snap(r.vbn_jog - 0.10), LANE_LOW[0], snap((d3 if start else c3) + 0.10), LANE_LOW[1])
    if not start:
        canvas.box("Metal1", snap(c3 - M1_HALF), VBN_LINE[0], snap(d3 + M1_HALF), VBN_LINE[1])
    draw_vbp_hop(canvas, X, legs)

    if start:
        # EN: the VBN line through the slices, the top lane over the core and the base switch
        x_a = snap(pl.a + left_a.k[0] - 0.15)
        x_d = snap(pl.d - right_d.k[0] + 0.15)
        canvas.box("Metal1", x_a, VBN_LINE[0], snap(x_gp + LANDING), VBN_LINE[1])
        canvas.box("Metal1", snap(r.lift_en - LANDING), VBN_LINE[0], x_d, VBN_LINE[1])
        for xv in (x_gp, r.lift_en):
            canvas.box("Metal1", snap(xv - LANDING), 1.145, snap(xv + LANDING), 1.355)
            pen0.via(xv, EN_CONT_Y)
            canvas.box("Metal2", snap(xv - 0.10), 1.105, snap(xv + 0.10), EN_TOP[1])
        canvas.box("Metal2", snap(x_gp - 0.10), EN_TOP[0], snap(r.lift_en + 0.10), EN_TOP[1])
        mph = snap(X + MPH_GATE_DX)
        canvas.box("Metal1", snap(X + 1.10), 2.645, snap(X + 1.70), 2.855)
        pen0.via(mph, MPH_GATE_CONT_Y)
        canvas.box("Metal2", snap(mph - 0.10), 2.605, snap(mph + 0.10), EN_TOP[1])
        en_low = left_a.en_x() - 0.10
        x = on_track(en_low, en_low, snap(pl.a + left_a.k[2] - 0.455))
        canvas.box("Metal1.pin", x_a, VBN_LINE[0], snap(pl.a + left_a.k[2] - 0.30), VBN_LINE[1])
        # a pad taller than the line, so that the router can land a via on the pin
        for layer in ("Metal1", "Metal1.pin"):
            canvas.box(layer, x_a, EN_PAD[0], snap(x + 0.34), EN_PAD[1])
        canvas.label("Metal1.text", "EN", x, 1.26)
    else:
        # MPH gate tied to VDD through the first VDD column
        cp0 = legs.cp[0]
        canvas.box("Metal1", snap(X + 1.29), snap(MPH_GATE_CONT_Y - M1_HALF), snap(X + 1.89),
                   snap(MPH_GATE_CONT_Y + M1_HALF))
        canvas.box("Metal1", snap(cp0 - SIDE), snap(MPH_GATE_CONT_Y - M1_HALF), snap(cp0 + SIDE), VDD_CONT_Y)

    # BIAS PINS: the VBN strap of bit 1; VBP on a track at the right end, or the VBP strap of bit 2
    if start:
        canvas.box("Metal1", snap(pl.vbp - LANDING), L5[0], snap(pl.vbp + LANDING), 2.92)
        pen0.via(pl.vbp, 2.815)
    for name, xs in (("VBN", a3), ("VBP", pl.vbp)):
        track = round(xs / M2_TRACK_PITCH)
        box = template.bias_track(track, pl.width)
        canvas.box("Metal2", *box)
        canvas.box("Metal2.pin", *box)
        canvas.label("Metal2.text", name, snap(xs), snap(ROW_HEIGHT / 2))

    template.draw_frame(canvas, pl.width)
    return pl.width
