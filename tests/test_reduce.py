# reduced netlists: merged fingers, refused inputs, and the benches on both netlists

import concurrent.futures
import dataclasses
import os
import re
import subprocess
import time
from collections import Counter, defaultdict

import pytest

from zapadfailsafe import ROOT, ZapadError, kit
from zapadfailsafe.benches import powerdown, stress
from zapadfailsafe.layout.row import ROWS
from zapadfailsafe.cells import CELLS
from zapadfailsafe.reduce import reduce_file, reduce_text, schematic_ports, with_schematic_ports

CASES = ROOT / "tests" / "cases" / "reduce"
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
DIODE_MODELS = ("diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv")
MODELS = MOS_MODELS + DIODE_MODELS
PORTS = ("VDD", "VDD_ESD", "VSS")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def device_lines(text, models):
    """[(name, model, nets, {parameter: value})] of every line of these models, parameters as written."""
    found = []
    for line in logical_lines(text):
        words = line.split()
        indices = [index for index, word in enumerate(words) if word in models]
        if not indices:
            continue
        index, = indices
        parameters = dict(word.split("=", 1) for word in words[index + 1:])
        found.append((words[0], words[index], tuple(words[1:index]), parameters))
    return found


def mos_lines(text):
    return device_lines(text, MOS_MODELS)


def diode_lines(text):
    return device_lines(text, DIODE_MODELS)


def other_lines(text):
    return [line for line in logical_lines(text) if not any(word in MODELS for word in line.split())]


def number(word):
    suffix = word[-1].lower()
    return float(word[:-1]) * SCALE[suffix] if suffix in SCALE else float(word)


def expanded(devices):
    """Each device as many times as its m, with its parameters but m as a sorted tuple."""
    found = Counter()
    for _, model, nets, parameters in devices:
        count = int(parameters.get("m", "1"))
        rest = tuple(sorted((name, value) for name, value in parameters.items() if name != "m"))
        found[(model, nets, rest)] += count
    return found


def widths(devices):
    found = defaultdict(float)
    for _, model, nets, parameters in devices:
        found[(model, nets)] += number(parameters["w"]) * int(parameters.get("m", "1"))
    return {key: round(value * 1e6, 6) for key, value in found.items()}


def subckt_words(text):
    lines = [line.split() for line in logical_lines(text) if line.lower().startswith(".subckt")]
    assert len(lines) == 1
    return lines[0]


def check_reduction(source_text, reduced_text, ports=None):
    """What every reduction must keep, on any input."""
    before, after = mos_lines(source_text), mos_lines(reduced_text)

    # compare parameters and widths finger by finger
    assert expanded(after) == expanded(before)
    assert widths(after) == widths(before)

    # check the multipliers and the fingers
    for _, _, _, parameters in after:
        assert float(parameters.get("ng", "1")) <= 1
        assert int(parameters.get("m", "2")) >= 2
    assert len({(model, nets, tuple(sorted(parameters.items()))) for _, model, nets, parameters in after}) == len(after)

    # compare the diodes device by device, and check that no two lines could still merge
    diodes = diode_lines(reduced_text)
    assert expanded(diodes) == expanded(diode_lines(source_text))
    keys = [(model, nets, tuple(sorted((name, value) for name, value in parameters.items() if name != "m")))
            for _, model, nets, parameters in diodes]
    assert len(set(keys)) == len(keys)

    # check the ports, then compare the other lines in order
    written = subckt_words(reduced_text)
    if ports is None:
        assert written == subckt_words(source_text)
    else:
        assert written == subckt_words(source_text)[:2] + list(ports)
    rest = [line for line in other_lines(reduced_text)[1:] if not line.lower().startswith(".subckt")]
    assert rest == [line for line in other_lines(source_text) if not line.lower().startswith(".subckt")]


# hand-written cases

def test_fingers_merge():
    path = CASES / "fingers.spice"
    print(f"reducing {path.name}")
    reduction = reduce_file(path)
    text = path.read_text()
    check_reduction(text, reduction.text)
    assert (reduction.mos_in, reduction.mos_out) == (21, 16)

    # X13 lists its parameters in another order and X16 has a continuation line, so both join X0
    merged = {name: parameters.get("m") for name, _, _, parameters in mos_lines(reduction.text)}
    assert merged == {"X0": "4", "X1": "2", "X3": None, "X4": None, "X5": None, "X6": None, "X7": None,
                      "X8": None, "X9": None, "X10": None, "X11": None, "X12": None, "X14": None,
                      "X15": None, "X18": None, "X19": "2"}

    # keep every parameter of the first finger as written
    first = {name: parameters for name, _, _, parameters in mos_lines(text)}
    for name, _, _, parameters in mos_lines(reduction.text):
        assert {key: value for key, value in parameters.items() if key != "m"} == first[name]
    assert all(parameters.get("pre_layout") == "0" for name, _, _, parameters in mos_lines(reduction.text)
               if name not in ("X4", "X14"))


def test_title_names_the_command_and_the_source():
    reduction = reduce_file(CASES / "fingers.spice")
    title = reduction.text.splitlines()[0]
    assert title.startswith("* clamp_vdd,")
    assert "generated by `python -m zapadfailsafe reduce` from tests/cases/reduce/fingers.spice" in title


def test_lines_stay_in_place():
    reduction = reduce_file(CASES / "fingers.spice")
    names = [line.split()[0] for line in reduction.text.splitlines()[1:] if line.strip()]
    assert names[:8] == ["*", ".subckt", "X0", "X1", "X3", "X4", "X5", "X6"]
    assert names[-7:] == ["Cw0", "Cw1", "Cw2", "*", "Cw3", "Rfloat0", ".ends"]
    assert "\n\nCw3 gate n2" in reduction.text


# Each of these is one change from a finger of X0's group, so it must come out on its own line.
@pytest.mark.parametrize("name, change", [
    ("X3", "as and ps"),
    ("X4", "pre_layout=1"),
    ("X5", "l"),
    ("X6", "w"),
    ("X7", "drain"),
    ("X8", "gate"),
    ("X9", "source"),
    ("X10", "bulk"),
    ("X11", "drain and source swapped"),
    ("X12", "model"),
    ("X14", "pre_layout dropped"),
    ("X15", "ng=1 added"),
    ("X18", "ad written as 1.90p"),
])
def test_one_difference_keeps_devices_apart(name, change):
    print(f"{name}: {change}")
    reduced = {found[0]: found for found in mos_lines(reduce_file(CASES / "fingers.spice").text)}
    original = {found[0]: found for found in mos_lines((CASES / "fingers.spice").read_text())}
    assert reduced[name] == original[name]
    assert "m" not in reduced[name][3]


def test_a_dropped_or_changed_parameter_is_caught():
    text = (CASES / "fingers.spice").read_text()
    good = reduce_file(CASES / "fingers.spice").text
    check_reduction(text, good)
    for broken in (good.replace(" pre_layout=0 m=4", " m=4"),
                   good.replace("w=10u l=0.6u pre_layout=0 m=4", "w=10u l=0.6u pre_layout=1 m=4"),
                   good.replace(" m=4", " m=3"),
                   good.replace(" m=4", " m=4 ng=4"),
                   good.replace("Cw3 gate n2 5.1757e-14", "Cw3 gate n2 5.1757e-13")):
        assert broken != good
        with pytest.raises(AssertionError):
            check_reduction(text, broken)


@pytest.mark.parametrize("case, message", [
    ("garbled.spice", "garbled.spice:11: can't read"),
    ("garbled_capacitor.spice", ":29: can't read the value"),
    ("voltage_source.spice", ":21: can't read the line"),
    ("three_nets.spice", "needs four nets"),
    ("multiplier.spice", ":5: the extracted line already carries m=2"),
    ("multiplier_one.spice", "already carries m=1"),
    ("two_gates.spice", "ng=2 is above 1"),
    ("unknown_model.spice", "unknown device model 'nokit_nmos'"),
    ("no_subckt.spice", "one .subckt with its .ends"),
    ("no_ends.spice", "one .subckt with its .ends"),
    ("absent.spice", "no extracted netlist"),
])
def test_bad_input_fails(case, message):
    print(f"bad netlist {case}")
    with pytest.raises(ZapadError, match=message):
        reduce_file(CASES / case)


def test_continuation_with_nothing_to_continue_fails():
    with pytest.raises(ZapadError, match="continuation"):
        reduce_text("+ w=10u\n.subckt a b\n.ends a\n", "first.spice")
    with pytest.raises(ZapadError, match="continuation"):
        reduce_text("* title\n.subckt a b\n* comment\n+ w=10u\n.ends a\n", "after_comment.spice")


def test_devices_outside_the_subcircuit_fail():
    text = "* title\n.subckt a VDD VSS\n.ends a\nX0 VDD g VSS VSS sg13_hv_nmos w=10u l=0.6u pre_layout=0\n"
    with pytest.raises(ZapadError, match="outside the subcircuit"):
        reduce_text(text, "outside.spice")


# klayout-pex netlists and the schematic's ports

def test_kpex_netlist_takes_the_schematic_ports():
    path = CASES / "kpex_ports.spice"
    print(f"reducing {path.name} to the ports {' '.join(PORTS)}")
    reduction = reduce_file(path, PORTS)
    text = path.read_text()
    check_reduction(text, reduction.text, PORTS)
    assert subckt_words(reduction.text) == [".SUBCKT", "clamp_vdd", "VDD", "VDD_ESD", "VSS"]
    assert reduction.inner == ("GATE", "RC")
    assert (reduction.mos_in, reduction.mos_out) == (7, 4)
    assert (reduction.diodes_in, reduction.diodes_out) == (7, 3)

    # GATE and RC stay in the body under their own names
    nets = {net for _, _, nets, _ in mos_lines(reduction.text) for net in nets}
    assert {"GATE", "RC"} <= nets
    assert "Cext_1 GATE RC 64.2917f" in reduction.text.splitlines()


def test_kpex_fingers_and_diodes_merge():
    reduction = reduce_file(CASES / "kpex_ports.spice", PORTS)
    merged = {name: parameters.get("m") for name, _, _, parameters in mos_lines(reduction.text)}
    assert merged == {"X$1": None, "X$2": "2", "X$4": "3", "X$7": None}

    # X$13 carries m=2 itself, so the bank counts five. X$10's ring net and X$12's model keep them apart.
    diodes = {name: (model, nets, parameters) for name, model, nets, parameters in diode_lines(reduction.text)}
    assert diodes == {"X$8": ("diodevss_4kv", ("VDD", "VDD", "VSS"), {"m": "5"}),
                      "X$10": ("diodevss_4kv", ("\\$I5", "VDD", "VSS"), {"m": "1"}),
                      "X$12": ("diodevdd_4kv", ("VDD", "VDD", "VSS"), {"m": "1"})}

    # keep the first finger's parameters as written, continuation included
    first = {name: parameters for name, _, _, parameters in mos_lines((CASES / "kpex_ports.spice").read_text())}
    for name, _, _, parameters in mos_lines(reduction.text):
        assert {key: value for key, value in parameters.items() if key != "m"} == first[name]
    assert first["X$2"]["w"] == "1e-05" and first["X$2"]["pd"] == "1.038e-05"


def test_ports_in_order_keep_the_line():
    plain = reduce_file(CASES / "fingers.spice")
    ordered = reduce_file(CASES / "fingers.spice", PORTS)
    assert ordered.text == plain.text
    assert ordered.inner == ()


def test_ports_in_another_order_rewrite_the_line():
    ports = ("VSS", "VDD", "VDD_ESD")
    reduction = reduce_file(CASES / "fingers.spice", ports)
    check_reduction((CASES / "fingers.spice").read_text(), reduction.text, ports)
    assert subckt_words(reduction.text) == [".subckt", "clamp_vdd", "VSS", "VDD", "VDD_ESD"]


def test_port_case_follows_the_schematic():
    text = ".subckt clamp_vdd gate vdd vdd_esd vss\nCext_1 vdd vss 1f\n.ends clamp_vdd\n"
    reduction = reduce_text(text, "lower.spice", PORTS)
    assert subckt_words(reduction.text) == [".subckt", "clamp_vdd", "VDD", "VDD_ESD", "VSS"]
    assert reduction.inner == ("gate",)


@pytest.mark.parametrize("case, message", [
    ("kpex_missing_port.spice", "kpex_missing_port.spice:5: schematic port VDD_ESD is missing"),
    ("kpex_diode_two_nets.spice", ":18: diodevss_4kv needs three nets (VDD PAD VSS), found 2"),
    ("kpex_diode_fraction.spice", ":18: m must be a whole number of at least 1, found m=1.5"),
    ("kpex_diode_none.spice", ":18: m must be a whole number of at least 1, found m=0"),
    ("kpex_diode_garbled.spice", ":18: can't read m=one"),
    ("kpex_bare_diode.spice", ":18: can't read the line: D$9 VSS VDD dantenna"),
])
def test_bad_kpex_input_fails(case, message):
    print(f"bad netlist {case}")
    with pytest.raises(ZapadError, match=re.escape(message)):
        reduce_file(CASES / case, PORTS)


def test_diode_nets_and_multiplier_limits():
    text = (CASES / "kpex_ports.spice").read_text()
    line = "X$9 VDD VDD VSS diodevss_4kv m=1"
    for changed, message in (("X$9 VDD VDD VSS VSS diodevss_4kv m=1", "found 4"),
                             ("X$9 VDD VDD VSS diodevss_4kv m=1 m=1", "given twice"),
                             ("X$9 VDD VDD VSS diodevss_4kv m=-1", "found m=-1")):
        with pytest.raises(ZapadError, match=re.escape(message)):
            reduce_text(text.replace(line, changed), "changed.spice", PORTS)
    for changed in ("X$9 VDD VDD VSS diodevss_4kv", "X$9 VDD VDD VSS diodevss_4kv M=1",
                    "X$9 VDD VDD VSS diodevss_4kv m=1.0"):
        reduction = reduce_text(text.replace(line, changed), "changed.spice", PORTS)
        assert reduction.diodes_in == 7 and reduction.diodes_out == 3


def test_schematic_ports_of_the_cells():
    for name, cell in sorted(CELLS.items()):
        ports = schematic_ports(cell.schematic, name)
        print(f"{name}: {' '.join(ports)}")
        assert ports == cell.ports


def test_schematic_ports_read_continuations_and_skip_parameters(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* cell\n.subckt other A B\n.ends other\n.SUBCKT clamp_vdd VDD\n+ VDD_ESD VSS w=1u\n"
                    ".ends clamp_vdd\n")
    assert schematic_ports(path, "clamp_vdd") == PORTS


@pytest.mark.parametrize("text, message", [
    (None, "schematic missing"),
    ("* cell\n.subckt other VDD VSS\n.ends other\n", "expected one .subckt clamp_vdd, found 0"),
    ("* cell\n.subckt clamp_vdd VDD\n.ends\n.subckt clamp_vdd VSS\n.ends\n", "found 2"),
    ("* cell\n.subckt clamp_vdd\n.ends clamp_vdd\n", "without ports"),
])
def test_bad_schematic_ports_fail(text, message, tmp_path):
    path = tmp_path / "cell.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ZapadError, match=re.escape(message)):
        schematic_ports(path, "clamp_vdd")


# the klayout-pex rule of the Makefile

def make_variable(name):
    found = re.findall(rf"(?m)^{name} := (.*)$", (ROOT / "Makefile").read_text())
    assert len(found) == 1, name
    return found[0].split()


def test_makefile_routes_follow_the_cells():
    kpex = sorted(name for name, cell in CELLS.items() if cell.extraction == "kpex")
    print(f"klayout-pex cells: {' '.join(kpex)}")
    assert sorted(make_variable("KPEX_CELLS")) == kpex
    assert sorted(make_variable("CELLS")) == sorted(CELLS)
    assert {cell.extraction for cell in CELLS.values()} <= {"magic", "kpex"}


FAKE_KPEX = """#!/bin/sh
echo "$@" > "$(dirname "$0")/arguments"
while [ $# -gt 0 ]; do
    if [ "$1" = --out-netlist ]; then out="$2"; fi
    shift
done
{write}
exit {status}
"""


def run_rule(tmp_path, write, status, stale=False):
    """Run the Makefile's klayout-pex rule in tmp_path with a stand-in for kpex."""
    fake = tmp_path / "fake" / "kpex"
    fake.parent.mkdir()
    fake.write_text(FAKE_KPEX.format(write=write, status=status))
    fake.chmod(0o755)
    for name in ("build/gds/clamp_vdd.gds", "cells/clamp_vdd.spice"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("stand-in\n")
    target = tmp_path / "build" / "pex" / "clamp_vdd.spice"
    if stale:
        target.parent.mkdir(parents=True)
        target.write_text("* stale\n")
        os.utime(target, (1, 1))
    done = subprocess.run(["make", "-f", str(ROOT / "Makefile"), "-C", str(tmp_path), "-o", "build/gds/clamp_vdd.gds",
                           f"KPEX={fake}", "build/pex/clamp_vdd.spice"],
                          capture_output=True, text=True, timeout=60)
    print(done.stdout + done.stderr)
    return done, target, (fake.parent / "arguments").read_text() if (fake.parent / "arguments").exists() else ""


def test_kpex_rule_writes_the_netlist(tmp_path):
    done, target, arguments = run_rule(tmp_path, 'echo "* netlist" > "$out"', 0)
    assert done.returncode == 0
    assert target.read_text() == "* netlist\n"
    assert arguments.split() == ["extract", "--pdk", "ihp-sg13g2", "--2.5D", "--gds", "build/gds/clamp_vdd.gds",
                                 "--schematic", "cells/clamp_vdd.spice", "--cell", "clamp_vdd",
                                 "--out-dir", "build/pex/clamp_vdd", "--out-netlist", "build/pex/clamp_vdd.spice",
                                 "--threads", "1", "--mode", "CC"]


@pytest.mark.parametrize("write, status, message", [
    ('echo "* netlist" > "$out"', 1, ""),
    ("true", 0, "klayout-pex wrote no netlist"),
    (': > "$out"', 0, "klayout-pex wrote no netlist"),
])
def test_kpex_rule_fails_without_a_netlist(write, status, message, tmp_path):
    done, target, _ = run_rule(tmp_path, write, status, stale=True)
    assert done.returncode != 0
    assert message in done.stderr
    assert not target.exists()


# command line

def point_command(command, monkeypatch, tmp_path):
    from zapadfailsafe import cells
    monkeypatch.setitem(cells.ROUTES, "magic", tmp_path / "extracted")
    monkeypatch.setitem(cells.ROUTES, "kpex", tmp_path / "pex")
    monkeypatch.setattr(cells, "REDUCED", tmp_path / "reduced")


@pytest.mark.parametrize("cell, folder, case, counts", [
    ("clamp_esdbus", "extracted", "fingers.spice", "21 MOS in, 16 out; wrote"),
    ("clamp_vdd", "pex", "kpex_ports.spice",
     "7 MOS in, 4 out; 7 ESD diodes in, 3 out; GATE RC kept as inner nets; wrote"),
])
def test_command_writes_the_reduced_netlist(cell, folder, case, counts, tmp_path, monkeypatch, capsys):
    from zapadfailsafe import __main__ as command
    point_command(command, monkeypatch, tmp_path)
    text = (CASES / case).read_text().replace("clamp_vdd", cell)
    (tmp_path / folder).mkdir()
    (tmp_path / folder / f"{cell}.spice").write_text(text)
    assert command.main(["reduce", cell]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert counts in printed
    written = (tmp_path / "reduced" / f"{cell}.spice").read_text()
    check_reduction(text, written, PORTS)
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted([folder, "reduced"])


# The last case puts a klayout-pex cell's netlist where Magic's would go, which must not be read.
@pytest.mark.parametrize("cell, folder, case, message", [
    ("clamp_esdbus", "extracted", "garbled.spice", "can't read"),
    ("clamp_vdd", "pex", "kpex_diode_garbled.spice", "can't read m=one"),
    ("clamp_vdd", "pex", "kpex_missing_port.spice", "schematic port VDD_ESD is missing"),
    ("clamp_esdbus", None, None, "extracted/clamp_esdbus.spice; run `make extract` first"),
    ("clamp_vdd", "extracted", "kpex_ports.spice", "pex/clamp_vdd.spice; run `make extract` first"),
])
def test_command_writes_nothing_on_bad_input(cell, folder, case, message, tmp_path, monkeypatch, capsys):
    from zapadfailsafe import __main__ as command
    point_command(command, monkeypatch, tmp_path)
    if case:
        (tmp_path / folder).mkdir()
        (tmp_path / folder / f"{cell}.spice").write_text((CASES / case).read_text().replace("clamp_vdd", cell))
    assert command.main(["reduce", cell]) == 1
    printed = capsys.readouterr().err
    print(printed)
    assert message in printed
    assert not (tmp_path / "reduced").exists()


def test_command_unknown_cell(capsys):
    from zapadfailsafe.__main__ import main
    assert main(["reduce", "clamp_nokit"]) == 1
    assert "unknown cell 'clamp_nokit'" in capsys.readouterr().err


# the clamps' own netlists

def checked(path):
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing; run `make extract` first")
    return path


def source_netlist(cell):
    """The full netlist of a cell, from Magic or from klayout-pex."""
    return checked(CELLS[cell].extracted)


def reduced_netlist(cell):
    return checked(CELLS[cell].reduced)


@pytest.mark.parametrize("cell", [pytest.param(name, marks=pytest.mark.row) if name in ROWS else name
                                  for name in sorted(CELLS)])
def test_extracted_netlists(cell):
    source = source_netlist(cell)
    ports = schematic_ports(CELLS[cell].schematic, cell)
    reduction = reduce_file(source, ports)
    print(f"{cell} ({CELLS[cell].extraction}): {reduction.mos_in} MOS in, {reduction.mos_out} out; "
          f"{reduction.diodes_in} ESD diodes in, {reduction.diodes_out} out; inner nets from the ports: "
          f"{' '.join(reduction.inner) or 'none'}")
    check_reduction(source.read_text(), reduction.text, ports)
    if CELLS[cell].extraction == "magic":
        assert all(parameters.get("pre_layout") == "0" for *_, parameters in mos_lines(reduction.text))
    if CELLS[cell].rail:
        assert reduction.mos_out < reduction.mos_in / 10

        # the benches probe the gate and the trigger node inside the clamp
        nets = {net.lower() for _, _, nets, _ in mos_lines(reduction.text) for net in nets}
        assert {"gate", "rc"} <= nets

    # the netlist under build/reduced must be the reduction of the full one
    written = reduced_netlist(cell)
    assert written.read_text() == reduction.text, f"{written.relative_to(ROOT)} is stale; run `make extract`"


# the benches on the reduced and the full netlist

# Each mode's run prints the figures of both clamps, so one run a netlist covers both.
FIGURES = {
    "clamp": ["vds_1a33_v"],
    "ramp": ["ramp1ms_gate_v", "tau_s"],
    "pos": ["rail_peak_v", "gate_peak_v"],
}
TOLERANCE = {"clamp": 0.03, "ramp": 0.05, "pos": 0.05}

# Merging fingers changes no DC path, so a klayout-pex clamp must hold its on-voltage closely.
KPEX_TOLERANCE = 0.005


# Trapezoidal integration stops the pos transient of the full klayout-pex netlist of clamp_vdd at
# its first step in some extractions, whose instance order changes from run to run. Both sides of
# every comparison therefore integrate with gear.
OPTIONS = "* integration of the equivalence runs\n.option method=gear\n"


def netlist_set(folder, full, cells=tuple(stress.PREFIXES)):
    """The options file, and the netlist of each cell, full for the cells in full and reduced for the others.

    A full klayout-pex netlist is copied with the schematic's ports in place of its own.
    """
    options = folder / "options.spice"
    options.write_text(OPTIONS)
    paths = [options]
    for cell in cells:
        if cell not in full:
            paths.append(reduced_netlist(cell))
            continue
        source = source_netlist(cell)
        if CELLS[cell].extraction == "kpex":
            text = with_schematic_ports(source.read_text(), source, schematic_ports(CELLS[cell].schematic, cell))
            source = folder / source.name
            source.write_text(text)
        paths.append(source)
    return paths


def bench(mode, label, paths, folder):
    start = time.monotonic()
    print(f"{mode} with {label}: started", flush=True)
    wanted = [name for cell in stress.PREFIXES for name in stress.figure_names(cell, mode)]
    try:
        figures = stress.run_deck(mode, kit.corner("typ"), paths, folder, wanted, flat=True)
    except ZapadError as error:
        print(f"{mode} with {label}: failed after {time.monotonic() - start:.0f} s: {error}", flush=True)
        return error
    print(f"{mode} with {label}: done in {time.monotonic() - start:.0f} s", flush=True)
    return figures


@pytest.fixture(scope="module")
def bench_figures(tmp_path_factory):
    """{(mode, full cells): figures, or the error of a run that failed}."""
    root = tmp_path_factory.mktemp("equivalence")
    (root / "full").mkdir()

    # One cell is full in each run, so that a figure compares one reduction alone. The run with
    # both full netlists is kept for its listed miss.
    runs = [(mode, (cell,)) for mode in ("ramp", "pos", "clamp") for cell in stress.PREFIXES]
    runs.insert(2, ("pos", tuple(stress.PREFIXES)))
    runs += [(mode, ()) for mode in ("ramp", "pos", "clamp")]
    paths = {full: netlist_set(root / "full", full) for _, full in runs}
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        futures = {}
        for mode, full in runs:
            label = f"{' and '.join(full)} full" if full else "every netlist reduced"
            folder = root / f"{mode}-{'-'.join(full) or 'reduced'}"
            futures[(mode, full)] = pool.submit(bench, mode, label, paths[full], folder)
        return {run: future.result() for run, future in futures.items()}


def figures_of(bench_figures, mode, full):
    found = bench_figures[(mode, full)]
    if isinstance(found, ZapadError):
        pytest.fail(f"{mode} with {' and '.join(full) or 'every netlist reduced'} failed: {found}")
    return found


def compare(full, reduced, names, tolerance):
    for name in names:
        change = reduced[name] / full[name] - 1
        print(f"{name}: full {full[name]:.6g}, reduced {reduced[name]:.6g}, {100 * change:+.3f} %")
    for name in names:
        assert reduced[name] == pytest.approx(full[name], rel=tolerance), name


@pytest.mark.parametrize("cell", sorted(stress.PREFIXES))
@pytest.mark.parametrize("mode", list(FIGURES))
def test_reduced_reads_as_the_full_netlist(mode, cell, bench_figures):
    names = [f"{stress.prefix(cell)}_{figure}" for figure in FIGURES[mode]]
    compare(figures_of(bench_figures, mode, (cell,)), figures_of(bench_figures, mode, ()), names, TOLERANCE[mode])


@pytest.mark.parametrize("cell", sorted(name for name in stress.PREFIXES if CELLS[name].extraction == "kpex"))
def test_kpex_reduced_reads_as_its_full_netlist(cell, bench_figures):
    name = f"{stress.prefix(cell)}_vds_1a33_v"
    print(f"clamp bench at typ, {cell} from klayout-pex")
    compare(figures_of(bench_figures, "clamp", (cell,)), figures_of(bench_figures, "clamp", ()), [name],
            KPEX_TOLERANCE)


@pytest.mark.xfail(strict=False, reason="with the full netlists of both clamps in one deck, the pos transient "
                   "stops at 0.1 ps with 'Timestep too small' inside an rppd of clamp_vdd")
def test_both_full_netlists_in_one_deck(bench_figures):
    names = [f"{prefix}_{figure}" for prefix in ("vdd", "esdbus") for figure in FIGURES["pos"]]
    compare(figures_of(bench_figures, "pos", tuple(stress.PREFIXES)), figures_of(bench_figures, "pos", ()), names,
            TOLERANCE["pos"])


# the pad cell on its power-down bench, at 125 C, where the leakage is far above ngspice's gmin

@pytest.mark.parametrize("corner_name", ["typ", "fast"])
def test_pad_reduced_reads_as_its_full_netlist(corner_name, tmp_path):
    corner = dataclasses.replace(kit.corner(corner_name), temp=125.0)
    figures = {}
    for full in ((), ("iosafe_in",)):
        folder = tmp_path / ("full" if full else "reduced")
        folder.mkdir()
        paths = netlist_set(folder, full, ("iosafe_in", *stress.PREFIXES))
        figures[full] = powerdown.run_bench("powerdown", corner, paths, folder / "run")
    compare(figures[("iosafe_in",)], figures[()], ["in_pad_current_a", "in_pair_current_a", "in_trad_current_a"],
            KPEX_TOLERANCE)
