# each cell's netlists of every kind, as the benches and tests find them

import pytest

from zapadfailsafe import ROOT, ZapadError, cells
from zapadfailsafe.benches import powerdown, stress

CASES = ROOT / "tests" / "cases" / "reduce"


@pytest.fixture
def folders(tmp_path, monkeypatch):
    """Every netlist folder under tmp_path, empty."""
    for route in ("magic", "kpex"):
        monkeypatch.setitem(cells.ROUTES, route, tmp_path / route)
    for name in ("REDUCED", "RESISTIVE", "FULLRES"):
        monkeypatch.setattr(cells, name, tmp_path / name.lower())
    return tmp_path


def write(path, text="* stand-in\n"):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


@pytest.mark.parametrize("kind, place", [
    ("extracted", "kpex/iosafe_in.spice"),
    ("reduced", "reduced/iosafe_in.spice"),
    ("resistive", "resistive/iosafe_in.spice"),
    ("fullres", "fullres/iosafe_in.sim.spice"),
])
def test_each_kind_has_its_place(kind, place, folders):
    pad = cells.cell("iosafe_in")
    with pytest.raises(ZapadError, match=f"no {kind} netlist .*{place}"):
        pad.netlist(kind)
    write(folders / place)
    assert pad.netlist(kind) == folders / place
    print(f"iosafe_in {kind}: {place}")


def test_schematic_is_in_cells():
    assert cells.cell("clamp_vdd").netlist("schematic") == ROOT / "cells" / "clamp_vdd.spice"


def test_magic_cell_takes_the_magic_route(folders):
    write(folders / "magic" / "clamp_esdbus.spice")
    assert cells.cell("clamp_esdbus").netlist("extracted") == folders / "magic" / "clamp_esdbus.spice"


@pytest.mark.parametrize("kind", ["layout", "nokit", ""])
def test_unknown_kind_fails(kind):
    with pytest.raises(ZapadError, match=f"unknown netlist '{kind}'"):
        cells.cell("clamp_vdd").netlist(kind)
    with pytest.raises(ZapadError, match=f"unknown netlist '{kind}'"):
        cells.netlists(kind, [])


def test_bench_hint_ends_the_message(folders):
    with pytest.raises(ZapadError, match=r"run `make extract` first, or use --netlist schematic$"):
        stress.netlists("reduced")


def test_commands_offer_no_fullres():
    assert "fullres" in cells.KINDS and "fullres" not in cells.BENCH_KINDS
    assert set(cells.BENCH_KINDS) == {"resistive", "reduced", "extracted", "schematic"}


# klayout-pex netlists go to the benches as copies with the schematic's ports

def test_kpex_netlist_is_copied_with_the_schematic_ports(folders):
    write(folders / "kpex" / "clamp_vdd.spice", (CASES / "kpex_ports.spice").read_text())
    write(folders / "magic" / "clamp_esdbus.spice")
    vdd, esdbus = cells.netlists("extracted", cells.CLAMPS, folders / "copies")
    opening = next(line for line in vdd.read_text().splitlines() if line.lower().startswith(".subckt"))
    print(f"{vdd}: {opening}")
    assert vdd == folders / "copies" / "clamp_vdd.spice"
    assert opening.split()[1:] == ["clamp_vdd", "VDD", "VDD_ESD", "VSS"]
    assert esdbus == folders / "magic" / "clamp_esdbus.spice"


def test_benches_copy_into_their_run_folder(folders, monkeypatch):
    write(folders / "kpex" / "clamp_vdd.spice", (CASES / "kpex_ports.spice").read_text())
    write(folders / "magic" / "clamp_esdbus.spice")
    monkeypatch.setattr(stress, "RUNS", folders / "benches")
    paths = powerdown.netlists("iosafe_in", "schematic", "extracted")
    print("\n".join(str(path) for path in paths))
    assert paths[1] == folders / "benches" / "netlists" / "clamp_vdd.spice"
    assert stress.netlists("extracted")[0] == paths[1]
    assert not cells.PORTED.is_relative_to(folders)


def test_missing_netlist_copies_nothing(folders):
    # the pad is found, a clamp is missing: nothing may be written
    write(folders / "kpex" / "iosafe_in.spice", (CASES / "kpex_ports.spice").read_text())
    write(folders / "kpex" / "clamp_vdd.spice", (CASES / "kpex_ports.spice").read_text())
    with pytest.raises(ZapadError, match="no extracted netlist .*clamp_esdbus"):
        cells.find([("iosafe_in", "extracted"), ("clamp_vdd", "extracted"), ("clamp_esdbus", "extracted")],
                    folders / "copies")
    assert not (folders / "copies").exists()


def test_pad_and_clamps_of_different_kinds(folders):
    write(folders / "reduced" / "iosafe_in.spice")
    paths = powerdown.netlists("iosafe_in", "reduced", "schematic")
    assert paths == [folders / "reduced" / "iosafe_in.spice"] + [ROOT / "cells" / f"{name}.spice"
                                                                 for name in cells.CLAMPS]
