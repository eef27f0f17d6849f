"""Kit paths and corners."""

import os
from dataclasses import dataclass
from pathlib import Path

from . import ZapadError


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def model_libs(self):
        mos = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}[self.process]
        res = {"tt": "res_typ", "ss": "res_wcs", "ff": "res_bcs"}[self.process]
        cap = {"tt": "cap_typ", "ss": "cap_wcs", "ff": "cap_bcs"}[self.process]
        dio = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff"}[self.process]
        return [("cornerMOShv.lib", mos), ("cornerMOSlv.lib", mos),
                ("cornerRES.lib", res), ("cornerCAP.lib", cap),
                ("cornerDIO.lib", dio)]


# the corners of the kit's I/O library, as in the specification
CORNERS = {
    "typ": Corner("typ", "tt", 3.3, 25),
    "slow": Corner("slow", "ss", 3.0, 125),
    "fast": Corner("fast", "ff", 3.6, -40),
}


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise ZapadError(f"unknown corner '{name}'; choose one of {', '.join(CORNERS)}") from None


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root) / "ihp-sg13g2"
    if not path.is_dir():
        raise ZapadError(f"IHP SG13G2 kit not found at {path}; set PDK_ROOT")
    return path


def kit_file(relative):
    """Return a file under the kit, or stop with a clear message."""
    path = pdk_root() / relative
    if not path.exists():
        raise ZapadError(f"kit file missing: {path}")
    return path


def model_dir():
    return kit_file("libs.tech/ngspice/models")


def osdi_files():
    names = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    return [kit_file(f"libs.tech/ngspice/osdi/{name}") for name in names]


def klayout_tech():
    return kit_file("libs.tech/klayout")
