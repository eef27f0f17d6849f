"""Device shapes from ihp-gdsfactory."""

from functools import cache

import klayout.db as kdb

from .layers import DEVICE_LAYERS, ESD_LAYERS, METAL1


@cache
def pdk():
    import gdsfactory  # noqa: F401  (the PDK needs gdsfactory loaded first)
    import ihp
    from ihp import cells

    ihp.PDK.activate()
    return cells


# height of a 4 kV ESD diode as ihp-gdsfactory draws it
ESD_HEIGHT = 37_050


def shapes_of(component, layers=DEVICE_LAYERS):
    """{layer: merged Region in nm} of a component's drawing layers."""
    found = {}
    for layer in layers:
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


@cache
def esd_diode(name):
    """One of the kit's ESD diodes, with its nWell ring's outer corner at the origin."""
    shapes = shapes_of(getattr(pdk(), name)(), ESD_LAYERS)
    ring = shapes[METAL1].bbox()
    if (ring.left, ring.bottom, ring.height()) != (0, 0, ESD_HEIGHT):
        raise ValueError(f"{name} is drawn at {ring}, not from the origin and {ESD_HEIGHT} nm tall")
    return shapes


def esd_ring(shapes):
    """x span of the Metal1 guard ring's left side, where the ring can take Via1 from above."""
    ring = next(polygon for polygon in shapes[METAL1].each() if polygon.holes() and polygon.bbox().left == 0)
    inner = min(point.x for point in ring.each_point_hole(0))
    return ring.bbox().left, inner
