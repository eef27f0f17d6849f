# full-resolution resistance: klayout-pex's resistance-only netlist, read and solved point to point

import re
import time
from pathlib import Path

import klayout.db as kdb
import pytest

from zapadfailsafe import ROOT, ZapadError, fullres
from zapadfailsafe.fullres import Instance, Resistor, point_to_point, read_network

from test_reduce import FAKE_KPEX

CASES = ROOT / "tests" / "cases" / "fullres"


def network(case):
    print(f"reading {case}")
    return read_network(CASES / case)


def solved(case, port, model, terminal, where=None):
    ohms = point_to_point(network(case), port, model, terminal, where)
    print(f"{case}: {port} to terminal {terminal} of {model}: {ohms:.6g} Ohm")
    return ohms


# hand-written networks

def test_reader_keeps_nodes_as_written():
    found = network("parallel.spice")
    assert (found.cell, found.ports) == ("iosafe_in", ("PAD", "VDD_ESD", "VSS"))
    assert found.resistors[0] == Resistor("Rext_1", "PAD", "PAD.$0.Metal2", 3.0)
    assert found.resistors[-1] == Resistor("Rext_6", "\\$5", "\\$5.$0.GatPoly", 13.7666666667)
    assert found.instances == [
        Instance("X$1", "diodevdd_4kv", ("VDD_ESD.P0.Metal1", "PAD.P0.Metal2", "VSS.P0.Metal1")),
        Instance("X$2", "diodevdd_4kv", ("VDD_ESD.P1.Metal1", "PAD.P1.Metal2", "VSS.P1.Metal1")),
        Instance("X$3", "sg13_hv_nmos", ("PAD.P2.nSD", "\\$5", "VSS.P2.nSD", "VSS")),
    ]


def test_series():
    assert solved("series.spice", "PAD", "diodevss_4kv", 1) == pytest.approx(2.0, rel=1e-12)


def test_parallel():
    assert solved("parallel.spice", "PAD", "diodevdd_4kv", 1) == pytest.approx(5.0, rel=1e-12)

    # pick one diode at a time, and the port in another case
    for name, ohms in (("X$1", 6.0), ("X$2", 14.0)):
        found = solved("parallel.spice", "pad", "diodevdd_4kv", 1, lambda instance: instance.name == name)
        assert found == pytest.approx(ohms, rel=1e-12), name


def test_reached_terminals_of_a_split_net():
    ohms = solved("unreached.spice", "VDD_ESD", "diodevdd_4kv", 0, lambda instance: instance.name == "X$1")
    assert ohms == pytest.approx(0.5, rel=1e-12)


# refused inputs

@pytest.mark.parametrize("case, message", [
    ("garbled.spice", "garbled.spice:8: can't read the value '1.5ohm'"),
    ("capacitor.spice", "capacitor.spice:10: can't read the line: Cext_1 PAD VSS 1.2f"),
    ("short_resistor.spice", "short_resistor.spice:8: can't read the resistor line"),
    ("absent.spice", "no full-resolution netlist"),
])
def test_bad_netlist_fails(case, message):
    with pytest.raises(ZapadError, match=re.escape(message)):
        network(case)


def test_statements_outside_the_subcircuit_fail(tmp_path):
    text = (CASES / "series.spice").read_text()
    for changed, message in ((text + "Rext_5 PAD VSS 1\n", "outside the one subcircuit"),
                             (text.replace(".ENDS iosafe_in\n", ""), "expected one .SUBCKT with its .ENDS"),
                             (text.replace("PAD.P0.Metal2 1.5", "PAD.P0.Metal2 0"), "a resistance must be above 0")):
        path = tmp_path / "changed.spice"
        path.write_text(changed)
        print(f"expecting: {message}")
        with pytest.raises(ZapadError, match=re.escape(message)):
            read_network(path)


def excluding_x3(instance):
    return instance.name != "X$3"


@pytest.mark.parametrize("case, port, model, terminal, where, message", [
    ("series.spice", "VDD_ESD", "diodevss_4kv", 1, None, "port VDD_ESD is not on the .SUBCKT line (PAD VDD VSS)"),
    ("unreached.spice", "VSS", "diodevdd_4kv", 2, excluding_x3, "port VSS (node VSS) is on no resistor"),
    ("series.spice", "PAD", "diodevdd_4kv", 1, None, "no instance of diodevdd_4kv found"),
    ("parallel.spice", "PAD", "diodevdd_4kv", 1, lambda instance: False, "no instance of diodevdd_4kv found"),
    ("series.spice", "PAD", "diodevss_4kv", 3, None, "X$1 (diodevss_4kv) has no terminal 3; it has 3"),
    ("unreached.spice", "VDD_ESD", "diodevdd_4kv", 0, None,
     "terminal 0 of X$2, X$3 (diodevdd_4kv) is not connected to port VDD_ESD through resistors"),
    ("unreached.spice", "VSS", "diodevdd_4kv", 2, None, "terminal 2 of X$3 (diodevdd_4kv) sits on the port node VSS"),
])
def test_unsolvable_point_to_point_fails(case, port, model, terminal, where, message):
    print(f"{case}: {port} to terminal {terminal} of {model}, expecting: {message}")
    with pytest.raises(ZapadError, match=re.escape(message)):
        point_to_point(network(case), port, model, terminal, where)


# the klayout-pex run, with a stand-in for kpex



@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """Point fullres at a stand-in kpex, GDS and schematic under tmp_path; return a writer of the stand-in."""
    for name in ("gds/iosafe_in.gds", "cells/iosafe_in.spice"):
        (tmp_path / name).parent.mkdir(exist_ok=True)
        (tmp_path / name).write_text("stand-in\n")
    fake = tmp_path / "fake" / "kpex"
    fake.parent.mkdir()
    monkeypatch.setattr(fullres, "KPEX", fake)
    monkeypatch.setattr(fullres, "GDS", tmp_path / "gds")
    monkeypatch.setattr(fullres, "SCHEMATICS", tmp_path / "cells")

    def write(command, status=0):
        fake.write_text(FAKE_KPEX.format(write=command, status=status))
        fake.chmod(0o755)
        return fake
    return write


def test_extract_returns_the_netlist(stand_in, tmp_path):
    fake = stand_in(f'cp "{CASES / "series.spice"}" "$out"')
    netlist = fullres.extract("iosafe_in", tmp_path / "fullres")
    assert netlist == tmp_path / "fullres" / "iosafe_in.spice"
    assert (fake.parent / "arguments").read_text().split() == [
        "extract", "--pdk", "ihp-sg13g2", "--2.5D", "--gds", str(tmp_path / "gds" / "iosafe_in.gds"),
        "--schematic", str(tmp_path / "cells" / "iosafe_in.spice"), "--cell", "iosafe_in",
        "--out-dir", str(tmp_path / "fullres" / "iosafe_in"), "--out-netlist", str(netlist),
        "--threads", "1", "--mode", "R"]
    assert point_to_point(read_network(netlist), "PAD", "diodevss_4kv", 1) == pytest.approx(2.0, rel=1e-12)


@pytest.mark.parametrize("command, status, message", [
    ('echo "* netlist" > "$out"', 1, "klayout-pex exited with 1"),
    ("true", 0, "klayout-pex wrote no netlist"),
    (': > "$out"', 0, "klayout-pex wrote no netlist"),
])
def test_extract_fails_without_a_netlist(command, status, message, stand_in, tmp_path):
    stand_in(command, status)

    # leave a netlist of an earlier run, which must not pass for the new one
    stale = tmp_path / "fullres" / "iosafe_in.spice"
    stale.parent.mkdir()
    stale.write_text((CASES / "series.spice").read_text())
    with pytest.raises(ZapadError, match=re.escape(message)):
        fullres.extract("iosafe_in", tmp_path / "fullres")
    assert not stale.exists()


def running(pid):
    status = Path(f"/proc/{pid}/status")
    return status.exists() and "\nState:\tZ" not in status.read_text()


def test_extract_stops_at_its_time_limit(stand_in, tmp_path):
    stand_in(f'sleep 5 & echo $! > "{tmp_path / "child"}"; wait')
    with pytest.raises(ZapadError, match="klayout-pex stopped after 0.5 s"):
        fullres.extract("iosafe_in", tmp_path / "fullres", timeout=0.5)

    # check that the stand-in's own child was stopped with it
    child = int((tmp_path / "child").read_text())
    deadline = time.monotonic() + 2
    while running(child) and time.monotonic() < deadline:
        time.sleep(0.05)
    print(f"child {child} of the stand-in: {'still running' if running(child) else 'stopped'}")
    assert not running(child)


def test_extract_fails_without_its_inputs(stand_in, tmp_path, monkeypatch):
    stand_in("true")
    with pytest.raises(ZapadError, match=re.escape("iosafe_in_nokit.gds is missing; run `make build` first")):
        fullres.extract("iosafe_in_nokit", tmp_path / "fullres")
    monkeypatch.setattr(fullres, "KPEX", tmp_path / "absent" / "kpex")
    with pytest.raises(ZapadError, match="klayout-pex not found"):
        fullres.extract("iosafe_in", tmp_path / "fullres")


# the copy that ngspice runs in the stress benches

def test_simulation_netlist_takes_the_schematic_ports_and_clean_names(tmp_path):
    target = fullres.simulation_netlist(CASES / "simulated.spice", "iosafe_in", tmp_path / "run.spice")
    lines = [line for line in target.read_text().splitlines() if line and not line.startswith("*")]
    print("\n".join(lines))
    assert lines[0] == ".SUBCKT iosafe_in PAD Y VDD VDD_ESD VSS"
    assert lines[1] == "X_1 VDD_ESD_P0_Metal1 PAD_P0_Metal2 VSS_P0_Metal1 diodevdd_4kv m=1"
    assert lines[2] == ("X_2 PAD_P2_nSD __5 VSS_P2_nSD VSS sg13_hv_nmos w=1e-05 l=6e-07 as=3.4e-12 ad=1.9e-12 "
                        "ps=2.068e-05 pd=1.038e-05")
    assert lines[3] == "Rext_1 PAD__0_TopMetal1 PAD__1_TopMetal1 0.5 tc1=0.0038"
    assert lines[4] == "Rext_2 PAD__1_TopMetal1 PAD_P0_Metal2 2 tc1=0.0035"
    assert lines[6] == "Rext_4 GIN GIN__0_GatPoly 13.7666666667 tc1=0.0035"


@pytest.mark.parametrize("change, message", [
    (("Rext_3 PAD.P0.Metal2 PAD.P2.nSD 17", "Rext_3 PAD.P0.Metal2 17"), "can't read the resistor line"),
    (("Rext_", "* Rext_"), "no resistor"),
    (("PAD.P2.nSD 17", "PAD.P2.nSD 0"), "a resistance must be above 0"),
    (("X$1 ", "C1 "), "unexpected statement"),
])
def test_simulation_netlist_refuses_a_garbled_netlist(change, message, tmp_path):
    case = tmp_path / "case.spice"
    case.write_text((CASES / "simulated.spice").read_text().replace(*change))
    with pytest.raises(ZapadError, match=message):
        fullres.simulation_netlist(case, "iosafe_in", tmp_path / "run.spice")
    assert not (tmp_path / "run.spice").exists()


# The kit's LVS deck gives each ESD diode's pad terminal (its emitter) as a 1 um square at the
# middle of the device (e_1x1 in its ESD derivations), and klayout-pex takes that square as the
# terminal's one node. The full extraction therefore draws a diode's whole current through its
# Metal2 comb to that point, while the lumped network joins the diode at its spine's centre.
# One diode labelled PAD on that spine shows the term that this adds.

ACCESS_FLOOR = 0.08


def one_diode_layout(model, path):
    """One kit ESD diode with PAD labelled on its left spine at the device's centre height."""
    from zapadfailsafe.layout import devices
    from zapadfailsafe.layout.layers import METAL1, METAL2, pin_of, text_of
    from zapadfailsafe.layout.pad import SPINES

    shapes = devices.esd_diode(model)
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("one_diode")
    for layer, region in shapes.items():
        top.shapes(layout.layer(*layer)).insert(region)

    # PAD on the left spine, the frame's net on the right one, the ring's net on the ring
    frame, ring = ("VSS", "VDD") if model == "diodevss_4kv" else ("VDD", "VSS")
    (left_low, left_high), (right_low, right_high) = SPINES[model]
    middle = devices.ESD_HEIGHT // 2
    for net, layer, x, y in (("PAD", METAL2, (left_low + left_high) // 2, middle),
                             (frame, METAL2, (right_low + right_high) // 2, middle), (ring, METAL1, 300, 300)):
        top.shapes(layout.layer(*pin_of(layer))).insert(kdb.Box(x - 100, y - 100, x + 100, y + 100))
        top.shapes(layout.layer(*text_of(layer))).insert(kdb.Text(net, kdb.Trans(x, y)))
    layout.write(str(path))
    return path


def one_diode_access(model, folder):
    """Ohms that klayout-pex puts between a diode's PAD spine at its centre and its PAD terminal."""
    folder.mkdir(parents=True, exist_ok=True)
    gds = one_diode_layout(model, folder / f"{model}.gds")
    netlist = fullres.extract("one_diode", folder / model, timeout=600, gds=gds,
                              schematic=CASES / f"one_{model}.spice")
    return point_to_point(read_network(netlist), "PAD", model, 1)


@pytest.mark.parametrize("model", ["diodevss_4kv", "diodevdd_4kv"])
def test_full_extraction_feeds_a_diode_at_its_centre(model, tmp_path):
    ohms = one_diode_access(model, tmp_path)
    print(f"one {model}, PAD on its spine at the centre height: {ohms:.4f} ohm to its PAD terminal in "
          f"klayout-pex, none in the lumped network", flush=True)
    assert ohms > ACCESS_FLOOR
