# layout generator: cut arrays, slit rows, the floorplan against the schematic, and the LEF writer

import re
from dataclasses import replace

import klayout.db as kdb
import pytest

from zapadfailsafe import ROOT, ZapadError
from zapadfailsafe.cells import CELLS
from zapadfailsafe.layout import build, clamp, lef, pad, ring, row
from zapadfailsafe.layout.drawing import span
from zapadfailsafe.layout.layers import text_of


def test_span_fits_cuts():
    assert span(0, 1_000, 200, 400, 100) == [300, 700]
    # one nm short of room for a single cut
    assert span(0, 399, 200, 400, 100) == []
    assert span(0, 400, 200, 400, 100) == [200]


def test_windows_skip_the_slit_rows():
    low, high = ring.SLIT_ROWS[0]
    pieces = ring.windows(7_000, 60_000)
    assert pieces == [(7_500, low - ring.SLIT_CLEARANCE), (high + ring.SLIT_CLEARANCE, 59_500)]
    # a band that holds no slit row keeps one window
    assert ring.windows(126_000, 134_000) == [(126_500, 133_500)]


@pytest.mark.parametrize("width", [80_000, 240_000])
def test_slit_rows_are_symmetric(width):
    holes = sorted(ring.slit_holes(width).each(), key=lambda one: (one.bbox().bottom, one.bbox().left))
    row = [one.bbox() for one in holes if one.bbox().bottom == ring.SLIT_ROWS[0][0]]
    assert row[0].left == width - row[-1].right
    assert len(holes) == 2 * len(row)
    # the bridge across an abutment is at least one slit long
    assert 2 * row[0].left >= ring.SLIT_LENGTH


def drawn_sizes(cell):
    return pad.drawn_sizes() if cell.name in build.PADS else clamp.drawn_sizes(cell.rail)


@pytest.mark.parametrize("name", sorted(name for name in CELLS if name not in row.ROWS))
def test_floorplan_matches_the_schematic(name):
    """Each device's total width in the floorplan equals the schematic's, summed by drain, gate and source."""
    cell = CELLS[name]
    wanted = {}
    for mos in clamp.schematic_sizes(cell.schematic):
        key = (mos.model.split("_")[-1], round(mos.l_um * 1000), mos.gate, frozenset((mos.source, mos.drain)))
        wanted[key] = wanted.get(key, 0) + round(mos.w_um * 1000)
    assert drawn_sizes(cell) == wanted


def test_pad_diodes_match_the_schematic():
    wanted = {}
    for line in CELLS["iosafe_in"].schematic.read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].startswith("diode"):
            key = (words[-1], tuple(words[1:4]))
            wanted[key] = wanted.get(key, 0) + 1
    assert pad.drawn_diodes() == wanted
    assert sum(wanted.values()) == 17


def test_clamp_refuses_another_rail():
    with pytest.raises(ValueError, match="VDD or VDD_ESD"):
        clamp.Clamp("clamp_nokit", "VDDO")


def test_build_refuses_a_planned_size_that_differs():
    cell = replace(CELLS["clamp_vdd"], width_um=80.0)
    with pytest.raises(ZapadError, match="planned 80 by 180 um, and its generator draws 240 by 180"):
        build.check(cell)


def test_lef_rectangles_cover_a_region_with_a_hole():
    region = kdb.Region(kdb.Box(0, 0, 10_000, 10_000)) - kdb.Region(kdb.Box(4_000, 4_000, 6_000, 6_000))
    boxes = lef.rectangles(region)
    tiled = kdb.Region()
    for one in boxes:
        tiled.insert(one)
    assert (tiled ^ region).is_empty()
    assert sum(one.area() for one in boxes) == region.area()
    assert lef.microns(-0) == "0" and lef.microns(1_250) == "1.25"


def lef_pin(text, name):
    """{layer: [rectangles in um]} of one pin, and its direction."""
    block = re.search(rf"(?ms)^  PIN {name}\n(.*?)^  END {name}\n", text)
    assert block, f"no pin {name}"
    direction = re.search(r"DIRECTION (\w+) ;", block[1])[1]
    shapes, layer = {}, None
    for line in block[1].splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            shapes.setdefault(layer, []).append(tuple(float(word) for word in words[1:5]))
    return direction, shapes


def test_pad_pins_sit_where_the_kit_puts_them():
    text = (ROOT / "lef" / "iosafe_in.lef").read_text()
    print("reading lef/iosafe_in.lef")
    assert "  CLASS BLOCK ;" in text and "  SIZE 160 BY 180 ;" in text
    direction, shapes = lef_pin(text, "PAD")
    assert direction == "INOUT"
    # the edge that the bond pad joins, centred as the platform centres it on an 80 um cell
    assert shapes == {layer: [(45.0, 0.0, 115.0, 3.0)]
                      for layer in ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")}
    direction, shapes = lef_pin(text, "Y")
    assert direction == "OUTPUT"
    assert list(shapes) == ["Metal2"] and len(shapes["Metal2"]) == 1
    x0, y0, x1, y1 = shapes["Metal2"][0]
    assert y1 == 180.0 and y0 <= 140.0 and x1 - x0 >= 0.5


def test_lower_vss_band_keeps_clear_of_the_pad_on_topmetal2():
    direction, shapes = lef_pin((ROOT / "lef" / "iosafe_in.lef").read_text(), "VSS")
    lowest = {layer: min(rect[1] for rect in rects) for layer, rects in shapes.items()}
    assert lowest["TopMetal2"] == ring.TOPMETAL2_VSS_LOW / 1000 == 8.5
    assert all(lowest[layer] == 7.0 for layer in ("Metal3", "Metal4", "Metal5", "TopMetal1"))


def test_pad_labels_stand_along_the_bond_pad_edge():
    print("drawing iosafe_in's pins")
    drawer = pad.InputPad()
    drawer.draw_pins()
    places = sorted({(label.x, label.y) for label in drawer.drawing.labels if label.text == "PAD"})
    layers = {label.layer for label in drawer.drawing.labels if label.text == "PAD"}
    print(f"{len(places)} PAD labels on {len(layers)} layers, from x {places[0][0] / 1000:g} to {places[-1][0] / 1000:g} um")
    assert layers == {text_of(layer) for layer in pad.PAD_METALS}
    assert all(y == pad.LABEL_Y and pad.BOND_PAD[0] < x < pad.BOND_PAD[1] for x, y in places)
    assert places[0][0] - pad.BOND_PAD[0] <= pad.LABEL_PITCH and pad.BOND_PAD[1] - places[-1][0] <= pad.LABEL_PITCH
    assert all(after[0] - before[0] == pad.LABEL_PITCH for before, after in zip(places, places[1:]))
    assert sum(1 for label in drawer.drawing.labels if label.text == "PAD") == len(places) * len(pad.PAD_METALS)
    assert (pad.BOND_PAD[0] + pad.BOND_PAD[1]) // 2 == pad.WIDTH // 2 and pad.BOND_SIZE == 70_000


def test_bond_pad_pcell_covers_the_pin_edge():
    import json
    import os
    import shutil
    import subprocess

    from zapadfailsafe.kit import pdk_root
    from zapadfailsafe.layout.layers import METALS

    # Draw the kit's bondpad PCell with the parameters that the user guide states.
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    script = ROOT / "tests" / "cases" / "bondpad_boxes.py"
    environment = os.environ | {"KLAYOUT_PATH": str(pdk_root() / "libs.tech" / "klayout")}
    print(f"drawing bondpad with {pad.BOND_PCELL}", flush=True)
    done = subprocess.run([klayout, "-zz", "-rd", f"params={json.dumps(pad.BOND_PCELL)}", "-r", str(script)],
                          capture_output=True, text=True, env=environment, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    boxes = {}
    for line in done.stdout.splitlines():
        if line.startswith("box "):
            layer, *corners = line.split()[1:]
            boxes[tuple(int(part) for part in layer.split("/"))] = tuple(int(corner) for corner in corners)
    print("\n".join(f"  {layer}: {box}" for layer, box in sorted(boxes.items())), flush=True)

    # Centred below the pad edge, it covers the pin on every metal of the pin and no lower metal.
    half = pad.BOND_SIZE // 2
    centre = ((pad.BOND_PAD[0] + pad.BOND_PAD[1]) // 2, -half)
    for name in ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        x0, y0, x1, y1 = boxes[METALS[name]]
        assert (x0 + centre[0], y0 + centre[1], x1 + centre[0], y1 + centre[1]) == \
            (pad.BOND_PAD[0], -pad.BOND_SIZE, pad.BOND_PAD[1], 0), name
    assert METALS["Metal1"] not in boxes
    assert {METALS[name] for name in METALS if name != "Metal1"} == set(pad.PAD_METALS)


def test_bond_pad_script_fails_without_the_kit(tmp_path):
    import json
    import os
    import shutil
    import subprocess

    script = ROOT / "tests" / "cases" / "bondpad_boxes.py"
    environment = {key: value for key, value in os.environ.items() if key != "KLAYOUT_PATH"} | {"HOME": str(tmp_path)}
    done = subprocess.run([shutil.which("klayout"), "-zz", "-rd", f"params={json.dumps(pad.BOND_PCELL)}", "-r",
                           str(script)], capture_output=True, text=True, env=environment, timeout=300)
    print(f"without the kit's KLAYOUT_PATH: exit {done.returncode}, {(done.stdout + done.stderr).strip()[-120:]}")
    assert done.returncode != 0 and "box " not in done.stdout
