from dataclasses import dataclass, field

from . import tech
from .template import LayoutError

MODEL = "rppd"

# salicided poly head at each end of a body: SalBlock gap, contact, poly enclosure
HEAD = round(tech.RPPD_SAL_CONT + tech.CONT_SIZE + tech.CONT_POLY_ENCLOSURE, 6)   # 0.43
COVER = tech.RPPD_EXTB_ENCLOSURE   # EXTBlock and pSD beyond the poly


@dataclass
class Piece:
    """One straight rppd body with its two heads, in um; the body is the SalBlock span."""
    left: float
    right: float
    bottom: float
    top: float
    contacts: dict = field(default_factory=dict)   # "left", "right": (left, bottom, right, top) of the head contact

    @property
    def length(self):
        return round(self.right - self.left, 6)

    @property
    def extent(self):
        """Poly with both heads, then EXTBlock and pSD around it."""
        return (round(self.left - HEAD - COVER, 6), round(self.bottom - COVER, 6),
                round(self.right + HEAD + COVER, 6), round(self.top + COVER, 6))


def check_piece(length, width):
    for name, value, least in (("length", length, tech.RPPD_LENGTH), ("width", width, tech.RPPD_WIDTH)):
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise LayoutError(f"rppd {name} {value!r} is not a number")
        if value < least - 1e-9:
            raise LayoutError(f"rppd {name} {value:g} um is under the minimum {least:g} um")
        if not tech.on_grid(value):
            raise LayoutError(f"rppd {name} {value:g} um is off the {tech.GRID} um grid")


def split(length, pieces):
    """Lengths of `pieces` bodies on the grid that add up to length."""
    if not isinstance(pieces, int) or pieces < 1:
        raise LayoutError(f"rppd pieces {pieces!r} is not a whole number of at least 1")
    steps = round(length / tech.GRID)
    share = [steps // pieces + (1 if i < steps % pieces else 0) for i in range(pieces)]
    lengths = [round(n * tech.GRID, 6) for n in share]
    for value in lengths:
        check_piece(value, tech.RPPD_WIDTH)
    return lengths


def contact_row(bottom, top, where):
    """Bottom edge of the head contact: at the low or high edge of the poly, or centred."""
    low = round(bottom + tech.CONT_POLY_ENCLOSURE, 6)
    high = round(top - tech.CONT_POLY_ENCLOSURE - tech.CONT_SIZE, 6)
    rows = {"low": low, "high": high, "middle": tech.snap((bottom + top - tech.CONT_SIZE) / 2)}
    if where not in rows:
        raise LayoutError(f"rppd contact row {where!r} is not one of {', '.join(rows)}")
    return rows[where]


def draw_piece(canvas, left, bottom, length, width, rows=("middle", "middle")):
    """A straight horizontal rppd body from x = left, its poly from y = bottom, with one contact per head.

    The body lies on PolyRes under SalBlock; the heads are GatPoly with the contact exactly Rppd.c from the
    SalBlock edge. EXTBlock and pSD cover the poly by COVER, so that neighbouring pieces merge.
    """
    check_piece(length, width)
    piece = Piece(left, round(left + length, 6), bottom, round(bottom + width, 6))
    canvas.box("PolyRes", piece.left, piece.bottom, piece.right, piece.top)
    canvas.box("SalBlock", piece.left, round(bottom - tech.SAL_EXTENSION, 6), piece.right,
               round(piece.top + tech.SAL_EXTENSION, 6))

    for side, row in zip(("left", "right"), rows):
        if side == "left":
            h_left, h_right = round(left - HEAD, 6), left
            c_left = round(left - tech.RPPD_SAL_CONT - tech.CONT_SIZE, 6)
        else:
            h_left, h_right = piece.right, round(piece.right + HEAD, 6)
            c_left = round(piece.right + tech.RPPD_SAL_CONT, 6)
        canvas.box("GatPoly", h_left, bottom, h_right, piece.top)
        c_bottom = contact_row(bottom, piece.top, row)
        contact = (c_left, c_bottom, round(c_left + tech.CONT_SIZE, 6), round(c_bottom + tech.CONT_SIZE, 6))
        canvas.box("Cont", *contact)
        piece.contacts[side] = contact

    for name in ("EXTBlock", "pSD"):
        canvas.box(name, *piece.extent)
    return piece
