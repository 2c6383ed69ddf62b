import math

from . import tech, template, wiring
from .devices import INNER_DIFFUSION, OUTER_DIFFUSION, Strip, check_device, draw_strip
from .resistor import check_piece, draw_piece, split
from .template import (MAX_NMOS_FINGER, MAX_PMOS_FINGER, M2_TRACK_PITCH, NMOS_BOTTOM_LIMIT, NWELL_BOTTOM,
                       PMOS_TOP_LIMIT, ROW_HEIGHT, Canvas, LayoutError)
from .wiring import CONT_PAD, VIA_PAD_LONG, VIA_PAD_SHORT, lane, poly_contact, r, strap, via

# horizontal Metal2 tracks
TRACKS = {"ns1": 0.84, "ns2": 1.26, "VBN": 1.68, "VBP": 2.10, "ps2": 2.52, "tb": 2.94}

BAR = 2 * CONT_PAD                   # poly bar that holds a contact, 0.30
BAR_GAP = tech.POLY_ACT_SPACE        # poly bar to Activ, 0.07
BAR_SPACE = tech.POLY_SPACE          # 0.18
CONT_ACT = tech.CONT_POLY_ACT_SPACE + tech.CONT_SIZE / 2    # contact centre to Activ, 0.22
PAST_PAD = 0.27                      # lane centre beyond a strip whose last column carries a via pad

# resistor lanes: SalBlock clears the tap Activ by Sal.d
RES_BOTTOM = round(template.TAP_HALF_HEIGHT + tech.SAL_SPACE_UNRELATED + tech.SAL_EXTENSION, 6)   # 0.55
RES_TO_DEVICE = tech.EXTB_SPACE      # resistor implant to the next Activ

# switch block, offsets from its first column
T_TO_BLOCK = 0.72                    # T pin lane to the block's first column
TB_LANE = 4.00                       # tb lane beside the clamp
MPS_LEFT = 4.37
RES_LEFT = 5.31                      # reference body start
VBN_JOG = 0.90                       # VBN riser of the reference, left of the body


# decoupling fingers stay low enough that their gate contacts clear the bias vias
DECAP_GATE_CONTACT = BAR_GAP + CONT_PAD                                                      # 0.22
DECAP_NMOS = r(TRACKS["VBN"] - wiring.HALF_VIA - wiring.HALF_CONT - DECAP_GATE_CONTACT - NMOS_BOTTOM_LIMIT)  # 0.805
DECAP_PMOS = r(PMOS_TOP_LIMIT - TRACKS["VBP"] - wiring.HALF_VIA - wiring.HALF_CONT - DECAP_GATE_CONTACT)     # 0.805
DECAP_SHORTEST = 0.5                 # gate contacts sit over the gate centres
DECAP_CONTACT_EVERY = 2


def finger_width(total, fingers, kind, largest, name):
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise LayoutError(f"{name} fingers {fingers!r} is not a whole number of at least 1")
    if not isinstance(total, (int, float)) or isinstance(total, bool) or total <= 0:
        raise LayoutError(f"{name} width {total!r} is not a positive number")
    width = tech.snap(total / fingers)
    if abs(width * fingers - total) > 0.005 * total:
        raise LayoutError(f"{name} width {total:g} um does not split into {fingers} fingers on the "
                          f"{tech.GRID} um grid")
    check_device(kind, fingers, width, largest)
    return width


def decap_fingers(total, largest, kind):
    """Fewest fingers of at most `largest` um that add up to total within 0.5%."""
    fingers = max(1, math.ceil(round(total / largest, 6)))
    while True:
        width = tech.snap(total / fingers)
        if width <= largest + 1e-9 and abs(width * fingers - total) <= 0.005 * total:
            check_device(kind, fingers, width)
            return fingers, width
        fingers += 1


def decap_strip(canvas, kind, left, fingers, width, length):
    """Activ with long gate fingers; every source and drain contacted and run to its rail."""
    bottom = NMOS_BOTTOM_LIMIT if kind == "nmos" else r(PMOS_TOP_LIMIT - width)
    strip = Strip(kind, fingers, width, r(left), bottom)
    x = strip.left
    for i in range(fingers + 1):
        span = OUTER_DIFFUSION if i in (0, fingers) else INNER_DIFFUSION
        c_left = r(x + tech.CONT_ACT_ENCLOSURE) if i == 0 else r(x + tech.CONT_GATE_SPACE)
        _, c_bottom, _, c_top = canvas.contacts(c_left, r(bottom + tech.CONT_ACT_ENCLOSURE), r(c_left + tech.CONT_SIZE),
                                                r(strip.top - tech.CONT_ACT_ENCLOSURE))
        if kind == "nmos":
            column = (c_left, 0, r(c_left + tech.CONT_SIZE), r(c_top + tech.M1_ENDCAP))
        else:
            column = (c_left, r(c_bottom - tech.M1_ENDCAP), r(c_left + tech.CONT_SIZE), ROW_HEIGHT)
        canvas.box("Metal1", *column)
        strip.columns.append(column)
        x = r(x + span)
        if i < fingers:
            strip.gates.append((x, r(x + length)))
            canvas.box("GatPoly", x, r(bottom - tech.POLY_ENDCAP), r(x + length), r(strip.top + tech.POLY_ENDCAP))
            x = r(x + length)
    strip.right = x
    canvas.box("Activ", strip.left, bottom, strip.right, strip.top)
    return strip


class Sizes:
    """Finger widths and gate levels of one ReplicaBias variant, in um."""

    def __init__(self, p):
        bits = p["bits"]
        if not isinstance(bits, int) or isinstance(bits, bool) or bits < 1:
            raise LayoutError(f"bits {bits!r} is not a whole number of at least 1")
        self.bits = bits
        self.leg_fingers = p["leg_fingers"]
        self.core_fingers = p["core_fingers"]
        self.leg_n = finger_width(p["leg_nmos"], p["leg_fingers"], "nmos", MAX_NMOS_FINGER, "leg_nmos")
        self.leg_p = finger_width(p["leg_pmos"], p["leg_fingers"], "pmos", MAX_PMOS_FINGER, "leg_pmos")
        self.core_n = finger_width(p["core_nmos"], p["core_fingers"], "nmos", MAX_NMOS_FINGER, "core_nmos")
        self.core_p = finger_width(p["core_pmos"], p["core_fingers"], "pmos", MAX_PMOS_FINGER, "core_pmos")
        self.switch_n = finger_width(p["switch_nmos"], 1, "nmos", MAX_NMOS_FINGER, "switch_nmos")
        self.switch_p = finger_width(p["switch_pmos"], 1, "pmos", MAX_PMOS_FINGER, "switch_pmos")
        self.ref_switch = finger_width(p["ref_switch_pmos"], 1, "pmos", MAX_PMOS_FINGER, "ref_switch_pmos")

        # gate bars over the switches, then the gn and gp bars between them
        n_top = r(NMOS_BOTTOM_LIMIT + self.switch_n)
        p_bottom = r(PMOS_TOP_LIMIT - self.switch_p)
        self.lo = (r(n_top + BAR_GAP), r(n_top + BAR_GAP + BAR))
        self.hi = (r(p_bottom - BAR_GAP - BAR), r(p_bottom - BAR_GAP))
        self.gn = (r(self.lo[1] + BAR_SPACE), r(self.lo[1] + BAR_SPACE + BAR))
        self.gp = (r(self.gn[1] + BAR_SPACE), r(self.gn[1] + BAR_SPACE + BAR))
        if self.gp[1] + BAR_SPACE > self.hi[0] + 1e-9:
            raise LayoutError(f"switch widths {self.switch_n:g} and {self.switch_p:g} um leave no room for the "
                              f"gate bars between the switches")
        core_bar = r(NMOS_BOTTOM_LIMIT + self.core_n + BAR_GAP + BAR)
        if core_bar + BAR_SPACE > PMOS_TOP_LIMIT - self.core_p - BAR_GAP - BAR + 1e-9:
            raise LayoutError(f"core widths {p['core_nmos']:g} and {p['core_pmos']:g} um in {self.core_fingers} "
                              f"fingers leave no room for their gate bars")

        # reference resistor: two straight pieces per unit, in two lanes under the NWell
        self.res_width, self.res_length = p["res_width"], p["res_length"]
        self.pieces = split(self.res_length, 2) if isinstance(self.res_length, (int, float)) else None
        if self.pieces is None or not isinstance(self.res_width, (int, float)):
            raise LayoutError(f"reference rppd {self.res_width!r} by {self.res_length!r} um is not a size")
        check_piece(self.pieces[0], self.res_width)
        self.lanes = (RES_BOTTOM, r(RES_BOTTOM + self.res_width + tech.POLY_SPACE))
        if self.lanes[1] + self.res_width > NWELL_BOTTOM + 1e-9:
            raise LayoutError(f"res_width {self.res_width:g} um puts the upper reference lane into the NWell")
        mps_bottom = r(PMOS_TOP_LIMIT - self.ref_switch)
        self.mps = (r(mps_bottom - BAR_GAP - BAR), r(mps_bottom - BAR_GAP))
        if self.mps[0] < self.lanes[1] + self.res_width + BAR_SPACE - 1e-9:
            raise LayoutError(f"ref_switch_pmos {self.ref_switch:g} um brings its gate too close to the reference")

        # decoupling
        self.decap_length = p["decap_length"]
        self.decap_n, self.decap_p = p["decap_nmos"], p["decap_pmos"]
        for name in ("decap_nmos", "decap_pmos", "decap_length"):
            value = p[name]
            if not isinstance(value, (int, float)) or isinstance(value, bool) or value < 0:
                raise LayoutError(f"{name} {value!r} is not a number of at least 0")
        if (self.decap_n or self.decap_p) and (self.decap_length < DECAP_SHORTEST or
                                               not tech.on_grid(self.decap_length)):
            raise LayoutError(f"decap_length {self.decap_length!r} um is not a gate length on the grid of at "
                              f"least {DECAP_SHORTEST} um")
        self.decap = {kind: decap_fingers(total, largest, kind) for kind, total, largest in
                      (("nmos", self.decap_n, DECAP_NMOS), ("pmos", self.decap_p, DECAP_PMOS)) if total}


class Drawing:
    """Shapes of the replica bias cell, placed left to right."""

    def __init__(self, canvas, sizes):
        self.canvas = canvas
        self.s = sizes
        self.vias = {net: [] for net in ("ns1", "ns2", "ps2", "VBN", "VBP")}

    # PRIMITIVES

    def via(self, net, x, y=None, vertical=False):
        via(self.canvas, x, TRACKS[net] if y is None else y, vertical=vertical)
        if net in self.vias:
            self.vias[net].append(x)

    def strip(self, kind, left, fingers, width, bottom=None):
        if bottom is None:
            bottom = NMOS_BOTTOM_LIMIT if kind == "nmos" else r(PMOS_TOP_LIMIT - width)
        largest = MAX_NMOS_FINGER if kind == "nmos" else MAX_PMOS_FINGER
        return draw_strip(self.canvas, kind, r(left), r(bottom), fingers, width, largest)

    def rail(self, strip, column):
        """Source column run to its rail."""
        left, bottom, right, top = strip.columns[column]
        if strip.kind == "nmos":
            self.canvas.box("Metal1", left, 0, right, top)
        else:
            self.canvas.box("Metal1", left, bottom, right, ROW_HEIGHT)

    def centre(self, strip, column):
        left, _, right, _ = strip.columns[column]
        return r((left + right) / 2)

    def reach(self, strip, column, y_end):
        """Column extended to y_end, above an nMOS or below a pMOS strip."""
        left, bottom, right, top = strip.columns[column]
        self.canvas.box("Metal1", left, min(bottom, y_end), right, max(top, y_end))

    def column_via(self, strip, column, net):
        x = self.centre(strip, column)
        y = TRACKS[net]
        edge = r(y + VIA_PAD_SHORT) if strip.kind == "nmos" else r(y - VIA_PAD_SHORT)
        self.reach(strip, column, edge)
        self.via(net, x, vertical=net == "ps2")   # clear of the VBP lanes beside the pull-up columns

    def gate_bar(self, strip, y0, y1, left=None, right=None):
        """Poly bar joining the gates of a strip, above an nMOS or below a pMOS strip."""
        first, last = strip.gates[0][0], strip.gates[-1][1]
        self.canvas.box("GatPoly", r(first if left is None else left), y0, r(last if right is None else right), y1)

    def legs(self, left, kind, fingers, width, drain_net):
        """Starving legs: sources to the rail, drains onto their Metal2 strap."""
        strip = self.strip(kind, left, fingers, width)
        for i in range(len(strip.columns)):
            if i % 2 == 0:
                self.rail(strip, i)
            else:
                self.column_via(strip, i, drain_net)
        return strip

    def reference(self, left):
        """One rppd unit as two pieces in series, joined at the right; its terminals are the left heads.

        Returns the lower and upper piece and the right edge of their implants.
        """
        s = self.s
        low, high = s.lanes
        pieces = [draw_piece(self.canvas, r(left), y, length, s.res_width)
                  for y, length in zip((low, high), s.pieces)]
        lower, upper = pieces
        extent = (min(p.extent[0] for p in pieces), 0, max(p.extent[2] for p in pieces), lower.extent[1])
        self.canvas.box("pSD", *extent)

        # right heads in series
        a, b = lower.contacts["right"], upper.contacts["right"]
        self.canvas.box("Metal1", a[0], r(a[1] - tech.M1_ENDCAP), a[2], r(b[3] + tech.M1_ENDCAP))
        return lower, upper, max(p.extent[2] for p in pieces)

    # SECTIONS

    def pin_track(self, name, x, width):
        box = template.bias_track(int(round(x / M2_TRACK_PITCH)), width)
        for layer in ("Metal2", "Metal2.pin"):
            self.canvas.box(layer, *box)
        self.canvas.label("Metal2.text", name, x, r(ROW_HEIGHT / 2))

    def base(self, x_pin):
        """XR0 from VDD, base legs and the replica cores; returns the next free x."""
        s = self.s
        lower, upper, right = self.reference(r(x_pin + 0.70))

        # XR0: VDD at the upper head, VBN at the lower head onto the pin track
        top = upper.contacts["left"]
        lane(self.canvas, r((top[0] + top[2]) / 2), r(top[1] - tech.M1_ENDCAP), ROW_HEIGHT)
        low = lower.contacts["left"]
        y = r((low[1] + low[3]) / 2)
        self.canvas.box("Metal1", r(x_pin - VIA_PAD_LONG), low[1], r(low[2] + tech.M1_ENDCAP), low[3])
        via(self.canvas, x_pin, y, metal2=False)

        # base legs, gates on VBN
        x = r(right + RES_TO_DEVICE)
        leg_a = self.legs(x, "nmos", s.leg_fingers, s.leg_n, "ns1")
        leg_b = self.legs(r(leg_a.right + tech.ACT_SPACE), "nmos", s.leg_fingers, s.leg_n, "ns2")
        bar = (r(leg_a.top + BAR_GAP), r(leg_a.top + BAR_GAP + BAR))
        x_vbn = r(leg_b.right + PAST_PAD)
        self.gate_bar(leg_a, *bar, right=r(x_vbn + CONT_PAD))
        self.gate_bar(leg_b, *bar)
        y = r((bar[0] + bar[1]) / 2)
        poly_contact(self.canvas, x_vbn, y, pad=False)
        lane(self.canvas, x_vbn, y, r(TRACKS["VBN"] + VIA_PAD_SHORT))
        self.via("VBN", x_vbn)

        # pull-up base leg above, gate on VBP
        leg_p = self.legs(leg_a.left, "pmos", s.leg_fingers, s.leg_p, "ps2")
        bar = (r(leg_p.bottom - BAR_GAP - BAR), r(leg_p.bottom - BAR_GAP))
        x_vbp = r(leg_p.right + CONT_ACT)
        self.gate_bar(leg_p, *bar, right=r(x_vbp + CONT_PAD))
        y = r((bar[0] + bar[1]) / 2)
        poly_contact(self.canvas, x_vbp, y, pad=False)
        lane(self.canvas, x_vbp, r(TRACKS["VBP"] - VIA_PAD_SHORT), max(r(y + 0.13), r(TRACKS["VBP"] + 0.30)))
        self.via("VBP", x_vbp)

        # replica cores: MNA1 (VBN over ns1), MNA2 and MPA2 (VBP between ns2 and ps2)
        core1 = self.strip("nmos", r(leg_b.right + 0.56), s.core_fingers, s.core_n)
        x_gnd = r(core1.right + 0.275)
        core2 = self.strip("nmos", r(core1.right + 0.55), s.core_fingers, s.core_n)
        core_p = self.strip("pmos", core2.left, s.core_fingers, s.core_p)
        for i in range(len(core1.columns)):
            if i % 2 == 0:
                self.column_via(core1, i, "ns1")
                self.column_via(core2, i, "ns2")
                self.column_via(core_p, i, "ps2")
            else:
                self.column_via(core1, i, "VBN")
                self.canvas.box("Metal1", core2.columns[i][0], core2.columns[i][1], core2.columns[i][2],
                                core_p.columns[i][3])
                self.via("VBP", self.centre(core2, i))

        # core gates: nMOS to VDD, pMOS to VSS
        x_vdd = r(core2.right + 0.27)
        bar = (r(core1.top + BAR_GAP), r(core1.top + BAR_GAP + BAR))
        self.gate_bar(core1, *bar, right=r(x_vdd + CONT_PAD))
        self.gate_bar(core2, *bar)
        poly_contact(self.canvas, x_vdd, r((bar[0] + bar[1]) / 2), pad=False)
        lane(self.canvas, x_vdd, r((bar[0] + bar[1]) / 2), ROW_HEIGHT)
        bar = (r(core_p.bottom - BAR_GAP - BAR), r(core_p.bottom - BAR_GAP))
        self.gate_bar(core_p, *bar, left=r(x_gnd - CONT_PAD))
        poly_contact(self.canvas, x_gnd, r((bar[0] + bar[1]) / 2), pad=False)
        lane(self.canvas, x_gnd, 0, r((bar[0] + bar[1]) / 2))
        return r(x_vdd + 0.30)

    def slice(self, x, bit):
        """Legs, switches and reference unit of one tune bit; returns the T pin x and the next free x."""
        s = self.s
        c = self.canvas

        # legs of the bit: both pull-downs on gn, the pull-up on gp
        leg_a = self.legs(x, "nmos", s.leg_fingers, s.leg_n, "ns1")
        leg_b = self.legs(r(leg_a.right + tech.ACT_SPACE), "nmos", s.leg_fingers, s.leg_n, "ns2")
        leg_p = self.legs(x, "pmos", s.leg_fingers, s.leg_p, "ps2")
        x_t = r(math.ceil(round((leg_b.right + PAST_PAD) / M2_TRACK_PITCH, 6)) * M2_TRACK_PITCH)
        p0 = r(x_t + T_TO_BLOCK)
        gn_y, gp_y = r(sum(s.gn) / 2), r(sum(s.gp) / 2)
        lo_y, hi_y = r(sum(s.lo) / 2), r(sum(s.hi) / 2)
        self.gate_bar(leg_a, r(leg_a.top + BAR_GAP), max(s.gn[1], r(leg_a.top + BAR_GAP + BAR)),
                      right=leg_b.gates[-1][1])
        c.box("GatPoly", leg_a.gates[0][0], s.gn[0], r(p0 + 3.06 + CONT_PAD), s.gn[1])
        self.gate_bar(leg_p, min(s.gp[0], r(leg_p.bottom - BAR_GAP - BAR)), r(leg_p.bottom - BAR_GAP))
        c.box("GatPoly", leg_p.gates[0][0], s.gp[0], r(p0 + 2.04 + CONT_PAD), s.gp[1])

        # switch strips: nMOS inverter, gn and gp pass devices, gn clamp; pMOS inverter with gp clamp,
        # gp and gn pass devices, reference switch
        n_inv = self.strip("nmos", r(p0 - 0.15), 1, s.switch_n)
        n_gn = self.strip("nmos", r(p0 + 0.87), 1, s.switch_n)
        n_gp = self.strip("nmos", r(p0 + 1.89), 1, s.switch_n)
        n_clamp = self.strip("nmos", r(p0 + 2.91), 1, s.switch_n)
        p_inv = self.strip("pmos", r(p0 - 0.15), 2, s.switch_p)
        p_gp = self.strip("pmos", r(p0 + 1.38), 1, s.switch_p)
        p_gn = self.strip("pmos", r(p0 + 2.91), 1, s.switch_p)
        p_ref = self.strip("pmos", r(p0 + MPS_LEFT), 1, s.ref_switch)

        # gate bars and the T lane, which holds the T pin
        c.box("GatPoly", r(x_t - CONT_PAD), s.lo[0], n_gp.gates[0][1], s.lo[1])
        c.box("GatPoly", r(x_t - CONT_PAD), s.hi[0], p_inv.gates[-1][1], s.hi[1])
        c.box("GatPoly", n_clamp.gates[0][0], s.lo[0], r(p0 + TB_LANE + CONT_PAD), s.lo[1])
        c.box("GatPoly", p_gp.gates[0][0], s.hi[0], p_gn.gates[0][1], s.hi[1])
        c.box("GatPoly", r(p0 + TB_LANE - CONT_PAD), s.mps[0], p_ref.gates[0][1], s.mps[1])
        poly_contact(c, x_t, lo_y, pad=False)
        poly_contact(c, x_t, hi_y, pad=False)
        lane(c, x_t, lo_y, hi_y)
        pad = (r(x_t - CONT_PAD), r(TRACKS["tb"] - CONT_PAD), r(x_t + CONT_PAD), r(TRACKS["tb"] + CONT_PAD))
        c.box("Metal1", *pad)
        c.box("Metal1.pin", *pad)
        c.label("Metal1.text", f"T{bit}", x_t, TRACKS["tb"])

        # sources on the rails
        for strip, column in ((n_inv, 1), (n_clamp, 1), (p_inv, 1), (p_ref, 0)):
            self.rail(strip, column)

        # inverter output tb, up to the local tb strap
        x_tb = self.centre(n_inv, 0)
        c.box("Metal1", n_inv.columns[0][0], n_inv.columns[0][1], n_inv.columns[0][2], p_inv.columns[0][3])
        via(c, x_tb, TRACKS["tb"])

        # gn: pass device drain and clamp drain onto the gn bar
        self.reach(n_gn, 0, r(gn_y + 0.13))
        poly_contact(c, self.centre(n_gn, 0), gn_y, pad=False)
        c.box("Metal1", n_clamp.columns[0][0], n_clamp.columns[0][1], n_clamp.columns[0][2], p_gn.columns[0][3])
        poly_contact(c, self.centre(n_clamp, 0), gn_y, pad=False)

        # gp: clamp drain and both pass device drains onto the gp bar
        self.reach(p_inv, 2, r(gp_y - 0.13))
        poly_contact(c, self.centre(p_inv, 2), gp_y, pad=False)
        c.box("Metal1", n_gp.columns[0][0], n_gp.columns[0][1], n_gp.columns[0][2], p_gp.columns[1][3])
        poly_contact(c, self.centre(n_gp, 0), gp_y, pad=False)

        # bias sources
        self.column_via(n_gn, 1, "VBN")
        self.column_via(p_gn, 1, "VBN")
        self.column_via(n_gp, 1, "VBP")
        self.column_via(p_gp, 0, "VBP")

        # tb to the gates of the pMOS pass devices, the clamp and the reference switch
        x_hi = r(p0 + 2.55)
        poly_contact(c, x_hi, hi_y, pad=False)
        lane(c, x_hi, hi_y, r(TRACKS["tb"] - VIA_PAD_SHORT))
        via(c, x_hi, TRACKS["tb"])
        x_lo = r(p0 + TB_LANE)
        mps_y = r(sum(s.mps) / 2)
        poly_contact(c, x_lo, lo_y, pad=False)
        poly_contact(c, x_lo, mps_y, pad=False)
        lane(c, x_lo, lo_y, max(r(TRACKS["tb"] + VIA_PAD_SHORT), r(mps_y + 0.13)))
        via(c, x_lo, TRACKS["tb"])
        strap(c, TRACKS["tb"], x_tb, x_lo)

        # reference unit: r from the switch drain, VBN from the lower head
        lower, upper, right = self.reference(r(p0 + RES_LEFT))
        head = upper.contacts["left"]
        x_r = r((head[0] + head[2]) / 2)
        if abs(x_r - self.centre(p_ref, 1)) > 1e-6:
            raise LayoutError("reference switch drain is not over the reference head")
        c.box("Metal1", p_ref.columns[1][0], r(head[1] - tech.M1_ENDCAP), p_ref.columns[1][2], p_ref.columns[1][3])
        head = lower.contacts["left"]
        x_vbn = r(p0 + RES_LEFT - VBN_JOG)
        c.box("Metal1", r(x_vbn - 0.08), head[1], r(head[2] + tech.M1_ENDCAP), head[3])
        lane(c, x_vbn, head[1], r(TRACKS["VBN"] + VIA_PAD_SHORT))
        self.via("VBN", x_vbn)
        return x_t, r(right + RES_TO_DEVICE)

    def decap(self, x):
        """Decoupling MOS capacitors, gates on VBN (nMOS) and VBP (pMOS); returns the next free x."""
        if not self.s.decap:
            return x
        right = x
        for kind, (fingers, width) in self.s.decap.items():
            strip = decap_strip(self.canvas, kind, x, fingers, width, self.s.decap_length)
            if kind == "nmos":
                bar = (r(strip.top + BAR_GAP), r(strip.top + BAR_GAP + BAR))
                net, edge = "VBN", r(TRACKS["VBN"] + VIA_PAD_SHORT)
            else:
                bar = (r(strip.bottom - BAR_GAP - BAR), r(strip.bottom - BAR_GAP))
                net, edge = "VBP", r(TRACKS["VBP"] - VIA_PAD_SHORT)
            self.gate_bar(strip, *bar)
            y = r(sum(bar) / 2)
            for gate_left, gate_right in strip.gates[::DECAP_CONTACT_EVERY]:
                x_gate = r((gate_left + gate_right) / 2)
                poly_contact(self.canvas, x_gate, y, pad=False)
                lane(self.canvas, x_gate, y, edge)
                self.via(net, x_gate)
            right = max(right, strip.right)
        return r(right + tech.ACT_SPACE)

    def straps(self):
        for net, xs in self.vias.items():
            if xs:
                strap(self.canvas, TRACKS[net], min(xs), max(xs))


def draw_replica_bias(layout, cell, params):
    """The sprit_dco_bias row cell; returns its width."""
    sizes = Sizes(params)
    canvas = Canvas(layout, cell)
    drawing = Drawing(canvas, sizes)

    x_vbn = M2_TRACK_PITCH
    drawing.vias["VBN"].append(x_vbn)
    x = drawing.base(x_vbn)
    for bit in range(sizes.bits):
        _, x = drawing.slice(x, bit)
    x = drawing.decap(x)

    x_vbp = r(math.ceil(round((x + 0.30) / M2_TRACK_PITCH, 6)) * M2_TRACK_PITCH)
    drawing.vias["VBP"].append(x_vbp)
    drawing.straps()
    width = template.width_for(r(x_vbp + 0.40), params.get("width_sites", 0))
    drawing.pin_track("VBN", x_vbn, width)
    drawing.pin_track("VBP", x_vbp, width)
    template.draw_frame(canvas, width)
    return width
