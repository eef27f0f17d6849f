"""Input pad block iosafe_in."""

from dataclasses import dataclass

import klayout.db as kdb

from .. import network as wires
from . import devices, ring, wiring
from .drawing import Drawing
from .layers import (ACTIV, CONT, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, PSD, THICKGATEOX, TOPMETAL1,
                     TOPMETAL2, TOPVIA1, TOPVIA2, VIA1, VIA2, VIA3, VIA4, pin_of, text_of)
from .ring import TOPVIA1_PITCH, TOPVIA1_SIZE, TOPVIA2_PITCH, TOPVIA2_SIZE, VIA_PITCH, VIA_SIZE
from .stack import CONT_PITCH, CONT_SIZE, STRIPES, VIA1_PITCH, Mos, active, draw_stack, strap, stripe_vias

# All lengths are in nm.
WIDTH = 160_000
HEIGHT = ring.HEIGHT

# PAD at the pad edge, on Metal2 and up as in the kit's I/O cells
PAD_BOX = (5_000, 0, 155_000, 3_000)
PAD_METALS = [METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2]

# The bond pad (the kit's bondpad PCell, square, 70 um, Metal2 to TopMetal2) is placed centred
# below the pad edge, as the platform's place_bondpad centres bondpad_70x70 on an 80 um cell.
# PAD's pin is the edge that it joins, and its labels stand along that edge on every metal, so
# that an extraction feeds PAD there and not at one point.
BOND_PAD = (45_000, 115_000)
BOND_SIZE = BOND_PAD[1] - BOND_PAD[0]
BOND_PCELL = {"shape": "square", "diameter": f"{BOND_SIZE // 1000}u", "bottomMetal": "2", "topMetal": "TM2"}
PAD_PIN = (BOND_PAD[0], 0, BOND_PAD[1], PAD_BOX[3])
LABEL_PITCH = 2_000
LABEL_Y = 500

# ESD diodes in two rows abutted in y, 37.05 um apart, nearest the pad strip. Neighbouring
# columns are mirrored so that they share the Metal2 stripe along their spines, and they stand
# apart where the stripe carries PAD or VDD_ESD, so that the stripe is wide and has Metal1 under it.
ROWS = [3_500, 40_550]
DIODE_TOP = ROWS[-1] + devices.ESD_HEIGHT
RING_SIDE = 1_350
SPACE = 300                 # Metal2 space kept from a stripe of another net
M1_SPACE = 300              # Metal1 space kept from a diode's ring
EDGE = 300                  # Metal2 kept in from the abutment edges
WIDE_SPACE = 600            # Metal2 space beside a stripe wider than 5 um (rule M2.f)


@dataclass(frozen=True)
class Column:
    x: int                  # left edge of the rings
    model: str
    rows: tuple             # indices into ROWS
    mirror: bool
    left: str               # net of the spine on the left, and on the right
    right: str
    y: int = 0              # bottom of a single diode, in place of rows


RING_WIDTH = {"diodevdd_4kv": 14_320, "diodevss_4kv": 14_320, "diodevdd_2kv": 9_720}

# rings apart at a shared PAD stripe, at a shared VDD_ESD stripe, between the DN columns,
# and where D3 meets DN
PAD_GAP = 3_000
ESD_GAP = 2_500
DN_GAP = 6_300
KIND_GAP = 4_600
D3_COLUMNS = 6
D3_X = 3_500


def diode_columns():
    """D3 in pairs that share a PAD stripe, then the DN pair, each spanning both rows."""
    columns, x = [], D3_X
    for index in range(D3_COLUMNS):
        mirror = index % 2 == 0
        nets = ("VDD_ESD", "PAD") if mirror else ("PAD", "VDD_ESD")
        columns.append(Column(x, "diodevdd_4kv", (0, 1), mirror, *nets))
        last = index == D3_COLUMNS - 1
        x += RING_WIDTH["diodevdd_4kv"] + (KIND_GAP if last else PAD_GAP if mirror else ESD_GAP)
    columns.append(Column(x, "diodevss_4kv", (0, 1), True, "VSS", "PAD"))
    x += RING_WIDTH["diodevss_4kv"] + DN_GAP
    columns.append(Column(x, "diodevss_4kv", (0, 1), False, "PAD", "VSS"))
    return columns


COLUMNS = diode_columns()
# D1 above the last D3 column, its cathode spine in line with that column's VDD_ESD stripe
D1 = Column(COLUMNS[D3_COLUMNS - 1].x + 4_520, "diodevdd_2kv", (), False, "VDD", "VDD_ESD", y=78_200)

# spines of the combs as drawn: the anode or cathode comb on the left, the frame on the right
SPINES = {
    "diodevdd_4kv": ((-2_300, 1_305), (11_860, 15_505)),
    "diodevss_4kv": ((-2_310, 1_295), (11_820, 15_460)),
    "diodevdd_2kv": ((-2_120, 1_480), (7_340, 10_940)),
}

# VDD_ESD plate over the D3 columns, whose Via2 reach islands only below the slit row, so that
# the VDD bus keeps its metal above. It stops short of D1's anode stripe, so that the VDD
# bus around that stripe's Via2 is not cut away for the islands.
ESD_PLATE = (EDGE, 74_400, D1.x - 2_120 - 1_800, 90_000)
PAD_SPINE_TOP = 74_000

# Mn_in at the east edge under the lower VSS band, in its own p+ ring
MN_TAP = 146_000
MN_Y = [5_000, 30_600]
MN_FINGERS = [25, 24]

# Mp_in above the DN columns under the VDD_ESD islands, in its own n+ ring
MP_Y = 81_500
MP_TAPS = [111_500, 123_800]
MP_FINGERS = [25, 24]
PAD_LINK = (79_600, 80_900)         # Mp_in's drains onto the DN pad stripe
GIN_FEED = (143_000, 144_200)       # PAD up from Mp_in's drains to the second stage
TOP_LINK = (104_200, 105_000)

# guard rings: Activ, contacts and Metal1, and their inner edges
GUARD = 600
MN_GUARD = (144_700, 3_500, 158_600, 55_900)
MP_GUARD = (111_100, 80_900, 135_900, 104_400)
RX_GUARD = (127_300, 118_000, 157_800, 130_500)

# second stage and receiver, beside the east edge above Mp_in
RPPD_X, RPPD_Y = 147_000, 121_000
RPPD_LENGTH, RPPD_WIDTH = 1_300, 2_000
GG_TAP, GG_Y = 150_500, 127_000
# upper clamp of GIN: a pMOS with gate, source and n-well on VDD_ESD, inside the receiver's ring
MU_TAP, MU_Y = 150_800, 120_000
MU_FEED_LOW = 110_000
VDD_FEED_LOW = 108_000

# receiver: the second inverter beside its taps on the left, the first mirrored on the right
RX_P_Y, RX_N_Y = 119_500, 127_000
GIN_ROW = (125_300, 125_900)        # Metal1 from the resistor to the first inverter's gates
YN_ROW = (124_000, 124_600)         # Metal2 from the first inverter to the second's gates

# Y leaves at the core edge on Metal2
Y_WIRE = (131_000, 131_800)
Y_PIN_LOW = 140_000


def spine(column, side):
    """x span of a column's spine on one side ("left" or "right")."""
    low, high = SPINES[column.model]
    width = RING_WIDTH[column.model]
    if column.mirror:
        low, high = (width - high[1], width - high[0]), (width - low[1], width - low[0])
    chosen = low if side == "left" else high
    return column.x + chosen[0], column.x + chosen[1]


def box_corners(box):
    return box.left, box.bottom, box.right, box.top


def span_y(column):
    if not column.rows:
        return column.y, column.y + devices.ESD_HEIGHT
    return ROWS[column.rows[0]], ROWS[column.rows[-1]] + devices.ESD_HEIGHT


def receiver_stacks():
    """{name: (tap x, mirrored, Mos)} of the receiver. Each inverter's two stacks end at the
    same x on their gate side, so that one strap serves both gates."""
    return {
        "p2": (128_600, False, Mos("pmos", 500, 2, RX_P_Y, "VDD", "Y", 4_000)),
        "n2": (128_600, False, Mos("nmos", 600, 1, RX_N_Y, "VSS", "Y", 4_000)),
        "p1": (140_600, True, Mos("pmos", 500, 1, RX_P_Y, "VDD", "YN", 4_000)),
        "n1": (138_600, True, Mos("nmos", 600, 1, RX_N_Y, "VSS", "YN", 2_000)),
    }


def gg_stack():
    return Mos("nmos", 600, 2, GG_Y, "VSS", "GIN", 4_000)


def mu_stack():
    return Mos("pmos", 500, 2, MU_Y, "VDD_ESD", "GIN", 4_000)


def mn_stacks():
    """[(tap x, Mos)] of Mn_in's two stacks, one above the other."""
    return [(MN_TAP, Mos("nmos", 600, count, y, "VSS", "PAD")) for y, count in zip(MN_Y, MN_FINGERS)]


def mp_stacks():
    """[(tap x, Mos)] of Mp_in's two columns."""
    return [(x, Mos("pmos", 500, count, MP_Y, "VDD_ESD", "PAD")) for x, count in zip(MP_TAPS, MP_FINGERS)]


class InputPad:
    def __init__(self, name="iosafe_in"):
        self.name = name
        self.drawing = Drawing()
        self.ring = ring.Ring(self.drawing, WIDTH)
        self.stripes = []       # (net, Box) of every Metal2 piece but the ring ties
        self.doubled = []       # (net, Box) of Metal1 under a net's Metal2, joined by Via1
        self.pins = {}

    def network(self):
        return network(self)

    def draw(self):
        self.draw_diodes()
        self.draw_spines()
        self.draw_pad()
        self.draw_mn_in()
        self.draw_mp_in()
        self.draw_second_stage()
        self.draw_receiver()
        self.draw_guard_rings()
        self.draw_ring_ties()
        self.ring.draw_islands()
        self.ring.draw_buses()
        self.ring.draw_labels()
        self.draw_pins()
        return self.drawing

    # diodes

    def place(self, column, y):
        shapes = devices.esd_diode(column.model)
        width = RING_WIDTH[column.model]
        move = kdb.Trans(column.x + width, y) * kdb.Trans.M90 if column.mirror else kdb.Trans(column.x, y)
        for layer, region in shapes.items():
            self.drawing.add(layer, region.transformed(move))

    def draw_diodes(self):
        for column in COLUMNS:
            for row in column.rows:
                self.place(column, ROWS[row])
        self.place(D1, D1.y)

        # Tie D1's ring to the ring of the D3 below it.
        low, high = spine(D1, "left")[1] + SPACE, spine(D1, "right")[0] - SPACE
        self.drawing.rect(METAL1, low, DIODE_TOP - RING_SIDE, high, D1.y + RING_SIDE)

    def stripe(self, net, x0, y0, x1, y1):
        """A piece of Metal2 on a net; the ring ties keep clear of the other nets' pieces."""
        self.drawing.rect(METAL2, x0, y0, x1, y1)
        self.stripes.append((net, kdb.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))

    def under(self, net, x0, y0, x1, y1):
        """Metal1 under a net's Metal2, joined to it by a Via1 array."""
        self.drawing.rect(METAL1, x0, y0, x1, y1)
        self.drawing.cuts(VIA1, x0, y0, x1, y1, VIA_SIZE, VIA_PITCH, 100)
        self.doubled.append((net, kdb.Box(x0, y0, x1, y1)))

    def draw_spines(self):
        """Metal2 along the spines, widened across the gaps between the rings, with Metal1 under
        it in the gaps: PAD down to the pad strip, the others into their buses."""
        for column in COLUMNS + [D1]:
            bottom, top = span_y(column)
            for side in ("left", "right"):
                net = getattr(column, side)
                x0, x1 = spine(column, side)
                if net == "PAD":
                    self.stripe(net, x0, 0, x1, PAD_SPINE_TOP)
                elif net == "VDD_ESD" and column is not D1:
                    self.stripe(net, x0, bottom, x1, ESD_PLATE[1] + 1_000)
                else:
                    self.stripe(net, x0, bottom, x1, top)

        # Widen each shared stripe across its gap, and the first one out to the edge.
        for left, right in zip(COLUMNS, COLUMNS[1:]):
            net = left.right
            if net != right.left:
                continue
            ring_right, ring_left = left.x + RING_WIDTH[left.model], right.x
            bottom, top = span_y(left)
            low, high = spine(left, "right")[0], spine(right, "left")[1]
            if net == "PAD":
                self.stripe(net, low, 0, high, PAD_SPINE_TOP)
                self.under(net, ring_right + M1_SPACE, 300, ring_left - M1_SPACE, PAD_SPINE_TOP)
            else:
                self.stripe(net, low, bottom, high, ESD_PLATE[1] + 1_000 if net == "VDD_ESD" else top)
                if net == "VDD_ESD":
                    self.under(net, ring_right + M1_SPACE, bottom, ring_left - M1_SPACE, top)
        # The outer VDD_ESD stripes, at the west edge and beside DN, are as wide as their gaps allow.
        first = COLUMNS[0]
        bottom, top = span_y(first)
        self.stripe(first.left, EDGE, bottom, spine(first, "left")[1], ESD_PLATE[1] + 1_000)
        self.under(first.left, EDGE, bottom, first.x - M1_SPACE, top)
        last, beside = COLUMNS[D3_COLUMNS - 1], COLUMNS[D3_COLUMNS]
        ring_right = last.x + RING_WIDTH[last.model]
        end = spine(beside, "left")[0] - WIDE_SPACE
        self.stripe(last.right, spine(last, "right")[0], bottom, end, ESD_PLATE[1] + 1_000)
        self.under(last.right, ring_right + M1_SPACE, bottom, min(end, beside.x - M1_SPACE), ESD_PLATE[1] + 1_000)

        # VDD_ESD plate over the D3 columns, and D1's cathode stripe down to the last D3 column's
        self.stripe("VDD_ESD", *ESD_PLATE)
        x0, x1 = spine(D1, "right")
        self.stripe("VDD_ESD", x0, ESD_PLATE[1], x1, D1.y + 4_000)
        for net in ("VDD", "VDD_ESD", "VSS"):
            self.supply_cuts(net, kdb.Region([box for other, box in self.stripes if other == net]))

    def supply_cuts(self, net, area):
        """Via2 into the bus of a net, on the cell's grid, from every piece of a Metal2 area."""
        for piece in area.merged().each():
            box = piece.bbox()
            self.ring.supply_cuts(net, box.left, box.bottom, box.right, box.top, area=kdb.Region(piece))

    def clear_of_stripes(self, net, box):
        """The part of a box that keeps a Metal2 space from every stripe of another net."""
        region = kdb.Region(box)
        for other, stripe in self.stripes:
            if other != net:
                region -= kdb.Region(stripe.enlarged(SPACE, SPACE))
        return region

    def draw_ring_ties(self):
        """Ring sides that lie in the bus of the ring's net reach it through Via1, Metal2 and Via2."""
        for column in COLUMNS:
            net = "VSS" if column.model.startswith("diodevdd") else "VDD"
            places = ring.VSS_WINDOWS if net == "VSS" else ring.VDD_WINDOWS
            bottom, top = span_y(column)
            for y in [ROWS[row] for row in column.rows] + [top]:
                if not any(low <= y - RING_SIDE and y + RING_SIDE <= high for low, high in places):
                    continue
                self.tie(column, y, net, below=y > bottom, above=y < top)

    def tie(self, column, y, net, below, above):
        draw = self.drawing
        x0, x1 = column.x, column.x + RING_WIDTH[column.model]
        # Keep clear of the combs' end bars, 3.7 um in from each ring edge.
        y0 = y - 3_400 if below else y - RING_SIDE
        y1 = y + 3_400 if above else y + 1_550
        stub = self.clear_of_stripes(net, kdb.Box(x0, y0, x1, y1))
        draw.add(METAL2, stub)
        side = kdb.Region(kdb.Box(x0, y - RING_SIDE if below else y, x1, y + RING_SIDE if above else y))
        draw.cuts_in(VIA1, stub & side, VIA_SIZE, VIA_PITCH, 100)
        self.supply_cuts(net, stub)

    # pad

    def draw_pad(self):
        draw = self.drawing
        x0, y0, x1, y1 = PAD_BOX
        for layer in PAD_METALS:
            draw.rect(layer, x0, y0, x1, y1)
        # The outer pad stripes lie beyond the pin, so Metal2 runs on to them.
        pads = [stripe for net, stripe in self.stripes if net == "PAD"]
        self.stripe("PAD", min(one.left for one in pads), y0, max(one.right for one in pads), y1)
        for layer in (VIA2, VIA3, VIA4):
            draw.cuts(layer, x0, y0, x1, y1, VIA_SIZE, VIA_PITCH, 300)
        draw.cuts(TOPVIA1, x0, y0, x1, y1, TOPVIA1_SIZE, TOPVIA1_PITCH // 2, 700)
        draw.cuts(TOPVIA2, x0, y0, x1, y1, TOPVIA2_SIZE, TOPVIA2_PITCH, 1_000)

    # input pair

    def draw_mn_in(self):
        """Mn_in: drains on Metal2 down to the pad, sources and gates to VSS."""
        draw = self.drawing
        stacks = mn_stacks()
        for x, mos in stacks:
            left, _ = draw_stack(draw, x, mos)
            self.gate_to_source(x, mos)
        x, first = stacks[0]
        top = stacks[-1][1].top
        left, right = active(x, first)
        for offset_low, offset_high, role in STRIPES:
            x0, x1 = left + offset_low, left + offset_high
            net = "VSS" if role == "S" else "PAD"
            self.stripe(net, x0, first.y if role == "S" else 0, x1, top)
            for _, mos in stacks:
                stripe_vias(draw, mos, net, x0, x1)
            if role == "S":
                self.supply_cuts(net, kdb.Region(kdb.Box(x0, first.y, x1, top)))
        self.thick_oxide(x - 800, first.y - 1_000, right + 1_200, top + 1_000)

    def draw_mp_in(self):
        """Mp_in: gates, sources and n-well on VDD_ESD, with Via2 from its source stripes up to
        the islands, and drains onto the DN pad stripe below."""
        draw = self.drawing
        stacks = mp_stacks()
        for x, mos in stacks:
            left, _ = draw_stack(draw, x, mos)
            self.gate_to_source(x, mos)
            for offset_low, offset_high, role in STRIPES:
                x0, x1 = left + offset_low, left + offset_high
                if role == "D":
                    self.stripe("PAD", x0, PAD_LINK[0], x1, TOP_LINK[1])
                    stripe_vias(draw, mos, "PAD", x0, x1)
                else:
                    self.stripe("VDD_ESD", x0, mos.y, x1, mos.top)
                    stripe_vias(draw, mos, "VDD_ESD", x0, x1)
                    self.supply_cuts("VDD_ESD", kdb.Region(kdb.Box(x0, mos.y, x1, mos.top)))
        (x, mos), (x2, mos2) = stacks
        first, last = active(x, mos)[0] + STRIPES[1][0], active(x2, mos2)[1]
        pad = (spine(COLUMNS[-2], "right")[0], spine(COLUMNS[-1], "left")[1])
        self.stripe("PAD", pad[0], PAD_SPINE_TOP - 1_000, pad[1], PAD_LINK[1])
        self.stripe("PAD", min(first, pad[0]), PAD_LINK[0], max(last, pad[1]), PAD_LINK[1])

        # PAD on to the second stage, from the drains' top ends
        self.stripe("PAD", active(x2, mos2)[0] + STRIPES[3][0], TOP_LINK[0], GIN_FEED[1], TOP_LINK[1])

        # n-well and thick oxide over the whole n+ ring
        ring_box = kdb.Box(*MP_GUARD).enlarged(GUARD, GUARD)
        draw.add(NWELL, kdb.Region(ring_box.enlarged(700, 700)))
        self.thick_oxide(*box_corners(ring_box.enlarged(300, 300)))

    def gate_to_source(self, x, mos, mirror=False):
        """Tie a stack's gate strap to its first source row."""
        low, high = strap(x, mos, mirror)
        left, right = active(x, mos, mirror)
        centre = mos.row_centre(0)
        self.drawing.rect(METAL1, low, mos.y, high, mos.top)
        if mirror:
            self.drawing.rect(METAL1, low, centre - 150, left, centre + 150)
        else:
            self.drawing.rect(METAL1, right, centre - 150, high, centre + 150)

    def thick_oxide(self, x0, y0, x1, y1):
        self.drawing.rect(THICKGATEOX, x0, y0, x1, y1)

    # guard rings

    def guard_ring(self, inner, p_type):
        """A ring of Activ, contacts and Metal1 just outside an inner box; p+ for a VSS ring."""
        x0, y0, x1, y1 = inner
        outer = kdb.Box(x0 - GUARD, y0 - GUARD, x1 + GUARD, y1 + GUARD)
        shape = kdb.Region(outer) - kdb.Region(kdb.Box(*inner))
        draw = self.drawing
        draw.add(ACTIV, shape)
        draw.add(METAL1, shape)
        if p_type:
            draw.add(PSD, kdb.Region(outer.enlarged(50, 50)) - kdb.Region(kdb.Box(*inner).enlarged(-50, -50)))
        for side in ((outer.left, y0, x0, y1), (x1, y0, outer.right, y1),
                     (outer.left, outer.bottom, outer.right, y0), (outer.left, y1, outer.right, outer.top)):
            draw.cuts(CONT, *side, CONT_SIZE, CONT_PITCH, 220)
        return outer

    def draw_guard_rings(self):
        draw = self.drawing

        # Mn_in's ring, tied to the DN column's VSS stripe beside it
        outer = self.guard_ring(MN_GUARD, True)
        x0 = spine(COLUMNS[-1], "right")[0]
        self.stripe("VSS", x0, MN_GUARD[1], outer.left + GUARD, MN_GUARD[3])
        draw.cuts(VIA1, outer.left, MN_GUARD[1], outer.left + GUARD, MN_GUARD[3], VIA_SIZE, VIA_PITCH, 100)
        self.supply_cuts("VSS", kdb.Region(kdb.Box(x0, MN_GUARD[1], outer.left + GUARD, MN_GUARD[3])))

        # Mp_in's ring, joined to the first tap
        outer = self.guard_ring(MP_GUARD, False)
        tap, mos = mp_stacks()[0]
        draw.rect(METAL1, MP_GUARD[0], mos.y, tap + 340, mos.top)

        # the ring of the second stage and the receiver, whose top side lies in the upper VSS band
        outer = self.guard_ring(RX_GUARD, True)
        top = kdb.Box(outer.left, RX_GUARD[3], outer.right, outer.top)
        stub = self.clear_of_stripes("VSS", top.enlarged(0, 300))
        draw.add(METAL2, stub)
        draw.cuts_in(VIA1, stub & kdb.Region(top), VIA_SIZE, VIA_PITCH, 100)
        self.supply_cuts("VSS", stub)

    # second stage and receiver

    def tap_to_vss(self, x, mos):
        """Via1 and Via2 from a tap spine into the upper VSS band."""
        box = kdb.Box(x - 300, mos.y - 300, x + 700, mos.top + 300)
        self.stripe("VSS", *box_corners(box))
        self.drawing.cuts(VIA1, x + 60, mos.y, x + 340, mos.top, VIA_SIZE, VIA1_PITCH, 45)
        self.supply_cuts("VSS", kdb.Region(box))

    def tap_to_vdd(self, x, mos, mirror):
        """A Metal2 feeder from a tap spine down into the VDD bus."""
        x0, x1 = (x - 700, x + 700) if mirror else (x - 300, x + 1_100)
        box = kdb.Box(x0, VDD_FEED_LOW, x1, mos.top + 300)
        self.stripe("VDD", *box_corners(box))
        self.drawing.cuts(VIA1, x + 60, mos.y, x + 340, mos.top, VIA_SIZE, VIA1_PITCH, 45)
        self.supply_cuts("VDD", kdb.Region(box))

    def draw_second_stage(self):
        draw = self.drawing
        segment = devices.rppd_segment(RPPD_LENGTH, RPPD_WIDTH)
        for layer, region in segment.items():
            draw.add(layer, region.moved(RPPD_X, RPPD_Y))
        low_head = (RPPD_Y - 430, RPPD_Y - 130)
        high_head = (RPPD_Y + RPPD_LENGTH + 130, RPPD_Y + RPPD_LENGTH + 430)

        # PAD from Mp_in's drains up into the lower head
        link = (RPPD_Y - 1_200, RPPD_Y - 50)
        self.stripe("PAD", GIN_FEED[0], TOP_LINK[0], GIN_FEED[1], link[1])
        self.stripe("PAD", GIN_FEED[0], link[0], RPPD_X + RPPD_WIDTH, link[1])
        draw.rect(METAL1, RPPD_X + 20, link[0], RPPD_X + RPPD_WIDTH - 20, low_head[1])
        draw.cuts(VIA1, RPPD_X + 20, link[0], RPPD_X + RPPD_WIDTH - 20, low_head[0], VIA_SIZE, VIA1_PITCH, 60)

        # gate-grounded nMOS, drain on GIN
        mos = gg_stack()
        left, right = draw_stack(draw, GG_TAP, mos)
        self.gate_to_source(GG_TAP, mos)
        self.tap_to_vss(GG_TAP, mos)
        x0, x1 = left + 600, left + 1_200
        self.stripe("GIN", x0, GIN_ROW[0] - 100, x1, mos.row_centre(1) + 250)
        stripe_vias(draw, mos, "GIN", x0, x1)
        draw.cuts(VIA1, x0, GIN_ROW[0], x1, GIN_ROW[1], VIA_SIZE, VIA1_PITCH, 100)
        self.thick_oxide(GG_TAP - 600, GG_Y - 700, right + 1_100, mos.top + 700)

        # upper clamp, its drain stripe up onto the nMOS's drain stripe
        upper = mu_stack()
        left, right = draw_stack(draw, MU_TAP, upper)
        self.gate_to_source(MU_TAP, upper)
        # The feeder runs down to the islands below the ring, wide enough that its island takes TopVia1.
        box = kdb.Box(MU_TAP - 1_300, MU_FEED_LOW, MU_TAP + 700, upper.top + 300)
        self.stripe("VDD_ESD", *box_corners(box))
        draw.cuts(VIA1, MU_TAP + 60, upper.y, MU_TAP + 340, upper.top, VIA_SIZE, VIA1_PITCH, 45)
        self.supply_cuts("VDD_ESD", kdb.Region(box))
        gin = (left + 600, left + 1_200)
        self.stripe("GIN", gin[0], upper.row_centre(1) - 250, gin[1], GIN_ROW[1])
        stripe_vias(draw, upper, "GIN", *gin)
        draw.add(NWELL, kdb.Region(kdb.Box(MU_TAP - 620, upper.y - 620, strap(MU_TAP, upper)[1] + 700,
                                           upper.top + 620)))
        self.thick_oxide(MU_TAP - 800, upper.y - 1_000, strap(MU_TAP, upper)[1] + 900, upper.top + 1_000)

        # GIN from the upper head along Metal1 to the first inverter's gates
        tap, mirror, first = receiver_stacks()["p1"]
        draw.rect(METAL1, RPPD_X + 20, high_head[0], RPPD_X + 1_000, GIN_ROW[1])
        draw.rect(METAL1, strap(tap, first, mirror)[0], GIN_ROW[0], x1, GIN_ROW[1])

        # Name GIN, so that the stress benches can read the receiver's gates on the extracted netlist.
        draw.label(text_of(METAL2), "GIN", (x0 + x1) // 2, (GIN_ROW[0] + GIN_ROW[1]) // 2)

    def draw_receiver(self):
        draw = self.drawing
        stacks = receiver_stacks()
        for name, (x, mirror, mos) in stacks.items():
            draw_stack(draw, x, mos, mirror)
            if mos.kind == "nmos":
                self.tap_to_vss(x, mos)
            else:
                self.tap_to_vdd(x, mos, mirror)

        # one gate strap for each inverter
        for inverter in ("1", "2"):
            x, mirror, mos = stacks["n" + inverter]
            low, high = strap(x, mos, mirror)
            draw.rect(METAL1, low, RX_P_Y, high, mos.top)

        # YN: drains of the first inverter to the second's gates
        x, mirror, mos = stacks["n1"]
        left, _ = active(x, mos, mirror)
        yn = (left + 500, left + 1_100)
        self.stripe("YN", yn[0], RX_P_Y + 700, yn[1], mos.row_centre(1) + 250)
        for name in ("p1", "n1"):
            stripe_vias(draw, stacks[name][2], "YN", *yn)
        draw.label(text_of(METAL2), "YN", (yn[0] + yn[1]) // 2, RX_P_Y + 800)
        x, mirror, mos = stacks["n2"]
        low, high = strap(x, mos, mirror)
        self.stripe("YN", low - 50, YN_ROW[0], yn[1], YN_ROW[1])
        draw.cuts(VIA1, low, YN_ROW[0], high, YN_ROW[1], VIA_SIZE, VIA1_PITCH, 55)

        # Y: drains of the second inverter up to the core edge
        self.stripe("Y", Y_WIRE[0], RX_P_Y + 700, Y_WIRE[1], HEIGHT)
        for name in ("p2", "n2"):
            stripe_vias(draw, stacks[name][2], "Y", *Y_WIRE)

        # n-well on VDD under both pMOS, and one thick-oxide field
        p2_tap, _, p2 = stacks["p2"]
        p1_tap = stacks["p1"][0]
        draw.add(NWELL, kdb.Region(kdb.Box(p2_tap - 620, RX_P_Y - 620, p1_tap + 1_020, p2.top + 620)))
        self.thick_oxide(p2_tap - 800, RX_P_Y - 1_000, p1_tap + 1_200, stacks["n2"][2].top + 1_000)

    # pins

    def draw_pins(self):
        draw = self.drawing
        x0, y0, x1, y1 = PAD_PIN
        for layer in PAD_METALS:
            draw.rect(pin_of(layer), x0, y0, x1, y1)
            for x in label_places():
                draw.label(text_of(layer), "PAD", x, LABEL_Y)
        draw.rect(pin_of(METAL2), Y_WIRE[0], Y_PIN_LOW, Y_WIRE[1], HEIGHT)
        draw.label(text_of(METAL2), "Y", (Y_WIRE[0] + Y_WIRE[1]) // 2, HEIGHT - 1_000)
        self.pins = {"PAD": [(layer, kdb.Region(kdb.Box(*PAD_PIN))) for layer in PAD_METALS],
                     "Y": [(METAL2, kdb.Region(kdb.Box(Y_WIRE[0], Y_PIN_LOW, Y_WIRE[1], HEIGHT)))]}


def label_places():
    """x of PAD's labels along the bond pad's edge, a pitch apart and half a pitch in from its ends."""
    return list(range(PAD_PIN[0] + LABEL_PITCH // 2, PAD_PIN[2], LABEL_PITCH))


def drawn_sizes():
    """{(kind, length, gate, {source, drain}): total width in nm} of every MOS that the generator draws."""
    stacks = [(mos, "VSS") for _, mos in mn_stacks()] + [(mos, "VDD_ESD") for _, mos in mp_stacks()]
    stacks.append((gg_stack(), "VSS"))
    stacks.append((mu_stack(), "VDD_ESD"))
    gates = {"YN": "GIN", "Y": "YN"}
    stacks += [(mos, gates[mos.drain]) for _, _, mos in receiver_stacks().values()]
    sizes = {}
    for mos, gate in stacks:
        key = (mos.kind, mos.length, gate, frozenset((mos.source, mos.drain)))
        sizes[key] = sizes.get(key, 0) + mos.fingers * mos.width
    return sizes


# nets on the kit's ports VDD, PAD and VSS of each diode model, and its group in the network
DIODE_NETS = {"diodevdd_4kv": ("VDD_ESD", "PAD", "VSS"), "diodevss_4kv": ("VDD", "PAD", "VSS"),
              "diodevdd_2kv": ("VDD_ESD", "VDD", "VSS")}
DIODE_GROUPS = {"diodevdd_4kv": "d3", "diodevss_4kv": "dn", "diodevdd_2kv": "d1"}


def drawn_diodes():
    """{(model, nets on the kit's ports VDD, PAD and VSS): count} of the ESD diodes."""
    counts = {}
    for column in COLUMNS + [D1]:
        key = (column.model, DIODE_NETS[column.model])
        counts[key] = counts.get(key, 0) + max(len(column.rows), 1)
    return counts


def network(pad):
    """The lumped resistance of PAD, VDD_ESD, VSS and VDD in a drawn pad block.

    PAD is joined along the pad edge where the bond pad meets it, on every metal of the strip,
    and each metal of the strip beside that is a ladder of its own over the Metal2. Where Metal1
    lies under a stripe with a Via1 array, the two count in parallel. The diodes meet their
    spines at their centres, and each stack of Mn_in and Mp_in meets its Metal2 every SEGMENT
    fingers.
    """
    net = wires.Network(pad.name, ("PAD", "Y", "VDD", "VDD_ESD", "VSS"))
    counter = wiring.cuts(pad.drawing)
    buses = wiring.Buses(net, counter, WIDTH, pad.ring.island_areas)
    strip = kdb.Box(*PAD_BOX)
    pieces = {name: wires.Pieces(net, name, [box for one, box in pad.stripes if one == name]
                                 + ([strip] if name == "PAD" else []), wiring.PIECE,
                                 kdb.Box(*PAD_PIN) if name == "PAD" else None,
                                 [box for one, box in pad.doubled if one == name],
                                 (BOND_PAD + (PAD_BOX[0], PAD_BOX[2]), (PAD_BOX[3],)) if name == "PAD"
                                 else ((), ()))
              for name in ("PAD", "VDD_ESD", "VSS", "VDD")}
    wiring.strip_ladder(net, counter, pieces["PAD"], strip, BOND_PAD)
    for name in ("VDD_ESD", "VSS", "VDD"):
        buses.feed(pieces[name])

    # diodes
    for column in COLUMNS + [D1]:
        rows = [ROWS[row] for row in column.rows] or [column.y]
        for y in rows:
            middle = y + devices.ESD_HEIGHT // 2
            nodes = {}
            for side in ("left", "right"):
                name = getattr(column, side)
                x0, x1 = spine(column, side)
                nodes[name] = pieces[name].at((x0 + x1) // 2, min(middle, pieces_top(pad, name, x0, x1) - 500))
            net.site(DIODE_GROUPS[column.model], column.model, DIODE_NETS[column.model], 1, nodes)

    # Mn_in, with sources and drains on stripes over the fingers
    for x, mos in mn_stacks():
        left, right = active(x, mos)
        wiring.stack_sites(net, counter, pieces, "mn_in", "sg13_hv_nmos", x, mos, left, right, "VSS")

    # Mp_in, with sources and drains on stripes over the fingers
    for x, mos in mp_stacks():
        left, right = active(x, mos)
        wiring.stack_sites(net, counter, pieces, "mp_in", "sg13_hv_pmos", x, mos, left, right, "VDD_ESD")
    return net.close()


def pieces_top(pad, name, x0, x1):
    """Top of the Metal2 of a net over an x span."""
    return max(box.top for one, box in pad.stripes if one == name and box.left <= (x0 + x1) // 2 <= box.right)
