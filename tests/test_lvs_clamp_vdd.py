# LVS of clamp_vdd without its VDD_ESD bus, and a check of that bus

import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from zapadfailsafe import BUILD
from zapadfailsafe.cdl import write_cdl
from zapadfailsafe.cells import CELLS
from zapadfailsafe.kit import kit_file
from zapadfailsafe.layout import ring
from zapadfailsafe.layout.layers import PIN, TEXT, TOPMETAL1, TOPMETAL2, TOPVIA1, TOPVIA2, text_of

CASES = Path(__file__).parent / "cases" / "lvs"
CELL = CELLS["clamp_vdd"]
GDS = BUILD / "gds" / "clamp_vdd.gds"
BUS = "VDD_ESD"
BUS_METALS = {"TopMetal1": TOPMETAL1, "TopMetal2": TOPMETAL2}

# kit deck, with the default switches of the kit's LVS runner
DECK = "libs.tech/klayout/tech/lvs/sg13g2.lvs"
SWITCHES = {"run_mode": "flat", "no_net_names": "false", "spice_comments": "false",
            "net_only": "false", "top_lvl_pins": "false", "no_simplify": "false",
            "no_series_res": "false", "no_parallel_res": "false", "combine_devices": "false",
            "purge": "false", "purge_nets": "false", "ignore_top_ports_mismatch": "false",
            "implicit_nets": ""}
DECK_TIME_LIMIT = 600
MATCHED = "Congratulations! Netlists match."
MISMATCHED = "Netlists don't match"

ESD_DIODES = {"diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv"}
POLY_RESISTOR = re.compile(r"^(R\S+ \S+ \S+) \$SUB=(\S+) \$\[(\w+)\]")


class CheckFailed(Exception):
    pass


class Schematic:
    def __init__(self, path):
        self.name = CELL.name
        self.schematic = path


def model_of(line):
    words = [word for word in line.split() if "=" not in word]
    return words[-1] if words else ""


def kit_form(line):
    """One CDL line in the form that the kit deck's netlist reader takes."""
    # Move the rppd bulk out of $SUB=, because the reader takes $SUB= only after a resistor value.
    line = POLY_RESISTOR.sub(r"\1 \2 \3", line)

    # Call the ESD diodes as D elements, because the reader takes an X call as an empty subcircuit.
    if line[:1] in ("x", "X") and model_of(line) in ESD_DIODES:
        line = "D" + line[1:]
    return line


def kit_cdl(cell, path):
    """Write the CDL of a schematic with VDD_ESD left out of its ports."""
    write_cdl(cell, path)
    lines = path.read_text().splitlines()
    headers = [number for number, line in enumerate(lines) if line.upper().startswith(".SUBCKT ")]
    if len(headers) != 1:
        raise CheckFailed(f"{path}: {len(headers)} .SUBCKT lines, expected one")
    header = headers[0]
    ports = lines[header].split()
    if BUS not in ports[2:]:
        raise CheckFailed(f"{BUS} is not a port of {cell.name} in {cell.schematic}")
    lines[header] = " ".join(word for word in ports if word != BUS)

    # The deck must see VDD_ESD as soon as a device sits on it.
    for number, line in enumerate(lines):
        if number == header or line.startswith("*"):
            continue
        if BUS in line.split():
            raise CheckFailed(f"a device of {cell.name} sits on {BUS}, so it can't be left out: {line}")
        lines[number] = kit_form(line)
    path.write_text("\n".join(lines) + "\n")
    return path


def run_deck(gds, cdl, folder, program="klayout"):
    """Run the kit's LVS deck in compare mode; return its log and report."""
    if shutil.which(program) is None:
        raise CheckFailed(f"{program} not found")
    log, report = folder / "lvs.log", folder / f"{CELL.name}.lvsdb"
    switches = dict(SWITCHES, input=gds, topcell=CELL.name, schematic=cdl, report=report, log=log,
                    target_netlist=folder / f"{CELL.name}_extracted.cir")
    command = [program, "-b", "-r", str(kit_file(DECK))]
    for key, value in switches.items():
        command += ["-rd", f"{key}={value}"]

    # run the deck
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=DECK_TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise CheckFailed(f"the kit LVS deck ran longer than {DECK_TIME_LIMIT} s") from None
    (folder / "klayout.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).splitlines()[-5:])
        raise CheckFailed(f"{program} stopped with code {done.returncode}:\n{tail}")
    return log, report


def log_says_match(log):
    if not log.is_file():
        raise CheckFailed(f"the kit LVS deck wrote no log {log}")
    text = log.read_text()
    if MISMATCHED in text:
        raise CheckFailed(f"the kit LVS deck says: {MISMATCHED} (see {log})")
    if MATCHED not in text:
        raise CheckFailed(f"the log {log} doesn't say that the netlists match")


def report_matches(report):
    """Every circuit pair of the LVS report matches, clamp_vdd among them."""
    if not report.is_file():
        raise CheckFailed(f"the kit LVS deck wrote no report {report}")
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(str(report))
    except RuntimeError as error:
        raise CheckFailed(f"cannot read the LVS report {report}: {error}") from None
    xref = lvs.xref()
    pairs = list(xref.each_circuit_pair()) if xref is not None else []
    good = (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning)
    bad = []
    for pair in pairs:
        names = [circuit.name if circuit else "(none)" for circuit in (pair.first(), pair.second())]
        if pair.status() not in good:
            bad.append(f"{names[0]} against {names[1]}: {pair.status()}")
    if bad:
        raise CheckFailed(f"the LVS report {report} holds circuits that don't match: " + "; ".join(bad))
    paired = [pair for pair in pairs if pair.first() and pair.second()
              and pair.first().name.lower() == pair.second().name.lower() == CELL.name]
    if not paired:
        raise CheckFailed(f"the LVS report {report} has no comparison of {CELL.name}")


def lvs(gds, cdl, folder):
    log, report = run_deck(gds, cdl, folder)
    log_says_match(log)
    report_matches(report)


# layout check of the VDD_ESD band

def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise CheckFailed(f"{path} is missing; run `make build`")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckFailed(f"cannot read {path}: {error}") from None
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [CELL.name]:
        raise CheckFailed(f"{path}: top cells {tops}, expected {CELL.name}")
    if abs(layout.dbu - 0.001) > 1e-9:
        raise CheckFailed(f"{path}: database unit {layout.dbu} um, expected 0.001")
    return layout


def polygons(layout, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(layout.top_cell().begin_shapes_rec(index))


def texts(layout, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Texts()
    return kdb.Texts(layout.top_cell().begin_shapes_rec(index))


def band_problems(layout):
    """Everything wrong with the VDD_ESD band on TopMetal1 and TopMetal2, as sentences."""
    problems = []
    width = round(CELL.width_um * 1000)
    extent = layout.top_cell().bbox()
    if (extent.left, extent.right) != (0, width):
        problems.append(f"the cell spans x {extent.left} to {extent.right} nm, planned 0 to {width}")
    strip = kdb.Region(kdb.Box(0, ring.RAIL_BAND[0], width, ring.RAIL_BAND[1]))

    # one piece a metal, across the cell, with its own label only
    bands = {}
    for name, layer in BUS_METALS.items():
        band = polygons(layout, layer).merged().overlapping(strip)
        bands[name] = band
        if band.count() != 1:
            problems.append(f"the {BUS} band on {name} is {band.count()} pieces, not one")
        elif band.bbox().left > 0 or band.bbox().right < width:
            problems.append(f"the {BUS} band on {name} runs from x {band.bbox().left} to "
                            f"{band.bbox().right} nm, short of the cell's 0 to {width}")
        names = {text.string for text in texts(layout, text_of(layer)).interacting(band).each()}
        if BUS not in names:
            problems.append(f"no {BUS} label on the {name} band")
        others = set()
        for datatype in (layer[1], PIN, TEXT):
            found = texts(layout, (layer[0], datatype)).interacting(band).each()
            others |= {text.string for text in found if text.string != BUS}
        if others:
            problems.append(f"other labels on the {name} band: {', '.join(sorted(others))}")

    # TopVia2 between the bands, and onto nothing else
    lower, upper = bands["TopMetal1"], bands["TopMetal2"]
    vias = polygons(layout, TOPVIA2)
    if vias.inside(lower).inside(upper).is_empty():
        problems.append("no TopVia2 joins the TopMetal1 and TopMetal2 bands")
    stray = vias.interacting(lower + upper).not_inside(lower & upper)
    if not stray.is_empty():
        problems.append(f"{stray.count()} TopVia2 touch a band without lying on both, "
                        f"first at {stray.bbox().center()}")

    # nothing down from TopMetal1
    under = polygons(layout, TOPVIA1).interacting(lower)
    if not under.is_empty():
        problems.append(f"{under.count()} TopVia1 under the TopMetal1 band connect {BUS} downwards, "
                        f"first at {under.bbox().center()}")
    return problems


def check_band(path):
    problems = band_problems(read_layout(path))
    if problems:
        raise CheckFailed(f"{path}: " + "; ".join(problems))


# tests

@pytest.fixture(scope="module")
def layout_file():
    if not GDS.is_file():
        pytest.fail(f"{GDS} is missing; run `make build`")
    return GDS


def test_clamp_vdd_matches_without_its_bus(layout_file, tmp_path):
    cdl = kit_cdl(CELL, tmp_path / "clamp_vdd.cdl")
    print(f"running the kit LVS deck on {layout_file.name} against {cdl.name} without {BUS}")
    lvs(layout_file, cdl, tmp_path)
    print("netlists match")


def test_vdd_esd_band_is_whole(layout_file):
    print(f"checking the {BUS} band of {layout_file.name}")
    check_band(layout_file)
    print("band whole, labelled, joined by TopVia2 and without TopVia1")


# faults for the LVS part

def test_missing_bank_diode_fails(layout_file, tmp_path):
    cdl = kit_cdl(CELL, tmp_path / "clamp_vdd.cdl")
    lines = cdl.read_text().splitlines()
    bank = [number for number, line in enumerate(lines) if model_of(line) == "diodevss_4kv"]
    assert bank, "no diodevss_4kv in the CDL"
    print(f"leaving out {lines[bank[-1]].split()[0]} of {len(bank)} bank diodes")
    del lines[bank[-1]]
    cdl.write_text("\n".join(lines) + "\n")

    log, report = run_deck(layout_file, cdl, tmp_path)
    with pytest.raises(CheckFailed, match="don't match"):
        log_says_match(log)
    with pytest.raises(CheckFailed, match="don't match"):
        report_matches(report)
    print("both the log and the report say mismatch")


def test_cdl_refuses_a_device_on_the_bus(tmp_path):
    print("schematic with a diode on VDD_ESD")
    with pytest.raises(CheckFailed, match=f"sits on {BUS}"):
        kit_cdl(Schematic(CASES / "device_on_bus.spice"), tmp_path / "clamp_vdd.cdl")


def test_cdl_refuses_a_schematic_without_the_bus_port(tmp_path):
    print("schematic without the VDD_ESD port")
    with pytest.raises(CheckFailed, match="is not a port"):
        kit_cdl(Schematic(CASES / "no_bus_port.spice"), tmp_path / "clamp_vdd.cdl")


def test_kit_form_of_the_cdl_lines():
    print("rppd and ESD diode lines in the kit reader's form")
    assert kit_form("Rr1 VDD r1 $SUB=VSS $[rppd] w=0.5u l=24u") == "Rr1 VDD r1 VSS rppd w=0.5u l=24u"
    assert kit_form("xbank1 VDD VDD VSS diodevss_4kv") == "Dbank1 VDD VDD VSS diodevss_4kv"
    # a line with a value is already readable
    assert kit_form("Rr1 VDD r1 0 $SUB=VSS $[rppd]") == "Rr1 VDD r1 0 $SUB=VSS $[rppd]"
    assert kit_form("Mbig1 VDD GATE VSS VSS sg13_hv_nmos w=1u") == "Mbig1 VDD GATE VSS VSS sg13_hv_nmos w=1u"


@pytest.mark.parametrize("program, message", [
    ("nokit-klayout", "not found"),
    ("false", "stopped with code 1"),
])
def test_deck_that_cannot_run_fails(program, message, tmp_path):
    print(f"deck run with {program}")
    with pytest.raises(CheckFailed, match=message):
        run_deck(GDS, tmp_path / "clamp_vdd.cdl", tmp_path, program=program)


@pytest.mark.parametrize("log_text, message", [
    (None, "wrote no log"),
    (f"INFO : Starting\nERROR : {MISMATCHED}\n", "don't match"),
    ("INFO : Starting SG13G2 LVS Comparison\n", "doesn't say"),
])
def test_log_without_a_match_fails(log_text, message, tmp_path):
    print(f"log: {log_text!r}")
    log = tmp_path / "lvs.log"
    if log_text is not None:
        log.write_text(log_text)
    with pytest.raises(CheckFailed, match=message):
        log_says_match(log)


@pytest.mark.parametrize("report_text, message", [
    (None, "wrote no report"),
    ("#%lvsdb-klayout\nJ(\n W(clamp_vdd\n", "cannot read"),
    # KLayout reads this as an empty report
    ("not an LVS report\n", "no comparison of clamp_vdd"),
])
def test_missing_or_garbled_report_fails(report_text, message, tmp_path):
    print(f"report: {report_text!r}")
    report = tmp_path / "clamp_vdd.lvsdb"
    if report_text is not None:
        report.write_text(report_text)
    with pytest.raises(CheckFailed, match=message):
        report_matches(report)


# faults for the layout part

def cut_band(layer, box):
    def plant(layout):
        shapes = layout.top_cell().shapes(layout.layer(*layer))
        metal = kdb.Region(shapes) - kdb.Region(box)
        shapes.clear()
        shapes.insert(metal)
        return 1
    return plant


def add_box(layer, box):
    def plant(layout):
        layout.top_cell().shapes(layout.layer(*layer)).insert(box)
        return 1
    return plant


def remove_label(layer):
    def plant(layout):
        shapes = layout.top_cell().shapes(layout.layer(*text_of(layer)))
        found = [shape for shape in shapes.each() if shape.is_text() and shape.text_string == BUS]
        for shape in found:
            shapes.erase(shape)
        return len(found)
    return plant


def add_label(layer, name, x, y):
    def plant(layout):
        layout.top_cell().shapes(layout.layer(*text_of(layer))).insert(kdb.Text(name, x, y))
        return 1
    return plant


def planted(layout_file, folder, plant):
    layout = read_layout(layout_file)
    assert plant(layout) > 0, "the fault was not planted"
    path = folder / "planted.gds"
    layout.write(str(path))
    return path


WIDTH = round(CELL.width_um * 1000)
LOW, HIGH = ring.RAIL_BAND
MIDDLE = WIDTH // 2
VIA = ring.TOPVIA1_SIZE // 2
GAP = kdb.Box(40_000, LOW, 42_000, HIGH)

FAULTS = {
    "TopVia1 under the band": (add_box(TOPVIA1, kdb.Box(MIDDLE - VIA, 100_000 - VIA, MIDDLE + VIA, 100_000 + VIA)),
                               "TopVia1 under the TopMetal1 band"),
    "TopVia1 touching the band": (add_box(TOPVIA1, kdb.Box(MIDDLE - VIA, LOW - 2 * VIA, MIDDLE + VIA, LOW)),
                                  "TopVia1 under the TopMetal1 band"),
    "TopMetal1 label removed": (remove_label(TOPMETAL1), "no VDD_ESD label on the TopMetal1 band"),
    "TopMetal2 label removed": (remove_label(TOPMETAL2), "no VDD_ESD label on the TopMetal2 band"),
    "VSS label on the band": (add_label(TOPMETAL1, "VSS", MIDDLE, 100_000), "other labels on the TopMetal1 band: VSS"),
    "TopMetal1 band cut": (cut_band(TOPMETAL1, GAP), "band on TopMetal1 is 2 pieces"),
    "TopMetal2 band cut": (cut_band(TOPMETAL2, GAP), "band on TopMetal2 is 2 pieces"),
    "TopMetal2 band 1 nm short": (cut_band(TOPMETAL2, kdb.Box(WIDTH - 1, LOW, WIDTH, HIGH)),
                                  f"band on TopMetal2 runs from x 0 to {WIDTH - 1} nm"),
}


@pytest.mark.parametrize("fault", list(FAULTS))
def test_planted_band_fault_fails(fault, layout_file, tmp_path):
    plant, message = FAULTS[fault]
    print(f"planted fault: {fault}")
    path = planted(layout_file, tmp_path, plant)
    with pytest.raises(CheckFailed, match=message) as failure:
        check_band(path)
    print(failure.value)


def test_topvia1_just_clear_of_the_band_passes(layout_file, tmp_path):
    print("TopVia1 1 nm below the band")
    box = kdb.Box(MIDDLE - VIA, LOW - 2 * VIA - 1, MIDDLE + VIA, LOW - 1)
    check_band(planted(layout_file, tmp_path, add_box(TOPVIA1, box)))


def test_missing_or_garbled_layout_fails(tmp_path):
    print("missing and garbled GDS")
    with pytest.raises(CheckFailed, match="run `make build`"):
        check_band(tmp_path / "clamp_vdd.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(CheckFailed, match="cannot read"):
        check_band(garbled)
