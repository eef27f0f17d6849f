"""Finger stacks of thick-oxide MOS."""

from dataclasses import dataclass

import klayout.db as kdb

from . import devices
from .drawing import span
from .layers import ACTIV, CONT, GATPOLY, METAL1, PSD, VIA1

# All lengths are in nm.
TAP = 400
TAP_GAP = 500
FINGER = 10_000
BAR_GAP = 180
BAR = 460
STRAP = (260, 560)
CONT_SIZE, CONT_PITCH = 160, 340
VIA_SIZE = 190
VIA1_PITCH = 410

# Metal2 stripes over a 10 um finger, sources and drains in turn
STRIPES = [(0, 2_200, "S"), (2_600, 4_800, "D"), (5_200, 7_400, "S"), (7_800, 10_000, "D")]


@dataclass(frozen=True)
class Mos:
    """A stack of horizontal fingers that share diffusion, sources in the even rows."""
    kind: str
    length: int
    fingers: int
    y: int
    source: str
    drain: str
    width: int = FINGER

    @property
    def pitch(self):
        return self.length + 380

    @property
    def top(self):
        return self.y + self.fingers * self.pitch + 300

    def row_net(self, row):
        return self.source if row % 2 == 0 else self.drain

    def row_centre(self, row):
        return self.y + row * self.pitch + 150

    def rows(self, net):
        """Centres of the rows on this net."""
        return [self.row_centre(row) for row in range(self.fingers + 1) if self.row_net(row) == net]


def active(x, mos, mirror=False):
    """x span of the fingers of a stack whose tap spine starts at x, on their left unless mirrored."""
    if mirror:
        return x - TAP_GAP - mos.width, x - TAP_GAP
    left = x + TAP + TAP_GAP
    return left, left + mos.width


def strap(x, mos, mirror=False):
    """x span of the Metal1 gate strap beside the stack's poly bar."""
    left, right = active(x, mos, mirror)
    if mirror:
        return left - STRAP[1], left - STRAP[0]
    return right + STRAP[0], right + STRAP[1]


def draw_stack(drawing, x, mos, mirror=False):
    """Fingers, tap spine, poly bar and Metal1 rows of one stack. The gate strap is left to the caller."""
    left, right = active(x, mos, mirror)
    shapes = devices.finger(mos.kind, mos.length, mos.width)
    for finger in range(mos.fingers):
        # Swapping axes lays each finger along x, so the stack grows upwards.
        move = kdb.Trans(left, mos.y + finger * mos.pitch) * kdb.Trans.M45
        for layer, region in shapes.items():
            drawing.add(layer, region.transformed(move))

    # tap spine
    drawing.rect(ACTIV, x, mos.y, x + TAP, mos.top)
    drawing.rect(METAL1, x + 60, mos.y, x + TAP - 60, mos.top)
    for y in span(mos.y, mos.top, CONT_SIZE, CONT_PITCH, 100):
        drawing.rect(CONT, x + 120, y - 80, x + 280, y + 80)
    if mos.kind == "nmos":
        drawing.rect(PSD, x - 50, mos.y - 50, x + TAP + 50, mos.top + 50)

    # gate bar
    bar = (left - BAR_GAP - BAR, left - BAR_GAP) if mirror else (right + BAR_GAP, right + BAR_GAP + BAR)
    drawing.rect(GATPOLY, bar[0], mos.y, bar[1], mos.top)
    for y in span(mos.y, mos.top, CONT_SIZE, CONT_PITCH, 100):
        drawing.rect(CONT, bar[0] + 150, y - 80, bar[0] + 310, y + 80)

    # source and drain rows, sources joined to the spine
    for row in range(mos.fingers + 1):
        centre = mos.row_centre(row)
        low, high = left, right
        if mos.row_net(row) == mos.source:
            if mirror:
                high = x + TAP - 60
            else:
                low = x + 60
        drawing.rect(METAL1, low, centre - 150, high, centre + 150)
    return left, right


def stripe_vias(drawing, mos, net, x0, x1):
    """Via1 from a Metal2 stripe down to every row of the stack on this net."""
    for centre in mos.rows(net):
        for x in span(x0, x1, VIA_SIZE, VIA1_PITCH, 100):
            drawing.rect(VIA1, x - 95, centre - 95, x + 95, centre + 95)
