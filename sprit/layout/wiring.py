from . import tech

HALF_M1 = tech.M1_WIDTH / 2                                              # 0.08
HALF_CONT = tech.CONT_SIZE / 2                                           # 0.08
CONT_PAD = HALF_CONT + tech.CONT_POLY_ENCLOSURE                          # 0.15
HALF_VIA = tech.VIA1_SIZE / 2                                            # 0.095
VIA_PAD_LONG = HALF_VIA + tech.VIA1_M1_ENDCAP                            # 0.145
VIA_PAD_SHORT = HALF_VIA + tech.VIA1_M1_ENCLOSURE                        # 0.105
HALF_M2 = tech.M2_WIDTH / 2                                              # 0.10


def r(value):
    return round(value, 6)


def lane(canvas, x, y0, y1):
    """Vertical Metal1 wire, one contact wide, centred on x."""
    canvas.box("Metal1", r(x - HALF_M1), r(min(y0, y1)), r(x + HALF_M1), r(max(y0, y1)))


def via(canvas, x, y, metal2=True, vertical=False):
    """Via1 centred on (x, y) with a Metal1 pad whose end caps point along x, or along y when vertical.

    The Metal2 pad is left out on a pin track, whose own width encloses the via.
    """
    canvas.box("Via1", r(x - HALF_VIA), r(y - HALF_VIA), r(x + HALF_VIA), r(y + HALF_VIA))
    across, along = (VIA_PAD_SHORT, VIA_PAD_LONG) if vertical else (VIA_PAD_LONG, VIA_PAD_SHORT)
    canvas.box("Metal1", r(x - across), r(y - along), r(x + across), r(y + along))
    if metal2:
        canvas.box("Metal2", r(x - VIA_PAD_LONG), r(y - HALF_M2), r(x + VIA_PAD_LONG), r(y + HALF_M2))


def poly_contact(canvas, x, y, pad=True):
    """Contact on GatPoly centred on (x, y), with its poly pad and Metal1 end caps along y."""
    canvas.box("Cont", r(x - HALF_CONT), r(y - HALF_CONT), r(x + HALF_CONT), r(y + HALF_CONT))
    if pad:
        canvas.box("GatPoly", r(x - CONT_PAD), r(y - CONT_PAD), r(x + CONT_PAD), r(y + CONT_PAD))
    lane(canvas, x, r(y - HALF_CONT - tech.M1_ENDCAP), r(y + HALF_CONT + tech.M1_ENDCAP))


def strap(canvas, y, x0, x1):
    """Horizontal Metal2 wire on the track at y, reaching the end caps of vias at x0 and x1."""
    canvas.box("Metal2", r(min(x0, x1) - VIA_PAD_LONG), r(y - HALF_M2), r(max(x0, x1) + VIA_PAD_LONG), r(y + HALF_M2))
