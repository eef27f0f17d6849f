# command line: bad inputs

import os
import subprocess
import sys

from zapadfailsafe import ROOT


def run(*args, env=None):
    print("running python -m zapadfailsafe", *args)
    return subprocess.run([sys.executable, "-m", "zapadfailsafe", *args], cwd=ROOT,
                          capture_output=True, text=True, env=env, timeout=300)


def build_listing():
    build = ROOT / "build"
    return sorted(str(path) for path in build.rglob("*")) if build.exists() else []


def test_build_unknown_cell():
    before = build_listing()
    result = run("build", "clamp_nokit")
    assert result.returncode != 0
    assert "unknown cell 'clamp_nokit'" in result.stderr
    assert build_listing() == before


def test_build_missing_kit(tmp_path):
    before = build_listing()
    env = dict(os.environ, PDK_ROOT=str(tmp_path))
    result = run("build", "clamp_vdd", env=env)
    assert result.returncode != 0
    assert "kit not found" in result.stderr
    assert build_listing() == before


def test_no_command():
    result = run()
    assert result.returncode != 0
    assert "usage" in result.stderr
