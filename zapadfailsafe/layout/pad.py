"""Input pad block iosafe_in."""

from dataclasses import dataclass

import klayout.db as kdb

from .. import network as wires
from . import devices, ring, wiring
from .drawing import Drawing
from .layers import (METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, THICKGATEOX, TOPMETAL1, TOPMETAL2,
                     TOPVIA1, TOPVIA2, VIA1, VIA2, VIA3, VIA4, pin_of, text_of)
from .ring import TOPVIA1_PITCH, TOPVIA1_SIZE, TOPVIA2_PITCH, TOPVIA2_SIZE, VIA_PITCH, VIA_SIZE
from .stack import STRIPES, VIA1_PITCH, Mos, active, draw_stack, strap, stripe_vias

# All lengths are in nm.
WIDTH = 80_000
HEIGHT = ring.HEIGHT

# PAD at the pad edge, on Metal2 and up as in the kit's I/O cells
PAD_BOX = (5_000, 0, 75_000, 3_000)
PAD_METALS = [METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2]

# Y leaves at the core edge on Metal2
Y_WIRE = (51_000, 51_800)
Y_PIN_LOW = 140_000

# ESD diodes in five columns of rows abutted in y, 37.05 um apart. Neighbouring columns share
# the Metal2 stripe along their spines where the nets agree, so a column may be mirrored. Where
# two anode spines share a stripe, the columns stand 0.68 um apart, so that the wider stripe
# keeps its Metal2 space from the cathode frames beside it.
ROWS = [3_500, 40_550, 77_600]
DIODE_TOP = ROWS[-1] + devices.ESD_HEIGHT
RING_SIDE = 1_350
SPACE = 300                 # Metal2 space kept from a stripe of another net


@dataclass(frozen=True)
class Column:
    x: int                  # left edge of the rings
    model: str
    rows: tuple             # indices into ROWS
    mirror: bool
    left: str               # net of the spine on the left, and on the right
    right: str
    y: int = 0              # bottom of a single diode, in place of rows


# D3 in the first three columns, DN in the last two, and D1 above the third
COLUMNS = [
    Column(2_550, "diodevdd_4kv", (0, 1, 2), False, "PAD", "VDD_ESD"),
    Column(17_370, "diodevdd_4kv", (0, 1, 2), True, "VDD_ESD", "PAD"),
    Column(32_370, "diodevdd_4kv", (0, 1), False, "PAD", "VDD_ESD"),
    Column(49_290, "diodevss_4kv", (1, 2), True, "VSS", "PAD"),
    Column(64_290, "diodevss_4kv", (1, 2), False, "PAD", "VSS"),
]
D1 = Column(36_970, "diodevdd_2kv", (), False, "VDD", "VDD_ESD", y=78_200)

# spines of the combs as drawn: the anode or cathode comb on the left, the frame on the right
SPINES = {
    "diodevdd_4kv": ((-2_300, 1_305), (11_860, 15_505)),
    "diodevss_4kv": ((-2_310, 1_295), (11_820, 15_460)),
    "diodevdd_2kv": ((-2_120, 1_480), (7_340, 10_940)),
}
RING_WIDTH = {"diodevdd_4kv": 14_320, "diodevss_4kv": 14_320, "diodevdd_2kv": 9_720}

# input pair: Mn_in under the DN columns, Mp_in above the D3 columns
MN_Y = 5_000
MN_TAPS = [48_700, 66_300]
MN_FINGERS = [25, 24]
MP_Y = 116_600
MP_TAPS = [20_300, 32_600]
MP_FINGERS = [25, 24]
PAD_LINK = (112_000, 114_000)       # Mp_in's drains onto the pad stripe

# second stage, right of the DN pad stripe
RPPD_X, RPPD_Y = 67_000, 121_000
RPPD_LENGTH, RPPD_WIDTH = 1_300, 2_000
GG_TAP, GG_Y = 70_500, 127_000

# receiver: the second inverter beside its taps on the left, the first mirrored on the right
RX_P_Y, RX_N_Y = 119_500, 127_000
GIN_ROW = (125_300, 125_900)        # Metal1 from the resistor to the first inverter's gates
YN_ROW = (124_000, 124_600)         # Metal2 from the first inverter to the second's gates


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
        "p2": (48_600, False, Mos("pmos", 500, 2, RX_P_Y, "VDD", "Y", 4_000)),
        "n2": (48_600, False, Mos("nmos", 600, 1, RX_N_Y, "VSS", "Y", 4_000)),
        "p1": (60_600, True, Mos("pmos", 500, 1, RX_P_Y, "VDD", "YN", 4_000)),
        "n1": (58_600, True, Mos("nmos", 600, 1, RX_N_Y, "VSS", "YN", 2_000)),
    }


def gg_stack():
    return Mos("nmos", 600, 2, GG_Y, "VSS", "GIN", 4_000)


def mn_stacks():
    """[(tap x, Mos)] of Mn_in's two columns."""
    return [(x, Mos("nmos", 600, count, MN_Y, "VSS", "PAD")) for x, count in zip(MN_TAPS, MN_FINGERS)]


def mp_stacks():
    """[(tap x, Mos)] of Mp_in's two columns."""
    return [(x, Mos("pmos", 500, count, MP_Y, "VDD_ESD", "PAD")) for x, count in zip(MP_TAPS, MP_FINGERS)]


class InputPad:
    def __init__(self, name="iosafe_in"):
        self.name = name
        self.drawing = Drawing()
        self.ring = ring.Ring(self.drawing, WIDTH)
        self.stripes = []       # (net, Box) of every Metal2 piece but the ring ties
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
        self.drawing.rect(METAL1, low, ROWS[2] - RING_SIDE, high, D1.y + RING_SIDE)

    def stripe(self, net, x0, y0, x1, y1):
        """A piece of Metal2 on a net; the ring ties keep clear of the other nets' pieces."""
        self.drawing.rect(METAL2, x0, y0, x1, y1)
        self.stripes.append((net, kdb.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))

    def draw_spines(self):
        """Metal2 stripes along the spines: PAD down to the pad, the others into their buses."""
        for column in COLUMNS + [D1]:
            bottom, top = span_y(column)
            for side in ("left", "right"):
                net = getattr(column, side)
                x0, x1 = spine(column, side)
                # D1's anode stripe stops short of the link that carries Mp_in's drains across it.
                # The VSS stripe at the right edge runs on into the upper VSS band, so that
                # the two bands are joined inside the block.
                end = min(top, PAD_LINK[0] - 2_000) if net == "VDD" else top
                if net == "VSS" and column is COLUMNS[-1]:
                    end = ring.VSS_BANDS[1][1] - 500
                self.stripe(net, x0, 0 if net == "PAD" else bottom, x1, end)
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
            for offset_low, offset_high, role in STRIPES:
                x0, x1 = left + offset_low, left + offset_high
                net = "VSS" if role == "S" else "PAD"
                self.stripe(net, x0, mos.y if role == "S" else 0, x1, mos.top)
                stripe_vias(draw, mos, net, x0, x1)
                if role == "S":
                    self.supply_cuts(net, kdb.Region(kdb.Box(x0, mos.y, x1, mos.top)))
        top = max(mos.top for _, mos in stacks)
        last, mos = stacks[-1]
        self.thick_oxide(stacks[0][0] - 800, MN_Y - 1_000, active(last, mos)[1] + 1_200, top + 1_000)

    def draw_mp_in(self):
        """Mp_in: gates, sources and n-well on VDD_ESD, between the two D3 cathode stripes."""
        draw = self.drawing
        stacks = mp_stacks()
        for x, mos in stacks:
            left, _ = draw_stack(draw, x, mos)

            # drains down to the link onto the pad stripe
            for offset_low, offset_high, role in STRIPES:
                if role == "D":
                    x0, x1 = left + offset_low, left + offset_high
                    self.stripe("PAD", x0, PAD_LINK[0], x1, mos.top)
                    stripe_vias(draw, mos, "PAD", x0, x1)
        (x, mos), (x2, mos2) = stacks
        self.stripe("PAD", active(x, mos)[0] + STRIPES[1][0], PAD_LINK[0], active(x2, mos2)[1], PAD_LINK[1])

        # first tap onto the VDD_ESD stripe on its left, first strap onto the second tap
        esd = spine(COLUMNS[0], "right")
        self.stripe("VDD_ESD", esd[0], DIODE_TOP - 1_000, esd[1], MP_Y)
        self.stripe("VDD_ESD", esd[0], MP_Y - 200, x + 700, mos.top + 200)
        draw.cuts(VIA1, x + 60, mos.y, x + 340, mos.top, VIA_SIZE, VIA1_PITCH, 45)
        draw.rect(METAL1, strap(x, mos)[0], mos.y, x2 + 340, mos.top)

        # last strap onto the VDD_ESD stripe on its right
        low, high = strap(x2, mos2)
        esd = spine(D1, "right")
        self.stripe("VDD_ESD", esd[0], D1.y + devices.ESD_HEIGHT - 1_000, esd[1], MP_Y)
        self.stripe("VDD_ESD", low - 10, MP_Y - 200, esd[1], mos2.top + 200)
        draw.rect(METAL1, low, mos2.y, high, mos2.top)
        draw.cuts(VIA1, low, mos2.y, high, mos2.top, VIA_SIZE, VIA1_PITCH, 55)

        draw.add(NWELL, kdb.Region(kdb.Box(x - 620, MP_Y - 620, active(x2, mos2)[1] + 620, mos.top + 620)))
        self.thick_oxide(x - 800, MP_Y - 600, high + 400, mos.top + 600)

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

    # second stage and receiver

    def tap_to_vss(self, x, mos):
        """Via1 and Via2 from a tap spine into the upper VSS band."""
        box = kdb.Box(x - 300, mos.y - 300, x + 700, mos.top + 300)
        self.stripe("VSS", *box_corners(box))
        self.drawing.cuts(VIA1, x + 60, mos.y, x + 340, mos.top, VIA_SIZE, VIA1_PITCH, 45)
        self.supply_cuts("VSS", kdb.Region(box))

    def tap_to_vdd(self, x, mos, mirror):
        """A Metal2 feeder from a tap spine down into the VDD bus, wide enough to meet the ring tie below."""
        x0, x1 = (x - 700, x + 700) if mirror else (x - 300, x + 1_100)
        box = kdb.Box(x0, DIODE_TOP + 600, x1, mos.top + 300)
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

        # PAD from the shared pad stripe of the DN columns into the lower head
        pad_stripe = (spine(COLUMNS[4], "left")[0], spine(COLUMNS[3], "right")[1])
        link = (RPPD_Y - 1_200, RPPD_Y - 50)
        self.stripe("PAD", pad_stripe[0], DIODE_TOP - 1_000, pad_stripe[1], link[1])
        self.stripe("PAD", pad_stripe[0], link[0], RPPD_X + RPPD_WIDTH, link[1])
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

        # GIN from the upper head along Metal1 to the first inverter's gates
        tap, mirror, first = receiver_stacks()["p1"]
        draw.rect(METAL1, RPPD_X + 20, high_head[0], RPPD_X + 1_000, GIN_ROW[1])
        draw.rect(METAL1, strap(tap, first, mirror)[0], GIN_ROW[0], x1, GIN_ROW[1])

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
        x0, y0, x1, y1 = PAD_BOX
        for layer in PAD_METALS:
            draw.rect(pin_of(layer), x0, y0, x1, y1)
            draw.label(text_of(layer), "PAD", (x0 + x1) // 2, (y0 + y1) // 2)
        draw.rect(pin_of(METAL2), Y_WIRE[0], Y_PIN_LOW, Y_WIRE[1], HEIGHT)
        draw.label(text_of(METAL2), "Y", (Y_WIRE[0] + Y_WIRE[1]) // 2, HEIGHT - 1_000)
        self.pins = {"PAD": [(layer, kdb.Region(kdb.Box(*PAD_BOX))) for layer in PAD_METALS],
                     "Y": [(METAL2, kdb.Region(kdb.Box(Y_WIRE[0], Y_PIN_LOW, Y_WIRE[1], HEIGHT)))]}


def drawn_sizes():
    """{(kind, length, gate, {source, drain}): total width in nm} of every MOS that the generator draws."""
    stacks = [(mos, "VSS") for _, mos in mn_stacks()] + [(mos, "VDD_ESD") for _, mos in mp_stacks()]
    stacks.append((gg_stack(), "VSS"))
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

    PAD is joined where the pad strip carries every metal, which the bond pad above covers.
    The diodes meet their spines at their centres, and each stack of Mn_in and Mp_in meets its
    Metal2 every SEGMENT fingers.
    """
    net = wires.Network(pad.name, ("PAD", "Y", "VDD", "VDD_ESD", "VSS"))
    counter = wiring.cuts(pad.drawing)
    buses = wiring.Buses(net, counter, WIDTH, pad.ring.island_areas)
    port = kdb.Box(*PAD_BOX)
    pieces = {name: wires.Pieces(net, name, [box for one, box in pad.stripes if one == name]
                                 + ([port] if name == "PAD" else []), wiring.PIECE,
                                 port if name == "PAD" else None)
              for name in ("PAD", "VDD_ESD", "VSS", "VDD")}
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

    # Mp_in, whose sources reach VDD_ESD through the first tap and the last gate strap
    (x, mos), (x2, mos2) = mp_stacks()
    for tap, stack, feed in ((x, mos, (x + 60, x + 340)), (x2, mos2, strap(x2, mos2))):
        left, right = active(tap, stack)
        attach = {"VDD_ESD": ((feed[0] + feed[1]) // 2, feed)}
        wiring.stack_sites(net, counter, pieces, "mp_in", "sg13_hv_pmos", tap, stack, left, right, "VDD_ESD",
                           attach)
    return net.close()


def pieces_top(pad, name, x0, x1):
    """Top of the Metal2 of a net over an x span."""
    return max(box.top for one, box in pad.stripes if one == name and box.left <= (x0 + x1) // 2 <= box.right)
