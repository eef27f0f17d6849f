"""Layout and abstract of a cell."""

from pathlib import Path

import klayout.db as kdb

from .. import ZapadError
from . import clamp, lef, pad, row
from .layers import METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2

RAILS = ("VDD", "VDD_ESD")
PADS = {"iosafe_in": pad.InputPad}


def generator(cell):
    """The generator of a cell, and the size that it draws."""
    if cell.name in row.ROWS:
        return row_generator(cell)
    if cell.name in PADS:
        return PADS[cell.name](cell.name), (pad.WIDTH, pad.HEIGHT)
    if cell.rail in RAILS:
        return clamp.Clamp(cell.name, cell.rail), (clamp.WIDTH, clamp.HEIGHT)
    raise ZapadError(f"{cell.name} has no layout generator: only the clamps to {' or '.join(RAILS)} "
                     f"and {', '.join(PADS)} are drawn")


def row_generator(cell):
    """A row of blocks, each checked against its plan; blocks of one cell share one drawer."""
    from ..cells import cell as find_cell

    drawers, blocks = {}, []
    for number, placement in enumerate(row.ROWS[cell.name], start=1):
        try:
            block = find_cell(placement.cell)
        except ZapadError as error:
            raise ZapadError(f"{cell.name}: block {number}: {error}") from None
        if block.name in row.ROWS:
            raise ZapadError(f"{cell.name}: block {number} ({block.name}) is itself a row")
        if block.name not in drawers:
            drawers[block.name] = check(block)
        blocks.append((placement, *drawers[block.name]))
    drawer = row.Row(cell.name, blocks)
    return drawer, (drawer.width, drawer.height)


def check(cell):
    drawer, (width, height) = generator(cell)
    if (round(cell.width_um * 1000), round(cell.height_um * 1000)) != (width, height):
        raise ZapadError(f"{cell.name} is planned {cell.width_um:g} by {cell.height_um:g} um, "
                         f"and its generator draws {width / 1000:g} by {height / 1000:g} um")
    return drawer, (width, height)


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


def abstract(drawer, size, path, name):
    """Bus and signal pins; Metal1 and Metal2 blocked, and above them whatever is no pin."""
    drawing = drawer.drawing
    pins = drawer.merged_pins() if isinstance(drawer, row.Row) else row.block_pins(drawer)
    obstructions = []
    for layer in (METAL1, METAL2):
        blocked = kdb.Region(drawing.merged(layer).bbox())
        for pieces in pins.values():
            blocked -= sum((region for pin_layer, region in pieces if pin_layer == layer), kdb.Region())
        obstructions.append((layer, blocked))
    for layer in (METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2):
        pinned = sum((region for pieces in pins.values() for pin_layer, region in pieces if pin_layer == layer),
                     kdb.Region())
        obstructions.append((layer, drawing.merged(layer) - pinned))
    lef.write(path, name, *size, pins, obstructions)


def build_cell(cell, out_dir):
    """Write out_dir/gds/CELL.gds and out_dir/lef/CELL.lef; returns both paths."""
    drawer, size = check(cell)
    out_dir = Path(out_dir)
    gds_path = out_dir / "gds" / f"{cell.name}.gds"
    lef_path = out_dir / "lef" / f"{cell.name}.lef"
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    lef_path.parent.mkdir(parents=True, exist_ok=True)

    drawer.draw()
    component = assemble(cell.name, drawer.drawing)
    try:
        write_gds(component, gds_path)
    finally:
        component.delete()
    abstract(drawer, size, lef_path, cell.name)
    return gds_path, lef_path


def network(cell):
    """The drawn block's lumped wiring network."""
    drawer, _ = check(cell)
    if not hasattr(drawer, "network"):
        raise ZapadError(f"{cell.name} has no wiring network")
    drawer.draw()
    return drawer.network()
