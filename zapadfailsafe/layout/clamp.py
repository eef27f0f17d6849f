"""RC-triggered rail clamp."""

from dataclasses import dataclass

import klayout.db as kdb

from .. import network as wires
from . import devices, ring, wiring
from .stack import BAR, BAR_GAP, FINGER, STRAP, STRIPES, TAP, TAP_GAP, VIA1_PITCH, Mos, draw_stack, stripe_vias
from .drawing import Drawing, span
from .layers import METAL1, METAL2, NWELL, THICKGATEOX, VIA1, VIA2, text_of
from .ring import VIA_PITCH, VIA_SIZE, VSS_BANDS, VSS_WINDOWS

# All lengths are in nm.
WIDTH = 240_000
HEIGHT = ring.HEIGHT

# device columns, all between the two local buses
DEVICE_Y = 9_000
DEVICE_TOP = 134_000
SLOT_X0 = 6_000
SLOT_PITCH = 12_300

# local buses on Metal2
BOTTOM_BUS = (4_000, 8_000)
TOP_BUS = (135_000, 138_000)

# VSS straps on Metal2, which join the two VSS bands inside the cell. In clamp_vdd the return
# bank's VSS stripes stand in for the right-hand strap.
VSS_STRAPS = [(1_000, 5_000), (WIDTH - 5_000, WIDTH - 1_000)]


# rppd ladder, an even count so that the RC end comes out at the top
RPPD_SEGMENTS = 12
RPPD_LENGTH = 24_000
RPPD_WIDTH = 500
RPPD_PITCH = 1_500
RPPD_Y = 85_000

# gate pull-down, an odd count of rppd bars under the ladder: GATE at the bottom, VSS at the top
PULLDOWN_SEGMENTS = 3
PULLDOWN_LENGTH = 46_000
PULLDOWN_Y = 10_000

# return bank of clamp_vdd: diodevss_4kv in columns right of the ladder, rows abutted. Each
# diode's PAD comb (cathode, on VDD) has its spine on the left and its VSS comb on the right,
# and both spines run on as Metal2 stripes to the buses.
BANK_COLUMNS = 6
BANK_ROWS = 3
BANK_PITCH = 18_400
BANK_X0 = 131_400
BANK_Y0 = 14_000
BANK_VDD_STRIPE = (-2_310, 1_295)
BANK_VSS_STRIPE = (11_820, 15_460)


@dataclass(frozen=True)
class Slot:
    """One column of devices beside a tap spine, gates tied by a poly bar on the right."""
    devices: tuple
    gate: str
    gate_end: str           # bus that the gate strap reaches: "top" or "bottom"
    drain_end: str = ""     # bus that the drain stripes reach, if any


@dataclass(frozen=True)
class SchematicMos:
    model: str
    drain: str
    gate: str
    source: str
    w_um: float
    l_um: float
    ng: int


def schematic_sizes(path):
    """Every MOS in a schematic, for the floorplan test."""
    found = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x") or len(words) < 6:
            continue
        if "mos" not in words[5]:
            continue
        values = dict(word.split("=") for word in words[6:] if "=" in word)
        found.append(SchematicMos(words[5], *words[1:4], float(values["w"].rstrip("u")),
                                  float(values["l"].rstrip("u")), int(values.get("ng", 1))))
    return found


def fingers(length, y=DEVICE_Y):
    """As many fingers of this length as fit between y and the top of the columns."""
    return (DEVICE_TOP - y - 300) // (length + 380)


def floorplan(rail):
    """The columns, left to right: BigFET, the trigger inverter, the RC capacitor and the gate coupling capacitor.

    clamp_esdbus has ten BigFET columns and four coupling columns. clamp_vdd has five BigFET
    columns and no coupling capacitor, to leave room for the return bank.
    """
    big = Slot((Mos("nmos", 600, fingers(600), DEVICE_Y, "VSS", rail),), "GATE", "bottom")
    inverter = Slot((Mos("nmos", 600, 10, DEVICE_Y, "VSS", "GATE"),
                     Mos("pmos", 500, fingers(500, 21_000), 21_000, rail, "GATE")), "RC", "top", "bottom")
    capacitor = Slot((Mos("nmos", 5_000, fingers(5_000), DEVICE_Y, "VSS", "VSS"),), "RC", "top")
    coupling = Slot((Mos("pmos", 5_000, fingers(5_000), DEVICE_Y, rail, rail),), "GATE", "bottom")
    if rail == "VDD_ESD":
        return [big] * 10 + [inverter] + [capacitor] * 2 + [coupling] * 4
    return [big] * 5 + [inverter] + [capacitor] * 2


def drawn_sizes(rail):
    """{(kind, length, gate, {source, drain}): total width in nm} of every MOS in the floorplan."""
    sizes = {}
    for slot in floorplan(rail):
        for mos in slot.devices:
            key = (mos.kind, mos.length, slot.gate, frozenset((mos.source, mos.drain)))
            sizes[key] = sizes.get(key, 0) + mos.fingers * mos.width
    return sizes


def slot_x(index):
    return SLOT_X0 + index * SLOT_PITCH


def active_x(index):
    left = slot_x(index) + TAP + TAP_GAP
    return left, left + FINGER


class Clamp:
    def __init__(self, name, rail):
        if rail not in ("VDD", "VDD_ESD"):
            raise ValueError(f"a clamp's rail is VDD or VDD_ESD, not {rail!r}")
        self.name = name
        self.rail = rail
        self.drawing = Drawing()
        self.ring = ring.Ring(self.drawing, WIDTH)
        self.slots = floorplan(rail)
        self.bank = rail == "VDD"
        self.stripes = []       # (net, Box) of the Metal2 on VSS and the rail

    @property
    def island_areas(self):
        return self.ring.island_areas

    @property
    def buses(self):
        return self.ring.buses

    def draw(self):
        for index, slot in enumerate(self.slots):
            self.draw_slot(index, slot)
        self.draw_ladder(len(self.slots))
        self.draw_pulldown(len(self.slots))
        if self.bank:
            self.draw_bank()
        self.draw_local_buses()
        self.draw_wells()
        self.draw_supply_buses()
        self.ring.draw_labels()
        return self.drawing

    # devices

    def draw_slot(self, index, slot):
        draw = self.drawing
        left, right = active_x(index)
        strap_left, strap_right = right + STRAP[0], right + STRAP[1]
        for mos in slot.devices:
            draw_stack(draw, slot_x(index), mos)

        # gate strap to its bus
        low = min(mos.y for mos in slot.devices)
        high = max(mos.top for mos in slot.devices)
        bus = TOP_BUS if slot.gate_end == "top" else BOTTOM_BUS
        draw.rect(METAL1, strap_left, min(low, bus[0]), strap_right, max(high, bus[1]))
        draw.cuts(VIA1, strap_left, bus[0], strap_right, bus[1], VIA_SIZE, VIA_PITCH, 55)

        # Metal2 stripes over the fingers
        for mos in slot.devices:
            for offset_low, offset_high, role in STRIPES:
                net = mos.source if role == "S" else mos.drain
                x0, x1 = left + offset_low, left + offset_high
                if role == "D" and slot.drain_end:
                    continue
                draw.rect(METAL2, x0, mos.y, x1, mos.top)
                self.record(net, x0, mos.y, x1, mos.top)
                stripe_vias(self.drawing, mos, net, x0, x1)
                self.supply_cuts(net, x0, mos.y, x1, mos.top)

        # drain stripes run on to their bus
        if slot.drain_end:
            bus = TOP_BUS if slot.drain_end == "top" else BOTTOM_BUS
            for offset_low, offset_high, role in STRIPES:
                if role != "D":
                    continue
                x0, x1 = left + offset_low, left + offset_high
                draw.rect(METAL2, x0, min(low, bus[0]), x1, max(high, bus[1]))
                for mos in slot.devices:
                    stripe_vias(self.drawing, mos, mos.drain, x0, x1)

    def record(self, net, x0, y0, x1, y1):
        if net in ("VSS", self.rail):
            self.stripes.append((net, kdb.Box(x0, y0, x1, y1)))

    def supply_cuts(self, net, x0, y0, x1, y1):
        """Via2 up to the bus of a supply: VSS, or the rail that this clamp clamps."""
        if net in ("VSS", self.rail):
            self.ring.supply_cuts(net, x0, y0, x1, y1)

    def draw_bars(self, index, y, length, count, first_link):
        """rppd bars of one length in series from left to right, linked alternately at first_link
        ("low" or "high") and the other end. Returns the bars' x and both heads' Metal1 spans in y."""
        segment = devices.rppd_segment(length, RPPD_WIDTH)
        first = slot_x(index) + 600
        bars = [first + n * RPPD_PITCH for n in range(count)]
        for x in bars:
            for layer, region in segment.items():
                self.drawing.add(layer, region.moved(x, y))

        # links between bars
        heads = {"low": (y - 430, y - 130), "high": (y + length + 130, y + length + 430)}
        other = "high" if first_link == "low" else "low"
        for n in range(count - 1):
            ends = heads[first_link if n % 2 == 0 else other]
            self.drawing.rect(METAL1, bars[n] + 20, ends[0], bars[n + 1] + 480, ends[1])
        return bars, heads["low"], heads["high"]

    def draw_supply_end(self, x, high, net):
        """A bar's top head tied up through Via1 and Via2 to the bus of its supply."""
        draw = self.drawing
        pad_low, pad_high = high[1] + 570, high[1] + 2_570
        draw.rect(METAL1, x + 20, high[0], x + 480, pad_high)
        draw.rect(METAL1, x - 300, pad_low, x + 3_000, pad_high)
        draw.rect(METAL2, x - 300, pad_low, x + 3_000, pad_high)
        draw.cuts(VIA1, x - 300, pad_low, x + 3_000, pad_high, VIA_SIZE, VIA_PITCH, 100)
        self.supply_cuts(net, x - 300, pad_low, x + 3_000, pad_high)
        return pad_low, pad_high

    def draw_ladder(self, index):
        """rppd segments in series, both ends at the top: the rail on the left, RC on the right."""
        draw = self.drawing
        bars, _, high = self.draw_bars(index, RPPD_Y, RPPD_LENGTH, RPPD_SEGMENTS, "low")
        pad_low, pad_high = self.draw_supply_end(bars[0], high, self.rail)

        # RC end, up to the top bus
        draw.rect(METAL1, bars[-1] + 20, high[0], bars[-1] + 480, pad_high)
        draw.rect(METAL1, bars[-1] - 200, pad_low, bars[-1] + 700, pad_high)
        draw.rect(METAL2, bars[-1] - 200, pad_low, bars[-1] + 700, TOP_BUS[1])
        draw.cuts(VIA1, bars[-1] - 200, pad_low, bars[-1] + 700, pad_high, VIA_SIZE, VIA_PITCH, 100)
        self.ladder_right = bars[-1] + 700

    def draw_pulldown(self, index):
        """rppd bars in series from GATE on the bottom bus to VSS, under the ladder's first bars."""
        draw = self.drawing
        bars, low, high = self.draw_bars(index, PULLDOWN_Y, PULLDOWN_LENGTH, PULLDOWN_SEGMENTS, "high")

        # GATE end, down to the bus
        x = bars[0]
        draw.rect(METAL1, x + 20, BOTTOM_BUS[0], x + 480, low[1])
        draw.cuts(VIA1, x + 20, BOTTOM_BUS[0], x + 480, BOTTOM_BUS[1], VIA_SIZE, VIA_PITCH, 100)
        self.pulldown_span = (x - 300, x + 780)

        # VSS end, up through Via2 into the lower VSS band
        self.draw_supply_end(bars[-1], high, "VSS")

    def draw_bank(self):
        """The return bank: diodevss_4kv with cathodes and rings on VDD, anodes on VSS."""
        draw = self.drawing
        diode = devices.esd_diode("diodevss_4kv")
        ring = devices.esd_ring(diode)
        low, high = DEVICE_Y, DEVICE_TOP
        for column in range(BANK_COLUMNS):
            x = BANK_X0 + column * BANK_PITCH
            for row in range(BANK_ROWS):
                y = BANK_Y0 + row * devices.ESD_HEIGHT
                for layer, region in diode.items():
                    draw.add(layer, region.moved(x, y))

                # Tie the ring's left side to the VDD stripe above it.
                left, right = ring[0], min(ring[1], BANK_VDD_STRIPE[1])
                draw.cuts(VIA1, x + left, y + 500, x + right, y + devices.ESD_HEIGHT - 500,
                          VIA_SIZE, VIA1_PITCH, 100)

            # stripes along the spines, with Via2 into the buses
            for (offset_low, offset_high), net in ((BANK_VDD_STRIPE, "VDD"), (BANK_VSS_STRIPE, "VSS")):
                x0, x1 = x + offset_low, x + offset_high
                draw.rect(METAL2, x0, low, x1, high)
                self.record(net, x0, low, x1, high)
                self.supply_cuts(net, x0, low, x1, high)

    def draw_local_buses(self):
        """Metal2 buses at both ends of the columns; each joins the slots that share its net."""
        ends = {}
        for index, slot in enumerate(self.slots):
            left, right = active_x(index)
            stripes = left, right
            strap = left, right + STRAP[1]
            ends.setdefault((slot.gate, slot.gate_end), []).append(strap)
            if slot.drain_end:
                ends.setdefault((slot.devices[0].drain, slot.drain_end), []).append(stripes)
        ends[("RC", "top")].append((active_x(len(self.slots))[0], self.ladder_right))
        ends[("GATE", "bottom")].append(self.pulldown_span)
        for (net, end), pieces in ends.items():
            bus = TOP_BUS if end == "top" else BOTTOM_BUS
            x0 = min(piece[0] for piece in pieces)
            x1 = max(piece[1] for piece in pieces)
            self.drawing.rect(METAL2, x0, bus[0], x1, bus[1])
            self.drawing.label(text_of(METAL2), net, (x0 + x1) // 2, (bus[0] + bus[1]) // 2)

    def draw_wells(self):
        draw = self.drawing
        wells = kdb.Region()
        lowest, highest = HEIGHT, 0
        for index, slot in enumerate(self.slots):
            x = slot_x(index)
            _, right = active_x(index)
            for mos in slot.devices:
                lowest, highest = min(lowest, mos.y), max(highest, mos.top)
                if mos.kind == "pmos":
                    wells.insert(kdb.Box(x - 620, mos.y - 620, right + 620, mos.top + 620))
        # Close the gaps between neighbouring wells, which are narrower than NW.b allows.
        draw.add(NWELL, wells.sized(400).sized(-400))

        # One thick-oxide field over all MOS columns, short of the rppd ladder.
        _, last = active_x(len(self.slots) - 1)
        draw.rect(THICKGATEOX, slot_x(0) - 800, lowest - 1_000, last + BAR_GAP + BAR + 300, highest + 1_000)

    def draw_supply_buses(self):
        draw = self.drawing
        self.ring.draw_islands()
        self.ring.draw_buses()

        # straps that join the VSS bands
        for x0, x1 in VSS_STRAPS[:1] if self.bank else VSS_STRAPS:
            draw.rect(METAL2, x0, VSS_BANDS[0][0] + 500, x1, VSS_BANDS[-1][1] - 500)
            self.record("VSS", x0, VSS_BANDS[0][0] + 500, x1, VSS_BANDS[-1][1] - 500)
            for low, high in VSS_WINDOWS:
                draw.cuts(VIA2, x0, low, x1, high, VIA_SIZE, VIA_PITCH, 100)

    # wiring

    def network(self):
        """The lumped resistance of VSS and the rail: buses, Metal2, and the BigFET and bank feeds."""
        network = wires.Network(self.name, ("VDD", "VDD_ESD", "VSS"))
        counter = wiring.cuts(self.drawing)
        buses = wiring.Buses(network, counter, WIDTH, self.ring.island_areas)
        pieces = {net: wires.Pieces(network, net, [box for one, box in self.stripes if one == net], wiring.PIECE)
                  for net in ("VSS", self.rail)}
        for one in pieces.values():
            buses.feed(one)

        # BigFET columns
        for index, slot in enumerate(self.slots):
            mos = slot.devices[0]
            if slot.gate != "GATE" or mos.kind != "nmos":
                continue
            left, right = active_x(index)
            wiring.stack_sites(network, counter, pieces, "bigfet", "sg13_hv_nmos", slot_x(index), mos, left, right,
                               "GATE")

        # return bank, one node for each terminal of each diode
        if self.bank:
            for column in range(BANK_COLUMNS):
                x = BANK_X0 + column * BANK_PITCH
                for row in range(BANK_ROWS):
                    y = BANK_Y0 + row * devices.ESD_HEIGHT + devices.ESD_HEIGHT // 2
                    nodes = {"VDD": pieces["VDD"].at(x + sum(BANK_VDD_STRIPE) // 2, y),
                             "VSS": pieces["VSS"].at(x + sum(BANK_VSS_STRIPE) // 2, y)}
                    network.site("bank", "diodevss_4kv", ("VDD", "VDD", "VSS"), 1, nodes)
        return network.close()
