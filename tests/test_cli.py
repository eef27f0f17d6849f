# command line: bad inputs

import os
import subprocess
import sys

import pytest

from zapadfailsafe import ROOT


def run(*args, env=None):
    print("running python -m zapadfailsafe", *args)
    return subprocess.run([sys.executable, "-m", "zapadfailsafe", *args], cwd=ROOT,
                          capture_output=True, text=True, env=env, timeout=300)


# What each command writes under build/: build its views through a staging folder at the top, and
# stress its run folders under benches/. The extraction, signoff and the other test files write
# elsewhere in build/ while these tests run, so only these places are compared.
WRITES = {"build": ("gds", "lef", "cdl"), "stress": ("benches",)}
SHARED = ("benches/netlists",)  # the copies of klayout-pex netlists, which any bench may write


def build_listing(command):
    build = ROOT / "build"
    if not build.exists():
        return []
    paths = [path for path in build.iterdir() if path.name.startswith(".")] if command == "build" else []
    for folder in WRITES[command]:
        paths += (build / folder).rglob("*")
    return sorted(str(path) for path in paths
                  if not any(path.is_relative_to(build / shared) for shared in SHARED))


def test_build_unknown_cell():
    before = build_listing("build")
    result = run("build", "clamp_nokit")
    assert result.returncode != 0
    assert "unknown cell 'clamp_nokit'" in result.stderr
    assert build_listing("build") == before


def test_build_missing_kit(tmp_path):
    before = build_listing("build")
    env = dict(os.environ, PDK_ROOT=str(tmp_path))
    result = run("build", "clamp_vdd", env=env)
    assert result.returncode != 0
    assert "kit not found" in result.stderr
    assert build_listing("build") == before


def test_no_command():
    result = run()
    assert result.returncode != 0
    assert "usage" in result.stderr


@pytest.mark.parametrize("args, message", [
    (["clamp_nokit", "--mode", "pos"], "unknown cell 'clamp_nokit'"),
    (["clamp_vdd", "--mode", "cdm"], "unknown mode 'cdm'"),
    (["clamp_vdd", "--mode", "pos", "--corner", "nokit_tt"], "unknown corner 'nokit_tt'"),
    (["clamp_vdd", "--mode", "pd"], "unknown mode 'pd' for clamp_vdd"),
    (["clamp_vdd", "--mode", "PS"], "unknown mode 'PS' for clamp_vdd"),
    (["standin_nokit", "--mode", "PS"], "or standin for the pad stand-in"),
    (["standin", "--mode", "pos"], "unknown mode 'pos' for standin"),
    (["standin", "--mode", "PD", "--corner", "nokit_tt"], "unknown corner 'nokit_tt'"),
    (["standin", "--mode", "PS", "--temp", "125", "--netlist", "schematic"], "--temp applies to the edge mode"),
])
def test_stress_unknown_name(args, message):
    before = build_listing("stress")
    result = run("stress", *args)
    assert result.returncode != 0
    assert message in result.stderr
    assert build_listing("stress") == before


def test_stress_temp_not_a_number():
    result = run("stress", "standin", "--mode", "edge", "--temp", "hot")
    assert result.returncode != 0
    assert "invalid float value: 'hot'" in result.stderr


def test_stress_unknown_netlist():
    result = run("stress", "clamp_vdd", "--mode", "pos", "--netlist", "layout")
    assert result.returncode != 0
    assert "invalid choice: 'layout'" in result.stderr


def test_stress_missing_kit(tmp_path):
    before = build_listing("stress")
    env = dict(os.environ, PDK_ROOT=str(tmp_path))
    result = run("stress", "clamp_vdd", "--mode", "clamp", "--netlist", "schematic", env=env)
    assert result.returncode != 0
    assert "kit not found" in result.stderr
    assert build_listing("stress") == before


@pytest.mark.parametrize("cell, mode", [("clamp_vdd", "pos"), ("standin", "PD")])
@pytest.mark.parametrize("netlist", ["reduced", "extracted"])
def test_stress_missing_netlist(netlist, cell, mode, tmp_path, monkeypatch, capsys):
    from zapadfailsafe.__main__ import main
    from zapadfailsafe.benches import stress
    # the extracted netlists lie in the folder of each cell's route
    from zapadfailsafe import cells
    if netlist == "reduced":
        monkeypatch.setattr(cells, "REDUCED", tmp_path / "reduced")
    else:
        for route in ("magic", "kpex"):
            monkeypatch.setitem(cells.ROUTES, route, tmp_path / route)
    monkeypatch.setattr(stress, "RUNS", tmp_path / "benches")
    assert main(["stress", cell, "--mode", mode, "--netlist", netlist]) == 1
    assert f"no {netlist} netlist" in capsys.readouterr().err
    assert not (tmp_path / "benches").exists()


def test_stress_missing_deck(tmp_path, monkeypatch, capsys):
    from zapadfailsafe.__main__ import main
    from zapadfailsafe.benches import stress
    monkeypatch.setattr(stress, "DECKS", tmp_path)
    monkeypatch.setattr(stress, "RUNS", tmp_path / "benches")
    assert main(["stress", "clamp_vdd", "--mode", "clamp", "--netlist", "schematic"]) == 1
    assert "bench deck missing" in capsys.readouterr().err
    assert not (tmp_path / "benches").exists()


def test_stress_standin_prints_its_figures_without_a_prefix(tmp_path, monkeypatch, capsys):
    from zapadfailsafe.__main__ import main
    from zapadfailsafe.benches import stress
    monkeypatch.setattr(stress, "RUNS", tmp_path / "benches")
    assert main(["stress", "standin", "--mode", "ns", "--netlist", "schematic"]) == 0
    output = capsys.readouterr().out
    print(output)
    table = output[output.index("figure"):].splitlines()[1:]
    assert [line.split()[0] for line in table] == list(stress.PAD_FIGURES)
    assert (tmp_path / "benches" / "standin-NS-typ-schematic" / "run.log").is_file()
