"""LEF abstract of a clamp."""

import klayout.db as kdb

from .layers import METALS

USES = {"VDD": "POWER", "VDD_ESD": "POWER", "VSS": "GROUND"}
LAYER_NAMES = {layer: name for name, layer in METALS.items()}


def microns(value):
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return text if text != "-0" else "0"


def rectangles(region):
    """Boxes that tile a Manhattan region, in a fixed order."""
    boxes = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            boxes.append(piece.bbox())
    return sorted(boxes, key=lambda one: (one.bottom, one.left, one.top, one.right))


def rect_line(one):
    return f"        RECT {microns(one.left)} {microns(one.bottom)} {microns(one.right)} {microns(one.top)} ;"


def write(path, name, width, height, pins, obstructions):
    """pins: {net: [(layer, Region)]}; obstructions: [(layer, Region)]."""
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}",
             "  CLASS BLOCK ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {microns(width)} BY {microns(height)} ;",
             "  SYMMETRY X Y ;"]
    for net in sorted(pins):
        lines += [f"  PIN {net}", "    DIRECTION INOUT ;", f"    USE {USES[net]} ;", "    PORT"]
        for layer, region in pins[net]:
            lines.append(f"      LAYER {LAYER_NAMES[layer]} ;")
            lines += [rect_line(one) for one in rectangles(region)]
        lines += ["    END", f"  END {net}"]
    lines.append("  OBS")
    for layer, region in obstructions:
        if region.is_empty():
            continue
        lines.append(f"    LAYER {LAYER_NAMES[layer]} ;")
        lines += [rect_line(one)[2:] for one in rectangles(region)]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    path.write_text("\n".join(lines))
