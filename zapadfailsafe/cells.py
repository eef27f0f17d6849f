"""The library's cells."""

from dataclasses import dataclass

from . import BUILD, EXTRACTED, PEX, REDUCED, RESISTIVE, ROOT, ZapadError

# where each extraction route writes its netlist
ROUTES = {"magic": EXTRACTED, "kpex": PEX}

# klayout-pex's resistance-only extraction at full resolution, and its copy for the benches
FULLRES = BUILD / "fullres"

# Each kind of netlist that a cell hands out, with the step that writes it. The benches and the
# tests find every netlist through Cell.netlist.
KINDS = {
    "resistive": "run `make extract` first",                 # the reduced one with the lumped wiring
    "reduced": "run `make extract` first",                   # fingers merged, no wire resistance
    "extracted": "run `make extract` first",                 # one MOS instance a drawn finger
    "schematic": "",
    "fullres": "tests/test_wiring_runs.py writes iosafe_in's",  # klayout-pex, resistance only, every shape
}

# The commands offer every kind but fullres, which only iosafe_in has, while a bench also takes
# the clamps.
BENCH_KINDS = tuple(kind for kind in KINDS if kind != "fullres")


def known(kind):
    if kind not in KINDS:
        raise ZapadError(f"unknown netlist '{kind}'; choose one of {', '.join(KINDS)}")
    return kind


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    rail: str = ""          # the supply that a clamp clamps to VSS
    width_um: float = 0.0
    height_um: float = 180.0
    extraction: str = "magic"   # or "kpex" for a cell with ESD diodes, which Magic can't extract

    @property
    def schematic(self):
        return ROOT / "cells" / f"{self.name}.spice"

    @property
    def extracted(self):
        """The full extracted netlist, from signoff extract (Magic) or klayout-pex."""
        try:
            return ROUTES[self.extraction] / f"{self.name}.spice"
        except KeyError:
            raise ZapadError(f"{self.name}: unknown extraction '{self.extraction}'; "
                             f"choose one of {', '.join(ROUTES)}") from None

    @property
    def reduced(self):
        return REDUCED / f"{self.name}.spice"

    @property
    def resistive(self):
        return RESISTIVE / f"{self.name}.spice"

    @property
    def fullres_extraction(self):
        """klayout-pex's resistance-only netlist, as fullres.extract writes it."""
        return FULLRES / f"{self.name}.spice"

    @property
    def fullres(self):
        """The full-resolution netlist with the schematic's ports, which the benches run."""
        return FULLRES / f"{self.name}.sim.spice"

    def netlist(self, kind, hint=""):
        """The path of this cell's netlist of one kind, which must exist. The hint ends the message
        of a missing netlist."""
        path = getattr(self, known(kind))
        if not path.is_file():
            if kind == "schematic":
                raise ZapadError(f"schematic missing: {path}")
            raise ZapadError(f"no {kind} netlist {path}; {KINDS[kind]}{hint}")
        return path


CELLS = {
    "clamp_vdd": Cell("clamp_vdd", ("VDD", "VDD_ESD", "VSS"), rail="VDD", width_um=240.0,
                      extraction="kpex"),
    "clamp_esdbus": Cell("clamp_esdbus", ("VDD", "VDD_ESD", "VSS"), rail="VDD_ESD", width_um=240.0),
    "iosafe_in": Cell("iosafe_in", ("PAD", "Y", "VDD", "VDD_ESD", "VSS"), width_um=160.0, extraction="kpex"),
    # clamp_esdbus, iosafe_in, clamp_vdd and iosafe_in, abutted west to east
    "padrow_in": Cell("padrow_in", ("PAD1", "Y1", "PAD2", "Y2", "VDD", "VDD_ESD", "VSS"), width_um=800.0,
                      extraction="kpex"),
}


# the two clamps of a ring, which every pad deck instantiates beside its pad
CLAMPS = ("clamp_vdd", "clamp_esdbus")


def cell(name):
    try:
        return CELLS[name]
    except KeyError:
        raise ZapadError(f"unknown cell '{name}'; choose one of {', '.join(CELLS)}") from None


# klayout-pex orders the ports of its .subckt line by itself, so the benches take a copy of its
# netlist with the schematic's ports, by default written here
PORTED = BUILD / "benches" / "netlists"


def netlists(kind, names, copies=None, hint=""):
    """The netlist of one kind of each named cell, as the benches instantiate it."""
    kind = known(kind)
    return find([(name, kind) for name in names], copies, hint)


def find(wanted, copies=None, hint=""):
    """The netlist of each (cell name, kind), as the benches instantiate it.

    Every netlist is found before any is copied, so that a missing one leaves nothing behind. A
    klayout-pex netlist is handed out as a copy with the schematic's ports in their order, in the
    folder copies."""
    found = [(cell(name), kind) for name, kind in wanted]
    paths = [each.netlist(kind, hint) for each, kind in found]
    return [with_schematic_ports(path, each, copies or PORTED) if kind == "extracted" and each.extraction == "kpex"
            else path for (each, kind), path in zip(found, paths)]


def with_schematic_ports(path, cell, folder):
    """A copy of a klayout-pex netlist whose .subckt line has the schematic's ports, in its order."""
    from . import reduce, write_staged

    text = reduce.with_schematic_ports(path.read_text(), path, reduce.schematic_ports(cell.schematic, cell.name))
    # staged, so that a bench started beside this one never reads half a copy
    write_staged(folder / path.name, text)
    return folder / path.name
