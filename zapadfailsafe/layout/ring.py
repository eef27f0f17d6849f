"""Pad-ring buses."""

import klayout.db as kdb

from .layers import (METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2, TOPVIA1, TOPVIA2, VIA2, VIA3, VIA4,
                     pin_of, text_of)

# All lengths are in nm. Every block of the ring is this tall, with the pad side at y = 0.
HEIGHT = 180_000

VSS_BANDS = [(7_000, 60_000), (126_000, 134_000)]
# TopMetal2 of the lower VSS band starts higher, as in the kit's I/O cells, so that it keeps
# the 5 um of rule TM2.bR from the pad's TopMetal2 at y 0 to 3 um.
TOPMETAL2_VSS_LOW = 8_500
RAIL_BAND = (66_000, 119_000)
VSS_METALS = [METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2]
VDD_METALS = [METAL3, METAL4, METAL5]
ESD_METALS = [TOPMETAL1, TOPMETAL2]

# Slits: a row of holes across the middle of each wide band, in every bus metal, so that no
# metal is wider than rule Slt.c allows. Bridges are 3 um between holes, and the row is centred,
# so that the bridge across an abutment is at least 5.3 um.
SLIT_ROWS = [(32_250, 34_750), (91_250, 93_750)]
SLIT_LENGTH, SLIT_PITCH = 5_300, 8_300
SLIT_CLEARANCE = 1_000

VIA_SIZE = 190
VIA_PITCH = 480
BUS_VIA_PITCH = 1_000
TOPVIA1_SIZE, TOPVIA1_PITCH = 420, 1_680
TOPVIA2_SIZE, TOPVIA2_PITCH = 900, 2_500


def windows(low, high, margin=500):
    """Parts of [low, high] clear of the slit rows, for Via2 onto a bus."""
    pieces, start = [], low + margin
    for row_low, row_high in SLIT_ROWS:
        if start < row_low < high:
            pieces.append((start, row_low - SLIT_CLEARANCE))
            start = row_high + SLIT_CLEARANCE
    pieces.append((start, high - margin))
    return pieces


# where Via2 may land on a bus, and the VDD_ESD islands cut into the VDD bus
VSS_WINDOWS = [piece for band in VSS_BANDS for piece in windows(*band)]
VDD_WINDOWS = windows(*RAIL_BAND)
ISLAND_WINDOW = (71_000, 114_000)
ISLAND_MARGIN = 300
HOLE_CLEARANCE = 1_000
# Islands keep the hole clearance from the abutment edges too, because a neighbour's VDD bus
# runs up to the edge.
ISLAND_EDGE = HOLE_CLEARANCE + ISLAND_MARGIN
# A hole that ends less than this short of an edge is carried out to it, to leave no sliver of VDD.
EDGE_SLIVER = 600


def slit_holes(width):
    """The slit rows of a block this wide, centred on it."""
    count = (width - SLIT_LENGTH + SLIT_PITCH - SLIT_LENGTH) // SLIT_PITCH
    x0 = (width - count * SLIT_PITCH + SLIT_PITCH - SLIT_LENGTH) // 2
    holes = kdb.Region()
    for low, high in SLIT_ROWS:
        x = x0
        while x + SLIT_LENGTH <= width:
            holes.insert(kdb.Box(x, low, x + SLIT_LENGTH, high))
            x += SLIT_PITCH
    return holes


class Ring:
    """The three buses straight across a block, and the cuts that reach them from Metal2."""

    def __init__(self, drawing, width):
        self.drawing = drawing
        self.width = width
        self.island_areas = kdb.Region()
        self.buses = {}

    def supply_cuts(self, net, x0, y0, x1, y1, area=None):
        """Via2 from a Metal2 piece up to the bus of its supply, where one lies above it.

        VDD_ESD is reached through islands of Metal3 to Metal5 cut out of the VDD bus. Given an
        area (a Region), the cuts lie on one grid for the whole cell, so that pieces which overlap
        get the same cuts.
        """
        places = {"VSS": VSS_WINDOWS, "VDD": VDD_WINDOWS, "VDD_ESD": [ISLAND_WINDOW]}.get(net)
        if places is None:
            return
        if net == "VDD_ESD":
            x0, x1 = max(x0, ISLAND_EDGE), min(x1, self.width - ISLAND_EDGE)
            if x1 - x0 < VIA_SIZE + 200:
                return
        for low, high in places:
            bottom, top = max(y0, low), min(y1, high)
            if top - bottom < VIA_SIZE + 200:
                continue
            if area is None:
                cuts = self.drawing.cuts(VIA2, x0, bottom, x1, top, VIA_SIZE, VIA_PITCH, 100)
            else:
                window = area & kdb.Region(kdb.Box(x0, bottom, x1, top))
                cuts = self.drawing.cuts_in(VIA2, window, VIA_SIZE, VIA_PITCH, 100)
            if net == "VDD_ESD":
                for cut in cuts.each():
                    self.island_areas.insert(cut.bbox().enlarged(ISLAND_MARGIN, ISLAND_MARGIN))

    def draw_islands(self):
        """VDD_ESD islands in Metal3 to Metal5, tied up to TopMetal1."""
        if self.island_areas.is_empty():
            return
        draw = self.drawing
        islands = self.island_areas.merged()
        for layer in VDD_METALS:
            draw.add(layer, islands)
        for layer in (VIA3, VIA4):
            draw.cuts_in(layer, islands, VIA_SIZE, VIA_PITCH, 100)
        clear = islands - slit_holes(self.width).sized(SLIT_CLEARANCE)
        draw.cuts_in(TOPVIA1, clear, TOPVIA1_SIZE, TOPVIA1_PITCH // 2, 100)

    def draw_buses(self):
        draw = self.drawing
        vss = kdb.Region()
        for low, high in VSS_BANDS:
            vss.insert(kdb.Box(0, low, self.width, high))
        slits = slit_holes(self.width)
        vss -= slits
        band = kdb.Region(kdb.Box(0, RAIL_BAND[0], self.width, RAIL_BAND[1]))
        rail = band - slits
        holes = self.island_areas.merged().sized(HOLE_CLEARANCE)
        edges = kdb.Region(kdb.Box(0, 0, EDGE_SLIVER, HEIGHT)) + kdb.Region(
            kdb.Box(self.width - EDGE_SLIVER, 0, self.width, HEIGHT))
        holes += holes.sized(EDGE_SLIVER, 0, 2) & edges
        # Where an island already breaks the VDD metal, a slit beside it would leave slivers.
        vdd = band - holes - slits.not_interacting(holes.sized(SLIT_CLEARANCE))

        vss_top = vss - kdb.Region(kdb.Box(0, VSS_BANDS[0][0], self.width, TOPMETAL2_VSS_LOW))

        self.buses = {"VSS": [(layer, vss_top if layer == TOPMETAL2 else vss) for layer in VSS_METALS],
                      "VDD": [(layer, vdd) for layer in VDD_METALS],
                      "VDD_ESD": [(layer, rail) for layer in ESD_METALS]}
        for pieces in self.buses.values():
            for layer, region in pieces:
                draw.add(layer, region)

        # bus via stacks
        for layer in (VIA3, VIA4):
            draw.cuts_in(layer, vss, VIA_SIZE, BUS_VIA_PITCH, 400, (500, 0))
            draw.cuts_in(layer, vdd, VIA_SIZE, BUS_VIA_PITCH, 400, (500, 0))
        draw.cuts_in(TOPVIA1, vss, TOPVIA1_SIZE, TOPVIA1_PITCH, 600, (600, 0))
        draw.cuts_in(TOPVIA2, vss_top, TOPVIA2_SIZE, TOPVIA2_PITCH, 800, (1_000, 0))
        draw.cuts_in(TOPVIA2, rail, TOPVIA2_SIZE, TOPVIA2_PITCH, 800, (1_000, 0))
        return self.buses

    def draw_labels(self):
        draw = self.drawing
        middle = self.width // 2
        places = {"VSS": [(middle, 20_000), (middle, 130_000)],
                  "VDD": [(middle, RAIL_BAND[0] + 1_500)],
                  "VDD_ESD": [(middle, 105_000)]}
        for net, pieces in self.buses.items():
            for layer, region in pieces:
                draw.add(pin_of(layer), region)
                for x, y in places[net]:
                    draw.label(text_of(layer), net, x, y)
