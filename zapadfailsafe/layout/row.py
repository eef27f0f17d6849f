"""Abutted row of pad-ring blocks."""

from dataclasses import dataclass

import klayout.db as kdb

from .. import ZapadError
from . import ring
from .drawing import Drawing, Label
from .layers import METALS, TEXT

BUSES = ("VDD", "VDD_ESD", "VSS")
# bus metals that must meet at every join
BUS_LAYERS = {"VSS": ring.VSS_METALS, "VDD": ring.VDD_METALS, "VDD_ESD": ring.ESD_METALS}
BANDS = {"VSS": ring.VSS_BANDS, "VDD": [ring.RAIL_BAND], "VDD_ESD": [ring.RAIL_BAND]}
METAL_TEXTS = {(number, TEXT) for number, _ in METALS.values()}


@dataclass(frozen=True)
class Placement:
    cell: str
    names: tuple = ()       # (block port, row port) of every signal port; the buses keep their names


# west to east, every block in R0, as a ring places the blocks of one edge
ROWS = {
    "padrow_in": (Placement("clamp_esdbus"),
                  Placement("iosafe_in", (("PAD", "PAD1"), ("Y", "Y1"))),
                  Placement("clamp_vdd"),
                  Placement("iosafe_in", (("PAD", "PAD2"), ("Y", "Y2")))),
}


def edge(region, x):
    """The y spans of a region that meet the vertical line at x."""
    line = kdb.Region(kdb.Box(x - 1, 0, x + 1, ring.HEIGHT))
    return [(one.bottom, one.top) for one in sorted((piece.bbox() for piece in (region & line).each_merged()),
                                                     key=lambda box: box.bottom)]


def crosses(region, x, band):
    """Whether the region runs across the line at x somewhere inside the band."""
    low, high = band
    west = [(max(bottom, low), min(top, high)) for bottom, top in edge(region, x - 1)]
    east = [(max(bottom, low), min(top, high)) for bottom, top in edge(region, x + 1)]
    return any(min(top, other_top) > max(bottom, other_bottom)
               for bottom, top in west for other_bottom, other_top in east)


class Row:
    def __init__(self, name, blocks):
        self.name = name
        self.blocks = blocks        # [(Placement, drawer, (width, height))]
        self.drawing = Drawing()
        self.pins = {}
        self.origins = []
        self.width = sum(width for _, _, (width, _) in blocks)
        self.height = ring.HEIGHT

    def draw(self):
        drawn = {}
        x = 0
        for placement, drawer, (width, height) in self.blocks:
            # Draw each kind of block once, because a pad block takes about 15 s.
            if id(drawer) not in drawn:
                drawer.draw()
                drawn[id(drawer)] = block_pins(drawer)
            self.check(placement, drawer, (width, height), drawn[id(drawer)])
            self.place(placement, drawer, drawn[id(drawer)], x)
            self.origins.append((placement.cell, x, 0))
            x += width
        self.check_joins()
        return self.drawing

    def check(self, placement, drawer, size, pins):
        where = f"{self.name}: block {len(self.origins) + 1} ({placement.cell})"
        width, height = size
        if height != self.height:
            raise ZapadError(f"{where} is {height / 1000:g} um high, and the row is {self.height / 1000:g} um")
        box = kdb.Box()
        for region in drawer.drawing.shapes.values():
            box += region.bbox()
        if box.empty() or not kdb.Box(0, 0, width, height).contains(box.p1) \
                or not kdb.Box(0, 0, width, height).contains(box.p2):
            raise ZapadError(f"{where} draws {box} outside its {width / 1000:g} by {height / 1000:g} um")
        for net in BUSES:
            layers = {layer for layer, _ in pins.get(net, [])}
            if not set(BUS_LAYERS[net]) <= layers:
                raise ZapadError(f"{where} carries no {net} bus on every layer of the ring")
        ports = {port for port, _ in placement.names}
        if missing := ports - set(pins):
            raise ZapadError(f"{where} has no port {', '.join(sorted(missing))}")

    def place(self, placement, drawer, pins, x):
        move = kdb.Trans(x, 0)
        names = dict(placement.names)
        for layer, region in drawer.drawing.shapes.items():
            self.drawing.add(layer, region.transformed(move))

        # Keep the labels of the ports alone, renamed for the row, because the blocks' inner nets
        # (GATE and RC of each clamp, GIN and YN of each pad) would otherwise share one name.
        for label in drawer.drawing.labels:
            text = names.get(label.text, label.text if label.text in BUSES else None)
            if text and label.layer in METAL_TEXTS:
                self.drawing.labels.append(Label(label.layer, text, label.x + x, label.y))

        for net, pieces in pins.items():
            text = names.get(net, net if net in BUSES else None)
            if text:
                self.pins.setdefault(text, []).extend((layer, region.transformed(move)) for layer, region in pieces)

    def check_joins(self):
        """Every band of every bus carries on across each join, on each of its layers."""
        pins = self.merged_pins()
        x = 0
        for (west, _, (width, _)), (east, _, _) in zip(self.blocks, self.blocks[1:]):
            x += width
            for net in BUSES:
                metals = dict(pins[net])
                for layer in BUS_LAYERS[net]:
                    for band in BANDS[net]:
                        if not crosses(metals.get(layer, kdb.Region()), x, band):
                            raise ZapadError(f"{self.name}: the {net} bus at y {band[0] / 1000:g} to "
                                             f"{band[1] / 1000:g} um breaks on layer {layer[0]}/{layer[1]} at the "
                                             f"join of {west.cell} and {east.cell}, x = {x / 1000:g} um")

    def merged_pins(self):
        """{net: [(layer, Region)]}, one region a layer."""
        merged = {}
        for net, pieces in self.pins.items():
            layers = {}
            for layer, region in pieces:
                layers[layer] = layers.get(layer, kdb.Region()) + region
            merged[net] = [(layer, region.merged()) for layer, region in sorted(layers.items())]
        return merged


def block_pins(drawer):
    pins = dict(drawer.ring.buses)
    pins.update(getattr(drawer, "pins", {}))
    return pins
