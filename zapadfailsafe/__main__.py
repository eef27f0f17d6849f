"""zapadfailsafe command line."""

import argparse
import shutil
import sys
import tempfile
import time
from pathlib import Path

from . import BUILD, ZapadError
from .cells import cell as find_cell
from .kit import corner as find_corner, pdk_root


def build(args):
    cell = find_cell(args.cell)
    pdk_root()
    BUILD.mkdir(exist_ok=True)
    start = time.monotonic()
    print(f"build {cell.name}: drawing", flush=True)

    # stage everything, then move, so that a failure leaves nothing half-written
    with tempfile.TemporaryDirectory(dir=BUILD, prefix=f".{cell.name}.") as staging:
        staging = Path(staging)
        from .layout.build import build_cell
        from .cdl import write_cdl
        build_cell(cell, staging)
        write_cdl(cell, staging / "cdl" / f"{cell.name}.cdl")
        for view in ("gds", "lef", "cdl"):
            source = staging / view / f"{cell.name}.{view}"
            if not source.is_file():
                raise ZapadError(f"build {cell.name}: no {view} view was written")
        for view in ("gds", "lef", "cdl"):
            target = BUILD / view / f"{cell.name}.{view}"
            target.parent.mkdir(exist_ok=True)
            shutil.move(staging / view / f"{cell.name}.{view}", target)
            print(f"build {cell.name}: wrote {target.relative_to(BUILD.parent)}", flush=True)
    print(f"build {cell.name}: done in {time.monotonic() - start:.1f} s", flush=True)


def stress(args):
    cell = find_cell(args.cell)
    corner = find_corner(args.corner)
    from .benches.stress import MODES, run_mode
    if args.mode not in MODES:
        raise ZapadError(f"unknown mode '{args.mode}'; choose one of {', '.join(MODES)}")
    figures = run_mode(cell, args.mode, corner, netlist=args.netlist)
    width = max(len(name) for name, _ in figures)
    print(f"{'figure':<{width}}  value")
    for name, value in figures:
        print(f"{name:<{width}}  {value:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zapadfailsafe")
    commands = parser.add_subparsers(dest="command", required=True)

    build_parser = commands.add_parser("build", help="draw a cell: GDS, LEF and CDL under build/")
    build_parser.add_argument("cell")
    build_parser.set_defaults(run=build)

    stress_parser = commands.add_parser("stress", help="run a clamp bench and print its figures")
    stress_parser.add_argument("cell")
    stress_parser.add_argument("--mode", required=True)
    stress_parser.add_argument("--corner", default="typ")
    stress_parser.add_argument("--netlist", choices=("reduced", "extracted", "schematic"), default="reduced",
                               help="netlist to simulate (default: build/reduced/CELL.spice, which make extract writes)")
    stress_parser.set_defaults(run=stress)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except ZapadError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
