"""Device shapes from ihp-gdsfactory."""

from functools import cache

import klayout.db as kdb

from .layers import DEVICE_LAYERS


@cache
def pdk():
    import gdsfactory  # noqa: F401  (the PDK needs gdsfactory loaded first)
    import ihp
    from ihp import cells

    ihp.PDK.activate()
    return cells


def shapes_of(component):
    """{layer: merged Region in nm} of a component's drawing layers."""
    found = {}
    for layer in DEVICE_LAYERS:
        index = component.kcl.layout.find_layer(*layer)
        if index is None:
            continue
        region = kdb.Region(component.begin_shapes_rec(index))
        if component.kcl.dbu != 0.001:
            raise ValueError(f"unexpected database unit {component.kcl.dbu}")
        if not region.is_empty():
            found[layer] = region.merged()
    return found


@cache
def finger(kind, length_nm, width_nm=10_000):
    """One gate finger of a thick-oxide MOS: shapes with the source contacts at u = 0 and the finger along v."""
    cells = pdk()
    draw = {"nmos": cells.nmos_hv, "pmos": cells.pmos_hv}[kind]
    return shapes_of(draw(width=width_nm / 1000, length=length_nm / 1000, nf=1))


@cache
def rppd_segment(length_nm, width_nm):
    return shapes_of(pdk().rppd(dy=length_nm / 1000, dx=width_nm / 1000))
