"""Wiring resistance on the discharge paths."""

import functools
import json
import time
from dataclasses import asdict, dataclass

from . import ROOT, ZapadError, diodes, kit, write_staged
from .cells import cell as find_cell
from .network import EDGES, Network, Resistor, Site, wire_text
from .reduce import read_parameters, split_instance, statements, value

# (port, group) of each block's table, the group's terminals taken on the port's net
TABLES = {
    "clamp_esdbus": [("VDD_ESD", "bigfet"), ("VSS", "bigfet")],
    "clamp_vdd": [("VDD", "bigfet"), ("VSS", "bigfet"), ("VDD", "bank"), ("VSS", "bank")],
    "iosafe_in": [("PAD", "d3"), ("VDD_ESD", "d3"), ("PAD", "dn"), ("VSS", "dn"), ("VDD", "d1"),
                  ("VDD_ESD", "d1"), ("PAD", "mn_in"), ("VSS", "mn_in"), ("PAD", "mp_in"), ("VDD_ESD", "mp_in")],
}

# The main path of each stress mode through the blocks, whose wiring the allowances below bound
# at the slow corner. ND counts clamp_vdd alone, without D1 and clamp_esdbus beside it.
PATHS = {
    "PS": [("iosafe_in", "PAD", "d3"), ("iosafe_in", "VDD_ESD", "d3"),
           ("clamp_esdbus", "VDD_ESD", "bigfet"), ("clamp_esdbus", "VSS", "bigfet")],
    "PD": [("iosafe_in", "PAD", "d3"), ("iosafe_in", "VDD_ESD", "d3"),
           ("clamp_esdbus", "VDD_ESD", "bigfet"), ("clamp_esdbus", "VSS", "bigfet"),
           ("clamp_vdd", "VSS", "bank"), ("clamp_vdd", "VDD", "bank")],
    "NS": [("iosafe_in", "PAD", "dn"), ("iosafe_in", "VSS", "dn")],
    "ND": [("iosafe_in", "PAD", "dn"), ("iosafe_in", "VSS", "dn"),
           ("clamp_vdd", "VSS", "bigfet"), ("clamp_vdd", "VDD", "bigfet")],
}
PD_BLOCKS = list(dict.fromkeys(name for name, _, _ in PATHS["PD"]))

# stress budget: 1.33 A at the slow corner, with the pad 0.1 V under the 5.3 V row
STRESS_A = 1.33
TARGET_V = 5.2

# stress budget terms besides the pad diodes, at 1.33 A and slow
BUS_V = 0.09                # VDD_ESD from the pad to clamp_esdbus
ESDBUS_CLAMP_V = 1.94
RETURN_V = 1.30             # return bank of clamp_vdd, VSS to VDD
SLICE_BUS_OHM = 0.21        # the slice's VDD and VSS buses from the pad to clamp_vdd
VDD_CLAMP_V = 2.62

# PS and NS are held to about half of their room. The slice's own share of PD is wiring
# outside the blocks, which no block's network holds.
HELD = {"PS": 0.6, "NS": 1.2}
PD_SHARE = {"iosafe_in": 0.22, "clamp_esdbus": 0.06, "clamp_vdd": 0.06, "slice": 0.05}

# pad diodes of iosafe_in: kit device and its nets on the pins VDD, PAD and VSS, None for any
PAD_DIODES = {"D3": ("diodevdd_4kv", ("VDD_ESD", "PAD", None)),
              "DN": ("diodevss_4kv", (None, "PAD", "VSS"))}


@dataclass(frozen=True)
class Budget:
    counts: dict        # devices of each pad diode
    drops: dict         # volts of each pad diode at STRESS_A
    sums: dict          # volts of each mode before its wiring
    rooms: dict         # ohms that would bring each mode to TARGET_V
    allowance: dict     # ohms of each mode's wiring


def pad_diodes(schematic=None):
    """{name: count} of the pad diodes in iosafe_in's schematic, or in the one given."""
    path = schematic or find_cell("iosafe_in").schematic
    try:
        text = path.read_text()
    except OSError as error:
        raise ZapadError(f"can't read the schematic {path}: {error.strerror or error}") from None
    return count_pad_diodes(text, path)


def count_pad_diodes(text, source):
    """{name: count} of the pad diodes in a netlist, each line counted m times."""
    counts = dict.fromkeys(PAD_DIODES, 0)
    for statement in statements(text, source):
        if not statement.words or not statement.words[0].lower().startswith("x"):
            continue
        nets, model, parameters = split_instance(statement, source)
        for name, (device, pins) in PAD_DIODES.items():
            if model == device and len(nets) == 3 and all(pin in (None, net) for pin, net in zip(pins, nets)):
                multiplier = read_parameters(statement, parameters, f"{source}:{statement.number}").get("m", "1")
                counts[name] += round(value(multiplier))
    empty = [name for name, count in counts.items() if count == 0]
    if empty:
        raise ZapadError(f"{source} holds no {' and no '.join(empty)}")
    return counts


def recount(library=None, schematic=None):
    """The stress budget from the kit's diode models and iosafe_in's schematic."""
    temp = kit.corner("slow").temp
    counts = pad_diodes(schematic)
    drops = {name: diodes.bank_voltage(device, counts[name], STRESS_A, temp, library)
             for name, (device, _) in PAD_DIODES.items()}
    sums = {"PS": drops["D3"] + BUS_V + ESDBUS_CLAMP_V,
            "PD": drops["D3"] + BUS_V + ESDBUS_CLAMP_V + RETURN_V,
            "NS": drops["DN"],
            "ND": drops["DN"] + SLICE_BUS_OHM * STRESS_A + VDD_CLAMP_V}
    rooms = {mode: (TARGET_V - volts) / STRESS_A for mode, volts in sums.items()}
    for mode, room in rooms.items():
        if room <= 0:
            raise ZapadError(f"{mode} sums to {sums[mode]:.3f} V before its wiring, with no room under {TARGET_V} V")
    allowance = {mode: min(HELD.get(mode, room), room) for mode, room in rooms.items()}
    return Budget(counts, drops, sums, rooms, allowance)


@functools.cache
def budget():
    """The stress budget, counted once a run."""
    return recount()


def over(found):
    """Names in a {name: (ohms, limit)} whose ohms exceed their limit."""
    return [name for name, (ohms, limit) in found.items() if ohms > limit]


# metal temperatures of the tables: room and the slow corner, where the budget is kept
ROOM, SLOW = 27.0, 125.0


def write_network(cell):
    """Draw the block, join its network to the reduced netlist, and write both."""
    from .layout.build import network

    start = time.monotonic()
    print(f"network {cell.name}: drawing", flush=True)
    source = cell.netlist("reduced")
    wires = network(cell)
    drawn = len(wires.resistors)
    wires.simplify()
    shown = source.relative_to(ROOT)
    title = (f"* {cell.name}, netlist with lumped wiring resistance generated by "
             f"`python -m zapadfailsafe network {cell.name}` from {shown}")
    text = wire_text(source.read_text(), source, wires, title)

    record = {"cell": cell.name, "ports": list(wires.ports),
              "resistors": [asdict(resistor) for resistor in wires.resistors],
              "sites": [asdict(site) for site in wires.sites]}
    write_staged(cell.resistive.with_suffix(".json"), json.dumps(record, indent=0) + "\n")
    target = write_staged(cell.resistive, text)
    print(f"network {cell.name}: {drawn} resistors as drawn, {len(wires.resistors)} after eliminating inner "
          f"nodes, {len(wires.sites)} sites in "
          f"{', '.join(wires.groups())}; wrote {target} in {time.monotonic() - start:.1f} s", flush=True)
    return wires


def load(name, folder=None):
    """The network that `network CELL` wrote beside the cell's resistive netlist, or in folder."""
    path = folder / f"{name}.json" if folder else find_cell(name).resistive.with_suffix(".json")
    if not path.is_file():
        raise ZapadError(f"no network {path}; run `make extract` first")
    try:
        record = json.loads(path.read_text())
        wires = Network(record["cell"], record["ports"])
        wires.resistors = [Resistor(**resistor) for resistor in record["resistors"]]
        wires.sites = [Site(site["group"], site["model"], tuple(site["nets"]), site["count"],
                            tuple(tuple(pair) for pair in site["nodes"]), site["length_um"])
                       for site in record["sites"]]
    except (ValueError, KeyError, TypeError) as error:
        raise ZapadError(f"can't read the network {path}: {error}") from None
    if wires.cell != name:
        raise ZapadError(f"{path} holds the network of {wires.cell}, not {name}")
    return wires


def table(wires, temperature, feed="both"):
    """[(port, group, ohms)] of a block at one metal temperature, its buses fed from these edges."""
    try:
        rows = TABLES[wires.cell]
    except KeyError:
        raise ZapadError(f"{wires.cell} has no resistance table; the tables hold {', '.join(TABLES)}") from None
    return [(port, group, wires.point_to_point(port, group, temperature=temperature, feed=feed))
            for port, group in rows]


def worse_edge(wires, steps, temperature=SLOW):
    """The abutment edge whose feed alone gives a block's steps of a path more resistance."""
    return max(EDGES, key=lambda side: block_sum(wires, steps, temperature, side))


def block_sum(wires, steps, temperature, feed):
    """Ohms of one block's steps of a path. The feed worse reads the edge that gives more."""
    if feed == "worse":
        feed = worse_edge(wires, steps, temperature)
    return sum(wires.point_to_point(port, group, temperature=temperature, feed=feed) for port, group in steps)


def path_sums(networks, temperature=SLOW, feed="both"):
    """{mode: (ohms, allowance)} of the blocks' wiring along each mode's path."""
    allowance = budget().allowance
    sums = {}
    for mode, steps in PATHS.items():
        total = 0.0
        for name in dict.fromkeys(name for name, _, _ in steps):
            if name not in networks:
                raise ZapadError(f"the {mode} path needs the network of {name}")
            own = [(port, group) for block, port, group in steps if block == name]
            total += block_sum(networks[name], own, temperature, feed)
        sums[mode] = (total, allowance[mode])
    return sums


def pd_shares(networks, temperature=SLOW, feed="both"):
    """{block: (ohms, share)} of each block's part of the PD path."""
    found = {}
    for name in PD_BLOCKS:
        own = [(port, group) for block, port, group in PATHS["PD"] if block == name]
        found[name] = (block_sum(networks[name], own, temperature, feed), PD_SHARE[name])
    return found


def print_budget():
    """Print the terms of the stress budget and the allowance of each mode."""
    found = budget()
    print(f"stress budget at {STRESS_A} A and the slow corner, the pad held under {TARGET_V} V")
    for name, (device, _) in PAD_DIODES.items():
        print(f"  {name}: {found.counts[name]} {device} in parallel, {found.drops[name]:.3f} V")
    print(f"  {'mode':<6}  {'sum V':>8}  {'room ohm':>8}  {'allowance':>9}")
    for mode in PATHS:
        print(f"  {mode:<6}  {found.sums[mode]:>8.3f}  {found.rooms[mode]:>8.3f}  {found.allowance[mode]:>9.3f}")
    print("  PD shares: " + ", ".join(f"{name} {share:g}" for name, share in PD_SHARE.items()) + " ohm")


def print_table(name, temperature=None):
    """Print a block's point-to-point table, or with name 'paths' the sums of every mode."""
    temperatures = [temperature] if temperature is not None else [ROOM, SLOW]
    hot = temperatures[-1]
    columns = [(one, "both") for one in temperatures] + [(hot, side) for side in EDGES]
    heads = [f"{one:g} C" + ("" if feed == "both" else f" {feed}") for one, feed in columns]
    if name == "paths":
        networks = {one: load(one) for one in TABLES}
        print_budget()
        columns = columns[:-2] + [(hot, "worse")]
        heads = heads[:-2] + [f"{hot:g} C worse"]
        print("ohm, buses fed from both edges, or from the worse edge of each block")
        print(f"{'mode':<6}" + "".join(f"  {head:>12}" for head in heads) + "  allowance")
        sums = [path_sums(networks, one, feed) for one, feed in columns]
        allowance = budget().allowance
        for mode in PATHS:
            print(f"{mode:<6}" + "".join(f"  {one[mode][0]:>12.4f}" for one in sums) + f"  {allowance[mode]:>9.3f}")
        print(f"PD shares at {hot:g} C (both edges, worse edge):")
        both, worse = pd_shares(networks, hot), pd_shares(networks, hot, "worse")
        for block, (ohms, share) in both.items():
            print(f"  {block:<14} {ohms:.4f}  {worse[block][0]:.4f} ohm of {share:.3f}")
        return
    wires = load(find_cell(name).name)
    rows = [table(wires, one, feed) for one, feed in columns]
    print("ohm, buses fed from both edges, or from the west (x = 0) or east edge alone")
    print(f"{'port':<8}  {'devices':<7}" + "".join(f"  {head:>12}" for head in heads))
    for number, (port, group, _) in enumerate(rows[0]):
        print(f"{port:<8}  {group:<7}" + "".join(f"  {row[number][2]:>12.4f}" for row in rows))
