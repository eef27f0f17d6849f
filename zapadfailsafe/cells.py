"""The library's cells."""

from dataclasses import dataclass

from . import EXTRACTED, PEX, ROOT, ZapadError

# where each extraction route writes its netlist
ROUTES = {"magic": EXTRACTED, "kpex": PEX}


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


CELLS = {
    "clamp_vdd": Cell("clamp_vdd", ("VDD", "VDD_ESD", "VSS"), rail="VDD", width_um=240.0,
                      extraction="kpex"),
    "clamp_esdbus": Cell("clamp_esdbus", ("VDD", "VDD_ESD", "VSS"), rail="VDD_ESD", width_um=240.0),
    "iosafe_in": Cell("iosafe_in", ("PAD", "Y", "VDD", "VDD_ESD", "VSS"), width_um=160.0, extraction="kpex"),
    # clamp_esdbus, iosafe_in, clamp_vdd and iosafe_in, abutted west to east
    "padrow_in": Cell("padrow_in", ("PAD1", "Y1", "PAD2", "Y2", "VDD", "VDD_ESD", "VSS"), width_um=800.0,
                      extraction="kpex"),
}


def cell(name):
    try:
        return CELLS[name]
    except KeyError:
        raise ZapadError(f"unknown cell '{name}'; choose one of {', '.join(CELLS)}") from None
