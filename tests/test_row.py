# abutted row padrow_in: size, placement, ports and refused blocks

import re
from dataclasses import replace

import klayout.db as kdb
import pytest

from zapadfailsafe import ROOT, ZapadError
from zapadfailsafe.cells import CELLS
from zapadfailsafe.cdl import write_cdl
from zapadfailsafe.layout import build, lef, ring, row
from zapadfailsafe.layout.drawing import Drawing
from zapadfailsafe.layout.layers import METAL3, METALS, TEXT
from zapadfailsafe.reduce import schematic_ports

ROW = CELLS["padrow_in"]
PORTS = ("PAD1", "Y1", "PAD2", "Y2", "VDD", "VDD_ESD", "VSS")
BLOCKS = ("clamp_esdbus", "iosafe_in", "clamp_vdd", "iosafe_in")


@pytest.fixture(scope="module")
def drawn():
    print("drawing padrow_in", flush=True)
    drawer, size = build.check(ROW)
    drawer.draw()
    print("drawing padrow_in: done", flush=True)
    return drawer, size


def test_size_is_the_sum_of_the_blocks(drawn):
    drawer, (width, height) = drawn
    widths = [round(CELLS[name].width_um * 1000) for name in BLOCKS]
    print(f"padrow_in: {width / 1000:g} by {height / 1000:g} um from {widths}")
    assert (width, height) == (sum(widths), 180_000) == (800_000, ring.HEIGHT)
    box = kdb.Box()
    for region in drawer.drawing.shapes.values():
        box += region.bbox()
    assert kdb.Box(0, 0, width, height).contains(box.p1) and kdb.Box(0, 0, width, height).contains(box.p2)


def test_blocks_abut_west_to_east(drawn):
    drawer, _ = drawn
    print("origins:", drawer.origins)
    assert drawer.origins == [("clamp_esdbus", 0, 0), ("iosafe_in", 240_000, 0),
                              ("clamp_vdd", 400_000, 0), ("iosafe_in", 640_000, 0)]


def test_ports_and_labels(drawn, tmp_path):
    drawer, size = drawn
    texts = {(number, TEXT) for number, _ in METALS.values()}
    labels = {label.text for label in drawer.drawing.labels}
    print("labels:", " ".join(sorted(labels)))
    assert labels == set(PORTS)
    assert all(label.layer in texts for label in drawer.drawing.labels)
    assert set(drawer.merged_pins()) == set(PORTS)
    assert ROW.ports == PORTS == schematic_ports(ROW.schematic, ROW.name)

    # Each pad's labels lie along its own bond-pad edge, centred on the block.
    pads = {}
    for label in drawer.drawing.labels:
        if label.text.startswith("PAD"):
            pads.setdefault(label.text, set()).add(label.x)
    assert {name: (min(places) + max(places)) // 2 for name, places in pads.items()} == {"PAD1": 320_000,
                                                                                           "PAD2": 720_000}

    print("writing the LEF and CDL of padrow_in")
    path = tmp_path / "padrow_in.lef"
    build.abstract(drawer, size, path, ROW.name)
    text = path.read_text()
    assert "  CLASS BLOCK ;" in text and "  SIZE 800 BY 180 ;" in text
    assert re.findall(r"(?m)^  PIN (\S+)$", text) == sorted(PORTS)
    assert text == (ROOT / "lef" / "padrow_in.lef").read_text(), "lef/padrow_in.lef is stale"
    cdl = tmp_path / "padrow_in.cdl"
    write_cdl(ROW, cdl)
    assert f".SUBCKT padrow_in {' '.join(PORTS)}" in cdl.read_text().splitlines()


def test_lef_reads_row_ports_as_their_blocks():
    assert [lef.block_port(net) for net in ("PAD1", "Y2", "VDD_ESD", "VSS")] == ["PAD", "Y", "VDD_ESD", "VSS"]


def test_missing_block_fails(monkeypatch):
    placements = list(row.ROWS["padrow_in"])
    placements[2] = row.Placement("clamp_nokit")
    monkeypatch.setitem(row.ROWS, "padrow_in", tuple(placements))
    print("padrow_in with clamp_nokit as its third block")
    with pytest.raises(ZapadError, match=r"padrow_in: block 3: unknown cell 'clamp_nokit'"):
        build.check(ROW)


def test_block_of_another_size_fails(monkeypatch):
    monkeypatch.setitem(CELLS, "clamp_vdd", replace(CELLS["clamp_vdd"], width_um=200.0))
    print("padrow_in with clamp_vdd planned 200 um wide")
    with pytest.raises(ZapadError, match="clamp_vdd is planned 200 by 180 um, and its generator draws 240"):
        build.check(ROW)


class Garbled:
    """A block that draws a stray rectangle and no buses."""

    def __init__(self):
        self.drawing = Drawing()
        self.ring = ring.Ring(self.drawing, 160_000)
        self.pins = {}

    def draw(self):
        self.drawing.rect(METAL3, 0, 0, 1_000, 1_000)


def test_garbled_block_fails():
    blocks = [(row.Placement("iosafe_in", (("PAD", "PAD1"),)), Garbled(), (160_000, ring.HEIGHT))]
    print("a row of one block that draws no buses")
    with pytest.raises(ZapadError, match=r"block 1 \(iosafe_in\) carries no VDD bus"):
        row.Row("padrow_in", blocks).draw()


def test_broken_bus_at_a_join_is_found():
    low, high = ring.RAIL_BAND
    whole = kdb.Region(kdb.Box(0, low, 20_000, high))
    assert row.crosses(whole, 10_000, ring.RAIL_BAND)
    cut = whole - kdb.Region(kdb.Box(9_800, 0, 10_200, ring.HEIGHT))
    assert not row.crosses(cut, 10_000, ring.RAIL_BAND)
    # metal that only narrows at the join still carries the bus
    narrowed = whole - kdb.Region(kdb.Box(10_000, low + 5_000, 12_000, high))
    assert row.crosses(narrowed, 10_000, ring.RAIL_BAND)
