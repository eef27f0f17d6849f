"""Lumped wiring resistance of a block."""

import math
from dataclasses import dataclass, field

from . import ZapadError
from .reduce import DIODES, MOS, split_instance, statements, subcircuit, value

# Sheet resistance in ohms per square and cut resistance in ohms, from klayout-pex's
# ihp-sg13g2 technology. The sheet figures are those of the SG13G2 Process Specification
# (section 2.13) that the stand-in decks quote.
SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
         "TopMetal1": 0.018, "TopMetal2": 0.011}
CUT = {"Cont": 17.0, "Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1}

# Temperature coefficients per kelvin from 27 C, as in the stand-in decks: 3.5e-3 for the thin
# metals and 3.8e-3 for the top metals. Metal1, Metal2 and the cuts take the thin metals' figure.
TC1 = {"thin": 3.5e-3, "top": 3.8e-3}


def layer_tc1(layer):
    return TC1["top" if layer.startswith("Top") else "thin"]


def parallel_sheet(layers):
    """Sheet resistance of metals stacked in parallel."""
    return 1 / sum(1 / SHEET[layer] for layer in layers)


def parallel_tc1(layers):
    """tc1 of metals stacked in parallel, weighted by each layer's share of the current."""
    return sum(layer_tc1(layer) / SHEET[layer] for layer in layers) / sum(1 / SHEET[layer] for layer in layers)


@dataclass
class Point:
    along: int              # nm along the stripe
    node: str


@dataclass
class Stripe:
    """A straight piece of metal that carries current along its length."""
    net: str
    x0: int
    y0: int
    x1: int
    y1: int
    sheet: float
    tc1: float
    name: str
    points: list = field(default_factory=list)

    @property
    def vertical(self):
        return self.y1 - self.y0 >= self.x1 - self.x0

    @property
    def width(self):
        return (self.x1 - self.x0) if self.vertical else (self.y1 - self.y0)

    def along(self, x, y):
        return y - self.y0 if self.vertical else x - self.x0

    def contains(self, x, y):
        return self.x0 <= x <= self.x1 and self.y0 <= y <= self.y1


@dataclass(frozen=True)
class Site:
    """Identical devices drawn at one place, whose terminals on the discharge nets meet at nodes."""
    group: str              # such as bigfet, d3, dn or bank
    model: str
    nets: tuple             # the device's nets in the reduced netlist, sorted
    count: int
    nodes: tuple            # (net, node) pairs
    length_um: float = 0.0  # gate length, for MOS


@dataclass
class Resistor:
    a: str
    b: str
    ohms: float
    tc1: float
    what: str


# the two abutment edges of a block, at x = 0 and at its width
EDGES = ("west", "east")
FEEDS = ("both",) + EDGES


class Network:
    def __init__(self, cell, ports):
        self.cell = cell
        self.ports = tuple(ports)
        self.stripes = []
        self.resistors = []
        self.sites = []
        self.names = {}

    def edge(self, net, side):
        """The node of a port at one abutment edge. The netlist joins it to the port itself."""
        if side not in EDGES:
            raise ZapadError(f"{self.cell}: no edge {side!r}; the edges are {', '.join(EDGES)}")
        return f"{net}__{side}"

    def edge_nodes(self):
        """{edge node: port} of every port that meets a bus edge."""
        return {self.edge(port, side): port for port in self.ports for side in EDGES}

    # nodes and elements

    def node(self, net, tag):
        """A new inner node of a net, in signoff's NET__piece form."""
        count = self.names.get((net, tag), 0)
        self.names[(net, tag)] = count + 1
        return f"{net}__{tag}" if count == 0 else f"{net}__{tag}_{count}"

    def resistor(self, a, b, ohms, what, tc1=TC1["thin"]):
        if not ohms > 0 or not math.isfinite(ohms):
            raise ZapadError(f"{self.cell}: {what} has resistance {ohms}")
        if a != b:
            self.resistors.append(Resistor(a, b, ohms, tc1, what))

    def cuts(self, a, b, layer, count, what):
        if count < 1:
            raise ZapadError(f"{self.cell}: {what} has no {layer} cut")
        self.resistor(a, b, CUT[layer] / count, f"{what}, {count} {layer}")

    def stripe(self, net, box, layers, name):
        """A stripe of one or more stacked metals, given as a kdb.Box or (x0, y0, x1, y1) in nm."""
        x0, y0, x1, y1 = (box.left, box.bottom, box.right, box.top) if hasattr(box, "left") else box
        stripe = Stripe(net, x0, y0, x1, y1, parallel_sheet(layers), parallel_tc1(layers), name)
        self.stripes.append(stripe)
        return stripe

    def tap(self, stripe, x, y, node=None, tag=None):
        """The node on a stripe at (x, y); a given node is joined to the stripe there."""
        if not stripe.contains(x, y):
            raise ZapadError(f"{self.cell}: ({x / 1000:g}, {y / 1000:g}) um is off {stripe.name}")
        along = stripe.along(x, y)
        for point in stripe.points:
            if point.along == along and (node is None or point.node == node):
                return point.node
        node = node or self.node(stripe.net, tag or stripe.name)
        stripe.points.append(Point(along, node))
        return node

    def site(self, group, model, nets, count, nodes, length_um=0.0):
        self.sites.append(Site(group, model, tuple(sorted(nets)), count, tuple(sorted(nodes.items())),
                               length_um))

    def close(self):
        """Resistors along every stripe between its points, in order."""
        for stripe in self.stripes:
            points = sorted(stripe.points, key=lambda point: point.along)
            if len(points) < 2:
                raise ZapadError(f"{self.cell}: {stripe.name} joins fewer than two points")
            for before, after in zip(points, points[1:]):
                if after.along == before.along:
                    if after.node != before.node:
                        raise ZapadError(f"{self.cell}: {stripe.name} has two nodes at one place")
                    continue
                squares = (after.along - before.along) / stripe.width
                self.resistor(before.node, after.node, stripe.sheet * squares,
                              f"{stripe.name}, {squares:.3g} sq", stripe.tc1)
        return self

    def simplify(self, max_degree=4):
        """Eliminate the inner nodes that join few resistors, exactly in DC.

        A node of degree d gives way to the d(d-1)/2 resistors of its star-mesh transform, so
        eliminating only low degrees keeps the network sparse. Each resistor's tc1 is set so
        that it holds exactly at 27 C and at the slow corner's 125 C. ngspice needed minutes
        for a DC sweep of four pads on the networks as drawn.
        """
        kept = set(self.ports) | set(self.edge_nodes()) | {node for site in self.sites for _, node in site.nodes}
        hot = 125.0 - 27.0
        conductance = {}

        def join(a, b, cold, warm):
            if a != b:
                key = (a, b) if a < b else (b, a)
                old = conductance.get(key, (0.0, 0.0))
                conductance[key] = (old[0] + cold, old[1] + warm)

        for resistor in self.resistors:
            join(resistor.a, resistor.b, 1 / resistor.ohms, 1 / (resistor.ohms * (1 + resistor.tc1 * hot)))
        links = {}
        for a, b in conductance:
            links.setdefault(a, set()).add(b)
            links.setdefault(b, set()).add(a)

        # Take the node of least degree each time, as a fill-reducing order.
        while True:
            candidates = [node for node, others in links.items() if node not in kept and len(others) <= max_degree]
            if not candidates:
                break
            node = min(candidates, key=lambda one: (len(links[one]), one))
            others = sorted(links.pop(node))
            edges = [conductance.pop((node, other) if node < other else (other, node)) for other in others]
            cold = sum(edge[0] for edge in edges)
            warm = sum(edge[1] for edge in edges)
            for other in others:
                links[other].discard(node)
            for first in range(len(others)):
                for second in range(first + 1, len(others)):
                    a, b = others[first], others[second]
                    join(a, b, edges[first][0] * edges[second][0] / cold, edges[first][1] * edges[second][1] / warm)
                    links[a].add(b)
                    links[b].add(a)

        self.resistors = []
        for (a, b), (cold, warm) in sorted(conductance.items()):
            ohms = 1 / cold
            self.resistors.append(Resistor(a, b, ohms, (cold / warm - 1) / hot, "reduced wiring"))
        return self

    # analysis

    def loads(self, group, net):
        """{node: share of the group's current} of a group's terminals on a net, by device count."""
        counts = {}
        for site in self.sites:
            if site.group != group:
                continue
            for site_net, node in site.nodes:
                if site_net == net:
                    counts[node] = counts.get(node, 0) + site.count
        if not counts:
            raise ZapadError(f"{self.cell}: no {group} device has a node on {net}")
        total = sum(counts.values())
        return {node: count / total for node, count in counts.items()}

    def groups(self):
        return list(dict.fromkeys(site.group for site in self.sites))

    def point_to_point(self, port, group, net=None, temperature=27.0, shorted=False, feed="both"):
        """Ohms from a port to a group's terminals on a net (the port's by default).

        The group's current is shared among its devices by their count, as it is when each
        device is far more resistive than the metal, and the figure is the current-weighted
        mean drop per ampere. With shorted, the terminals are joined instead. feed says which
        abutment edges of the bus bands carry the port: both, west or east.
        """
        if feed not in FEEDS:
            raise ZapadError(f"{self.cell}: no feed {feed!r}; choose one of {', '.join(FEEDS)}")
        edges = {node for node, one in self.edge_nodes().items() if one == port}
        if feed == "both":
            sources = {port} | edges
        else:
            sources = {self.edge(port, feed)} & self.nodes() or {port}
        return resistance(self.resistors, sources, self.loads(group, net or port), self.cell, temperature, shorted)

    def nodes(self):
        return {node for resistor in self.resistors for node in (resistor.a, resistor.b)}


def resistance(resistors, sources, loads, where="network", temperature=27.0, shorted=False):
    """Ohms from the source nodes, joined, to loads ({node: share of 1 A}), by a sparse nodal solve.

    The figure is the loads' current-weighted mean voltage with the sources grounded. With shorted,
    the loads are joined into one node that takes the whole ampere.
    """
    import numpy
    from scipy.sparse import coo_matrix
    from scipy.sparse.csgraph import connected_components
    from scipy.sparse.linalg import spsolve

    sinks = set(loads)
    if sources & sinks:
        raise ZapadError(f"{where}: a node is on both ends: {', '.join(sorted(sources & sinks))}")
    merged = {node: "source" for node in sources}
    if shorted:
        merged |= {node: "sink" for node in sinks}
        loads = {"sink": 1.0}

    # number the nodes, with the sources as one
    index = {"source": 0}
    ends = []
    for resistor in resistors:
        a, b = (index.setdefault(merged.get(node, node), len(index)) for node in (resistor.a, resistor.b))
        if a != b:
            ends.append((a, b, 1 / (resistor.ohms * (1 + resistor.tc1 * (temperature - 27.0)))))
    missing = [node for node in loads if node not in index]
    if missing:
        raise ZapadError(f"{where}: no resistor reaches {missing[0]}")
    ends = numpy.array(ends, dtype=float).reshape(-1, 3)
    first, second, conductance = ends[:, 0].astype(int), ends[:, 1].astype(int), ends[:, 2]
    size = len(index)

    # Keep the part of the network that the sources reach; a load outside it has no path.
    _, labels = connected_components(coo_matrix((numpy.ones(len(first)), (first, second)), shape=(size, size)),
                                     directed=False)
    cut_off = [node for node in loads if labels[index[node]] != labels[0]]
    if cut_off or not (first == 0).any() and not (second == 0).any():
        raise ZapadError(f"{where}: no resistor path joins {', '.join(sorted(sources))} "
                         f"to {(cut_off or sorted(sinks))[0]}")
    matrix = coo_matrix((numpy.concatenate([conductance, conductance, -conductance, -conductance]),
                         (numpy.concatenate([first, second, first, second]),
                          numpy.concatenate([first, second, second, first]))), shape=(size, size)).tocsr()

    # Ground the source and drive the loads.
    keep = numpy.flatnonzero(labels == labels[0])
    keep = keep[keep != 0]
    current = numpy.zeros(len(keep))
    for node, share in loads.items():
        current[numpy.searchsorted(keep, index[node])] += share
    voltage = numpy.atleast_1d(spsolve(matrix[keep][:, keep].tocsc(), current))
    ohms = float(sum(share * voltage[numpy.searchsorted(keep, index[node])] for node, share in loads.items()))
    if not numpy.isfinite(ohms) or ohms < 0:
        raise ZapadError(f"{where}: the nodal solve gave {ohms} ohm")
    return ohms


class Pieces:
    """The Metal2 of one net, cut into rectangles no longer than a given length, each a node.

    Pieces inside the doubled boxes have Metal1 under them, joined by Via1 arrays, and take
    the two metals' parallel sheet. Boxes are also cut at the places in cuts, a tuple of x
    places for horizontal boxes and one of y places for vertical ones, so that a port area or a
    strip of other metals ends where a piece ends.
    """

    def __init__(self, network, net, boxes, longest, port_area=None, doubled=(), cuts=((), ())):
        import klayout.db as kdb

        self.network = network
        self.net = net
        self.boxes = []
        self.sheets = []
        region = kdb.Region()
        for box in boxes:
            region.insert(box)
        region.merge()
        under = kdb.Region()
        for box in doubled:
            under.insert(box)
        under.merge()
        if not (under - region).is_empty():
            raise ZapadError(f"{network.cell}: {net} Metal1 under its Metal2 reaches beyond it")
        sheets = {"single": SHEET["Metal2"], "double": parallel_sheet(["Metal1", "Metal2"])}
        for kind, part in (("single", region - under), ("double", region & under)):
            for polygon in part.each():
                for trapezoid in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
                    box = trapezoid.bbox()
                    if trapezoid.area() != box.area():
                        raise ZapadError(f"{network.cell}: {net} Metal2 is not rectilinear at {box}")
                    for piece in split(box, longest, cuts):
                        self.boxes.append(piece)
                        self.sheets.append(sheets[kind])

        # Pieces inside the port area are the port itself.
        self.nodes = []
        for number, box in enumerate(self.boxes):
            inside = port_area is not None and port_area.contains(box.center())
            self.nodes.append(net if inside else network.node(net, f"m2_{number}"))
        self.join()

    def join(self):
        """Resistors between pieces that share an edge, centre to centre."""
        order = sorted(range(len(self.boxes)), key=lambda number: self.boxes[number].left)
        for place, first in enumerate(order):
            one = self.boxes[first]
            for second in order[place + 1:]:
                other = self.boxes[second]
                if other.left > one.right:
                    break
                shared = shared_edge(one, other)
                if shared is None:
                    continue
                length, (near, far) = shared
                ohms = (self.sheets[first] * near + self.sheets[second] * far) / length
                self.network.resistor(self.nodes[first], self.nodes[second], ohms,
                                      f"{self.net} Metal2 at {one.center()}")

    def at(self, x, y):
        """The node of the piece that holds (x, y)."""
        for box, node in zip(self.boxes, self.nodes):
            if box.left <= x <= box.right and box.bottom <= y <= box.top:
                return node
        raise ZapadError(f"{self.network.cell}: no {self.net} Metal2 at ({x / 1000:g}, {y / 1000:g}) um")

    def each(self):
        return zip(self.boxes, self.nodes)


def split(box, longest, cuts=((), ())):
    """A box cut along its longer side at the multiples of longest, so that the cuts of
    neighbouring boxes line up and no piece joins two pieces of its neighbour that lie apart.
    It is also cut at each place of cuts (x places, y places) along that side that lies inside it."""
    import klayout.db as kdb

    vertical = box.height() >= box.width()
    low, high = (box.bottom, box.top) if vertical else (box.left, box.right)
    places = {step * longest for step in range(low // longest + 1, -(-high // longest))}
    places |= {place for place in cuts[1 if vertical else 0] if low < place < high}
    places = [low] + sorted(places) + [high]
    pieces = []
    for start, end in zip(places, places[1:]):
        if vertical:
            pieces.append(kdb.Box(box.left, start, box.right, end))
        else:
            pieces.append(kdb.Box(start, box.bottom, end, box.top))
    return pieces


def shared_edge(one, other):
    """(length of the shared edge, (half of one's depth, half of the other's) across it) of two
    touching boxes."""
    if one.top == other.bottom or other.top == one.bottom:
        length = min(one.right, other.right) - max(one.left, other.left)
        halves = (one.height() / 2, other.height() / 2)
    elif one.right == other.left or other.right == one.left:
        length = min(one.top, other.top) - max(one.bottom, other.bottom)
        halves = (one.width() / 2, other.width() / 2)
    else:
        return None
    return (length, halves) if length > 0 else None


class Cuts:
    """Centres of the cuts of each layer in a drawing, for counting."""

    def __init__(self, drawing, layers):
        import numpy

        self.centres = {}
        for name, layer in layers.items():
            boxes = [polygon.bbox() for polygon in drawing.merged(layer).each()]
            self.centres[name] = numpy.array([(box.center().x, box.center().y) for box in boxes]).reshape(-1, 2)

    def count(self, name, x0, y0, x1, y1):
        centres = self.centres[name]
        inside = ((centres[:, 0] >= x0) & (centres[:, 0] <= x1) & (centres[:, 1] >= y0) & (centres[:, 1] <= y1))
        return int(inside.sum())


class Band:
    """A bus band across the block, whose ends are its port at the two abutment edges."""

    def __init__(self, network, net, low, high, layers, width, slit=0):
        self.network = network
        self.net = net
        self.middle = (low + high) // 2
        height = (high - low) - slit
        self.stripe = network.stripe(net, (0, self.middle - height // 2, width, self.middle + height // 2),
                                     layers, f"{net} bus at {low / 1000:g} um")
        for side, x in zip(EDGES, (0, width)):
            network.tap(self.stripe, x, self.middle, node=network.edge(net, side))

    def at(self, x):
        return self.network.tap(self.stripe, x, self.middle, tag=f"bus{self.middle // 1000}_{x // 1000}")


def island_stack(network, piece_node, band_node, counts, what):
    """Via2 onto a VDD_ESD island, then Via3, Via4 and TopVia1 up to the bus."""
    for layer, count in counts.items():
        if not count > 0:
            raise ZapadError(f"{network.cell}: {what} has no {layer} cut")
    ohms = sum(CUT[layer] / count for layer, count in counts.items())
    network.resistor(piece_node, band_node, ohms, f"{what}, island " +
                     ", ".join(f"{count} {layer}" for layer, count in counts.items()))


# joining the network to the reduced netlist

def device_key(model, nets, parameters):
    length = 0.0
    if model in MOS:
        found = {name.lower(): written for name, written in parameters}
        length = round(value(found["l"]) * 1e6, 3)
    return model, tuple(sorted(net.lower() for net in nets)), length


def site_key(site):
    return site.model, tuple(sorted(net.lower() for net in site.nets)), round(site.length_um, 3)


def shares(lines, sites, where):
    """[[count of line i at site j]]: the lines' multipliers filled into the sites in order.

    A filled order keeps the instance count near the site count, where spreading every line
    over every site would double it. The lines differ only in source and drain order and in
    the diffusion areas of the end fingers.
    """
    total = sum(lines)
    if total != sum(sites):
        raise ZapadError(f"{where}: the netlist holds {total} devices and the layout's sites {sum(sites)}")
    table = [[0] * len(sites) for _ in lines]
    column, room = 0, list(sites)
    for row, line in enumerate(lines):
        while line:
            taken = min(line, room[column])
            table[row][column] += taken
            line -= taken
            room[column] -= taken
            if room[column] == 0:
                column += 1
    return table


def wire_text(text, source, network, title_line, feed="both"):
    """The reduced netlist with each site's devices on its own nodes, and the network's resistors.

    feed names the abutment edges whose bus ends are the port: both, west or east. The ends at
    the other edge are then left as inner nodes.
    """
    if feed not in FEEDS:
        raise ZapadError(f"{network.cell}: no feed {feed!r}; choose one of {', '.join(FEEDS)}")
    found = statements(text, source)
    opening, ending = subcircuit(found, source)
    by_key = {}
    for site in network.sites:
        by_key.setdefault(site_key(site), []).append(site)

    # gather the device lines that the sites hold
    held = {}
    for index in range(opening + 1, ending):
        statement = found[index]
        if not statement.words or statement.words[0][0].upper() != "X":
            continue
        nets, model, parameters = split_instance(statement, source)
        if model not in MOS | DIODES:
            continue
        key = device_key(model, nets, parameters)
        if key in by_key:
            count = {name.lower(): written for name, written in parameters}.get("m", "1")
            held.setdefault(key, []).append((index, nets, model, parameters, int(value(count))))
    missing = [key for key in by_key if key not in held]
    if missing:
        model, nets, _ = missing[0]
        raise ZapadError(f"{source}: no {model} on {' '.join(nets)} for the layout's "
                         f"{by_key[missing[0]][0].group} sites")

    # write each held line once for each site that takes part of it
    replaced = {}
    for key, lines in held.items():
        sites = by_key[key]
        table = shares([line[4] for line in lines], [site.count for site in sites], f"{source}: {key[0]}")
        for row, (index, nets, model, parameters, _) in enumerate(lines):
            name = found[index].words[0]
            written = []
            for column, site in enumerate(sites):
                if table[row][column] == 0:
                    continue
                nodes = {net.lower(): node for net, node in site.nodes}
                renamed = [nodes.get(net.lower(), net) for net in nets]
                rest = [f"{parameter}={written_value}" for parameter, written_value in parameters
                        if parameter.lower() != "m"]
                written.append(" ".join([f"{name}_{site.group}{column}"] + renamed + [model] + rest
                                        + [f"m={table[row][column]}"]))
            replaced[index] = written

    # A title of the netlist gives way to this one.
    first = 1 if found and not found[0].words and found[0].raw[0].startswith("*") else 0
    lines = [title_line]
    for index, statement in enumerate(found[first:], start=first):
        if index == ending:
            edges = {node: port for node, port in network.edge_nodes().items()
                     if feed == "both" or node == network.edge(port, feed)}
            for number, resistor in enumerate(network.resistors):
                a, b = edges.get(resistor.a, resistor.a), edges.get(resistor.b, resistor.b)
                # Both edges are the port in the netlist, so a resistor between them carries nothing.
                if a == b:
                    continue
                lines.append(f"Rwire{number} {a} {b} {resistor.ohms:.6g} tc1={resistor.tc1:g}")
        lines += replaced.get(index, statement.raw)
    return "\n".join(lines) + "\n"
