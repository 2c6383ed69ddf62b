from . import tech
from .template import LayoutError

CONT_HALF = tech.CONT_SIZE / 2
VIA_HALF = tech.VIA1_SIZE / 2


def snap(value):
    return tech.snap(value)


class Pen:
    """Draws on a Canvas in a local x coordinate u: x = origin + u, or origin - u when flipped."""

    def __init__(self, canvas, origin=0.0, flip=False):
        self.canvas = canvas
        self.origin = origin
        self.flip = flip

    def x(self, u):
        return snap(self.origin - u if self.flip else self.origin + u)

    def box(self, name, u0, y0, u1, y1):
        x0, x1 = sorted((self.x(u0), self.x(u1)))
        y0, y1 = snap(min(y0, y1)), snap(max(y0, y1))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise LayoutError(f"empty {name} box at x {x0:g} to {x1:g}, y {y0:g} to {y1:g}")
        self.canvas.box(name, x0, y0, x1, y1)

    def around(self, name, u, y, half_x, half_y):
        self.box(name, u - half_x, y - half_y, u + half_x, y + half_y)

    def cont(self, u, y):
        self.around("Cont", u, y, CONT_HALF, CONT_HALF)

    def via(self, u, y):
        self.around("Via1", u, y, VIA_HALF, VIA_HALF)

    def label(self, name, text, u, y):
        self.canvas.label(name, text, self.x(u), snap(y))
