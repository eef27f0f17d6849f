"""Shapes and labels of one cell."""

from collections import defaultdict
from dataclasses import dataclass, field

import klayout.db as kdb

GRID = 5


def box(x0, y0, x1, y1):
    return kdb.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def span(low, high, size, pitch, margin):
    """Centres of as many cuts of size as fit in [low, high], pitch apart, keeping margin to either end."""
    room = high - low - 2 * margin
    if room < size:
        return []
    count = (room - size) // pitch + 1
    start = low + margin + (room - size - (count - 1) * pitch) // 2 + size // 2
    # Keep the centres on the 5 nm grid, so that cuts of an even size in nm stay on it.
    start -= start % GRID
    return [start + n * pitch for n in range(count)]


@dataclass
class Label:
    layer: tuple
    text: str
    x: int
    y: int


@dataclass
class Drawing:
    shapes: dict = field(default_factory=lambda: defaultdict(kdb.Region))
    labels: list = field(default_factory=list)

    def rect(self, layer, x0, y0, x1, y1):
        self.shapes[layer].insert(box(x0, y0, x1, y1))

    def add(self, layer, region):
        self.shapes[layer] += region

    def cuts(self, layer, x0, y0, x1, y1, size, pitch, margin=0):
        """An array of square cuts inside a rectangle."""
        cuts = kdb.Region()
        for x in span(min(x0, x1), max(x0, x1), size, pitch, margin):
            for y in span(min(y0, y1), max(y0, y1), size, pitch, margin):
                cuts.insert(kdb.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2))
        self.shapes[layer] += cuts
        return cuts

    def cuts_in(self, layer, area, size, pitch, margin, grid_origin=(0, 0)):
        """Square cuts on a fixed grid, kept where they lie wholly inside area shrunk by margin."""
        inside = area.sized(-margin)
        bounds = inside.bbox()
        if inside.is_empty():
            return kdb.Region()
        ox, oy = grid_origin
        first_x = ox + -(-(bounds.left - ox) // pitch) * pitch
        first_y = oy + -(-(bounds.bottom - oy) // pitch) * pitch
        grid = kdb.Region()
        for x in range(first_x, bounds.right - size + 1, pitch):
            for y in range(first_y, bounds.top - size + 1, pitch):
                grid.insert(kdb.Box(x, y, x + size, y + size))
        cuts = grid.inside(inside)
        self.shapes[layer] += cuts
        return cuts

    def label(self, layer, text, x, y):
        self.labels.append(Label(layer, text, x, y))

    def merged(self, layer):
        return self.shapes[layer].merged() if layer in self.shapes else kdb.Region()
