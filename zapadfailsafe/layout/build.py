"""Clamp layout and abstract."""

from pathlib import Path

import klayout.db as kdb

from .. import ZapadError
from . import clamp, lef
from .layers import METAL1, METAL2, METAL3, METAL4, METAL5

RAILS = ("VDD", "VDD_ESD")


def check(cell):
    if cell.rail not in RAILS:
        raise ZapadError(f"{cell.name} has no layout generator: only clamps to {' or '.join(RAILS)} are drawn")
    size = (round(cell.width_um * 1000), round(cell.height_um * 1000))
    if size != (clamp.WIDTH, clamp.HEIGHT):
        raise ZapadError(f"{cell.name} is planned {cell.width_um:g} by {cell.height_um:g} um, "
                         f"and the clamp is drawn {clamp.WIDTH / 1000:g} by {clamp.HEIGHT / 1000:g} um")


def assemble(name, drawing):
    """Put the shapes into a gdsfactory component."""
    import gdsfactory as gf

    from .devices import pdk

    pdk()
    component = gf.Component()
    layout = component.kcl.layout
    for layer in sorted(drawing.shapes):
        region = drawing.shapes[layer].merged()
        component.shapes(layout.layer(*layer)).insert(region)
    for label in drawing.labels:
        text = kdb.Text(label.text, kdb.Trans(label.x, label.y))
        component.shapes(layout.layer(*label.layer)).insert(text)
    component.name = name
    return component


def write_gds(component, path):
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.write_context_info = False
    options.select_cell(component.cell_index())
    component.kcl.layout.write(str(path), options)


def abstract(clamp_drawing, path, name):
    drawing = clamp_drawing.drawing
    pins = {net: [(layer, region) for layer in metals] for net, (region, metals) in clamp_drawing.buses.items()}
    obstructions = []
    for layer in (METAL1, METAL2):
        obstructions.append((layer, kdb.Region(drawing.merged(layer).bbox())))
    for layer in (METAL3, METAL4, METAL5):
        obstructions.append((layer, clamp_drawing.island_areas.merged()))
    lef.write(path, name, clamp.WIDTH, clamp.HEIGHT, pins, obstructions)


def build_cell(cell, out_dir):
    """Write out_dir/gds/CELL.gds and out_dir/lef/CELL.lef; returns both paths."""
    check(cell)
    out_dir = Path(out_dir)
    gds_path = out_dir / "gds" / f"{cell.name}.gds"
    lef_path = out_dir / "lef" / f"{cell.name}.lef"
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    lef_path.parent.mkdir(parents=True, exist_ok=True)

    generator = clamp.Clamp(cell.name, cell.rail)
    drawing = generator.draw()
    component = assemble(cell.name, drawing)
    try:
        write_gds(component, gds_path)
    finally:
        component.delete()
    abstract(generator, lef_path, cell.name)
    return gds_path, lef_path
