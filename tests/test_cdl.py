# CDL view

from dataclasses import replace
from pathlib import Path

import pytest

from zapadfailsafe import ZapadError
from zapadfailsafe.cdl import write_cdl
from zapadfailsafe.cells import CELLS

CASES = Path(__file__).parent / "cases" / "cdl"


class Schematic:
    def __init__(self, cell, path):
        self.name = cell.name
        self.schematic = path


@pytest.mark.parametrize("name", ["clamp_vdd", "clamp_esdbus"])
def test_clamp_cdl(name, tmp_path):
    print(f"writing CDL of {name}")
    cell = CELLS[name]
    out = tmp_path / f"{name}.cdl"
    write_cdl(cell, out)
    lines = out.read_text().splitlines()
    assert lines[1].startswith(f".SUBCKT {name} VDD VDD_ESD VSS")
    assert lines[-1] == f".ENDS {name}".upper()
    bigfets = [line for line in lines if line.startswith("Mbig")]
    assert len(bigfets) == {"clamp_vdd": 5, "clamp_esdbus": 10}[name]
    assert all("w=1270u" in line and "ng=127" in line for line in bigfets)
    resistors = [line for line in lines if line.startswith("Rr")]
    assert len(resistors) == 12 and all("$[rppd]" in line and "$SUB=VSS" in line for line in resistors)
    assert [line for line in lines if line.startswith("Rpulldown")] == [
        "Rpulldown1 GATE p1 $SUB=VSS $[rppd] w=0.5u l=46u",
        "Rpulldown2 p1 p2 $SUB=VSS $[rppd] w=0.5u l=46u",
        "Rpulldown3 p2 VSS $SUB=VSS $[rppd] w=0.5u l=46u"]
    bank = [line for line in lines if line.startswith("xbank")]
    assert bank == ([f"xbank{n} VDD VDD VSS diodevss_4kv" for n in range(1, 19)] if name == "clamp_vdd" else [])


@pytest.mark.parametrize("case, message", [
    ("no_ends.spice", "no complete subcircuit"),
    ("multiplier.spice", "m="),
    ("three_node_mos.spice", "four nodes"),
    ("absent.spice", "schematic missing"),
])
def test_bad_schematic_fails(case, message, tmp_path):
    print(f"bad schematic {case}")
    cell = Schematic(CELLS["clamp_vdd"], CASES / case)
    with pytest.raises(ZapadError, match=message):
        write_cdl(cell, tmp_path / "out.cdl")
    assert not (tmp_path / "out.cdl").exists()


def test_pad_cdl(tmp_path):
    print("writing CDL of iosafe_in")
    out = tmp_path / "iosafe_in.cdl"
    write_cdl(CELLS["iosafe_in"], out)
    lines = out.read_text().splitlines()
    assert lines[1] == ".SUBCKT iosafe_in PAD Y VDD VDD_ESD VSS"
    assert lines[-1] == ".ENDS IOSAFE_IN"
    assert [line for line in lines if line.startswith("Rrs")] == ["Rrs PAD GIN $SUB=VSS $[rppd] w=2u l=1.3u"]
    diodes = [line.split()[-1] for line in lines if line.startswith("xd")]
    assert sorted(set(diodes)) == ["diodevdd_2kv", "diodevdd_4kv", "diodevss_4kv"]
    assert [diodes.count(model) for model in ("diodevdd_4kv", "diodevss_4kv", "diodevdd_2kv")] == [12, 4, 1]
