"""Wiring networks of the drawn blocks."""

from .. import network as wires
from . import ring
from .layers import CONT, TOPVIA1, TOPVIA2, VIA1, VIA2, VIA3, VIA4
from .stack import STRIPES

# Fingers that share one node along a column, and the longest piece of Metal2 that is one node.
SEGMENT = 16
PIECE = 8_000

VSS_LAYERS = ["Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VDD_LAYERS = ["Metal3", "Metal4", "Metal5"]
ESD_LAYERS = ["TopMetal1", "TopMetal2"]
ISLAND_LAYERS = ("Via3", "Via4", "TopVia1")

# metals of a pad strip over its Metal2, each with the cut below it
STRIP_LAYERS = [("Metal3", "Via2"), ("Metal4", "Via3"), ("Metal5", "Via4"), ("TopMetal1", "TopVia1"),
                ("TopMetal2", "TopVia2")]

# the slit row takes this much of a wide band's height, on average along x
SLIT = (ring.SLIT_ROWS[0][1] - ring.SLIT_ROWS[0][0]) * ring.SLIT_LENGTH // ring.SLIT_PITCH


def cuts(drawing):
    return wires.Cuts(drawing, {"Cont": CONT, "Via1": VIA1, "Via2": VIA2, "Via3": VIA3, "Via4": VIA4,
                                "TopVia1": TOPVIA1, "TopVia2": TOPVIA2})


class Buses:
    """The ring's bands as ladders across the block, and the cuts that reach them from Metal2."""

    def __init__(self, network, counter, width, islands):
        self.network = network
        self.counter = counter
        self.islands = islands.merged()
        (low, high), (upper_low, upper_high) = ring.VSS_BANDS
        self.vss = [wires.Band(network, "VSS", low, high, VSS_LAYERS, width, SLIT),
                    wires.Band(network, "VSS", upper_low, upper_high, VSS_LAYERS, width)]
        self.vdd = wires.Band(network, "VDD", *ring.RAIL_BAND, VDD_LAYERS, width, SLIT)
        self.esd = wires.Band(network, "VDD_ESD", *ring.RAIL_BAND, ESD_LAYERS, width, SLIT)

    def feed(self, pieces):
        """Via2 from every piece of a net's Metal2 into its bus."""
        network, counter = self.network, self.counter
        islands = {}
        for box, node in pieces.each():
            count = counter.count("Via2", box.left, box.bottom, box.right, box.top)
            if count == 0 or node == pieces.net:
                continue
            x, y = box.center().x, box.center().y
            what = f"{pieces.net} Metal2 at ({x / 1000:g}, {y / 1000:g}) um"
            if pieces.net == "VSS":
                band = min(self.vss, key=lambda one: abs(one.middle - y))
                network.cuts(node, band.at(x), "Via2", count, what)
            elif pieces.net == "VDD":
                network.cuts(node, self.vdd.at(x), "Via2", count, what)
            elif pieces.net == "VDD_ESD":
                island = self.island_of(box, what)
                islands.setdefault((island.left, island.bottom, island.right, island.top), []).append(
                    (node, count, x, what))
            else:
                raise wires.ZapadError(f"{network.cell}: {pieces.net} has no bus")

        # Each island's stack, counted once and shared among the pieces above it by their Via2.
        for (left, bottom, right, top), fed in islands.items():
            total = sum(count for _, count, _, _ in fed)
            stack = {layer: counter.count(layer, left, bottom, right, top) for layer in ISLAND_LAYERS}
            for node, count, x, what in fed:
                counts = {"Via2": count} | {layer: number * count / total for layer, number in stack.items()}
                wires.island_stack(network, node, self.esd.at(x), counts, what)

    def island_of(self, box, what):
        """The bounding box of the one VDD_ESD island under a piece of Metal2."""
        import klayout.db as kdb

        found = list(self.islands.interacting(kdb.Region(box)).each())
        if len(found) != 1:
            raise wires.ZapadError(f"{self.network.cell}: {what} lies over {len(found)} VDD_ESD islands, not one")
        return found[0].bbox()


def stack_sites(network, counter, pieces, group, model, x, mos, left, right, gate, attach=None):
    """Sites of SEGMENT fingers along a stack whose Metal2 stripes lie over its fingers.

    attach names, for a net without stripes over the fingers, a point on its Metal2 and the
    Via1 area there; those sources reach it along their Metal1 rows.
    """
    attach = attach or {}
    for segment, first in enumerate(range(0, mos.fingers, SEGMENT)):
        last = min(first + SEGMENT, mos.fingers)
        y0 = mos.y + first * mos.pitch
        y1 = mos.top if last == mos.fingers else mos.y + last * mos.pitch
        middle = (y0 + y1) // 2
        nodes = {}
        for net, role in ((mos.source, "S"), (mos.drain, "D")):
            device = network.node(net, f"{group}{x // 1000}_{segment}")
            rows = [centre for centre in mos.rows(net) if y0 <= centre < y1]
            contacts = sum(counter.count("Cont", left, centre - 150, right, centre + 150) for centre in rows)
            what = f"{group} at x {x / 1000:g} um, fingers {first} to {last - 1}, {net}"
            if net in attach:
                (px, (vx0, vx1)) = attach[net]
                via1 = counter.count("Via1", vx0, y0, vx1, y1)
                # a source row carries its current to the spine along 10 um of Metal1 0.3 um tall
                row = wires.SHEET["Metal1"] * (right - left) / (3 * 300)
                ohms = (wires.CUT["Via1"] / max(via1, 1) + (row + wires.CUT["Cont"] * len(rows) / max(contacts, 1))
                        / max(len(rows), 1))
                if via1 == 0 or contacts == 0:
                    raise wires.ZapadError(f"{network.cell}: {what} has no Via1 or contact")
                network.resistor(device, pieces[net].at(px, middle), ohms, what)
            else:
                stripes = [(left + low, left + high) for low, high, kind in STRIPES if kind == role]
                for x0, x1 in stripes:
                    via1 = counter.count("Via1", x0, y0, x1, y1)
                    if via1 == 0 or contacts == 0:
                        raise wires.ZapadError(f"{network.cell}: {what} has no Via1 or contact")
                    ohms = wires.CUT["Via1"] / via1 + wires.CUT["Cont"] * len(stripes) / contacts
                    network.resistor(device, pieces[net].at((x0 + x1) // 2, middle), ohms, what)
            nodes[net] = device
        network.site(group, model, (mos.drain, gate, mos.source, mos.source), last - first, nodes,
                     mos.length / 1000)


def strip_ladder(network, counter, pieces, strip, port_span):
    """The metals of a pad strip over its Metal2 pieces, a ladder each, joined layer to layer by
    the cuts drawn at each station along the strip. The stations lie between the x edges of the
    strip's Metal2 pieces. Inside port_span (x0, x1) every metal is the port itself, because the
    bond pad joins the strip there on each of them.

    A stack counted as one parallel sheet would take the strip's current down to Metal2 at no
    cost, though a diode's Metal2 spine beyond the bond pad draws it through the vias at its foot.
    """
    found = [(box, node) for box, node in pieces.each()
             if strip.left <= box.left and box.right <= strip.right and strip.bottom <= box.bottom
             and box.top <= strip.top]
    if not found:
        raise wires.ZapadError(f"{network.cell}: no {pieces.net} Metal2 piece lies in the strip {strip}")
    edges = sorted({box.left for box, _ in found} | {box.right for box, _ in found})
    middle = (strip.bottom + strip.top) // 2
    stripes = [(network.stripe(pieces.net, strip, [layer], f"{pieces.net} strip {layer}"), layer, cut)
               for layer, cut in STRIP_LAYERS]

    # Count each station's cuts on [left, right), so that a cut centred on an edge counts once.
    drawn = 0
    for left, right in zip(edges, edges[1:]):
        x = (left + right) // 2
        inside = port_span[0] <= x <= port_span[1]
        what = f"{pieces.net} strip at x {left / 1000:g} to {right / 1000:g} um"
        below = None
        for stripe, layer, cut in stripes:
            node = network.tap(stripe, x, middle, node=pieces.net if inside else None, tag=f"strip_{layer}")
            if below is None:
                for box, piece in found:
                    count = counter.count(cut, max(box.left, left), box.bottom, min(box.right, right) - 1,
                                          box.top - 1) if box.left < right and left < box.right else 0
                    if count:
                        network.cuts(piece, node, cut, count, f"{what}, Metal2 to {layer}")
                        drawn += count
            else:
                count = counter.count(cut, left, strip.bottom, right - 1, strip.top - 1)
                if count:
                    network.cuts(below, node, cut, count, f"{what}, up to {layer}")
            below = node
    if not drawn:
        raise wires.ZapadError(f"{network.cell}: the {pieces.net} strip has no Via2 to its Metal2")
