"""zapadfailsafe command line."""

import argparse
import shutil
import sys
import tempfile
import time
from pathlib import Path

from . import BUILD, ROOT, ZapadError, cells, write_staged
from .cells import cell as find_cell
from .kit import corner as find_corner, pdk_root

NETLISTS = cells.BENCH_KINDS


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
    from .benches.stress import STANDIN, mode, run_mode
    try:
        cell = args.cell if args.cell == STANDIN else find_cell(args.cell).name
    except ZapadError as error:
        raise ZapadError(f"{error}, or {STANDIN} for the pad stand-in") from None
    corner = find_corner(args.corner)
    mode(args.mode, cell)
    figures = run_mode(cell, args.mode, corner, netlist=args.netlist, temp=args.temp, volts=args.volts)
    width = max(len(name) for name, _ in figures)
    print(f"{'figure':<{width}}  value")
    for name, value in figures:
        print(f"{name:<{width}}  {value:.4g}")


def powerdown(args):
    from .benches.powerdown import TEMPS, pad_cell, run_powerdown
    cell = pad_cell(args.cell)
    corner = find_corner(args.corner)
    table = run_powerdown(cell, corner, netlist=args.netlist, clamps=args.clamps)
    width = max(len(name) for name in table)
    columns = [float(temp) for temp in TEMPS]
    print(f"{'figure':<{width}}" + "".join(f"  {f'{temp:g} C':>10}" for temp in columns))
    for name, row in table.items():
        print(f"{name:<{width}}" + "".join(f"  {row[temp]:>10.4g}" if temp in row else f"  {'-':>10}"
                                           for temp in columns))


def toggle(args):
    from .benches.powerdown import pad_cell, run_toggle
    cell = pad_cell(args.cell)
    corner = find_corner(args.corner)
    figures = run_toggle(cell, corner, netlist=args.netlist, clamps=args.clamps)
    width = max(len(name) for name, _ in figures)
    print(f"{'figure':<{width}}  value")
    for name, value in figures:
        print(f"{name:<{width}}  {value:.4g}")


def reduce(args):
    cell = find_cell(args.cell)
    from .reduce import reduce_file, schematic_ports
    source = cell.extracted
    target = cell.reduced
    reduction = reduce_file(source, schematic_ports(cell.schematic, cell.name))
    shown = write_staged(target, reduction.text)
    counts = f"{reduction.mos_in} MOS in, {reduction.mos_out} out"
    if reduction.diodes_in:
        counts += f"; {reduction.diodes_in} ESD diodes in, {reduction.diodes_out} out"
    if reduction.inner:
        counts += f"; {' '.join(reduction.inner)} kept as inner nets"
    print(f"reduce {cell.name}: {counts}; wrote {shown}", flush=True)


def network(args):
    cell = find_cell(args.cell)
    from .wiring import write_network
    write_network(cell)


def resistance(args):
    from .wiring import print_table
    print_table(args.cell, args.temp)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zapadfailsafe")
    commands = parser.add_subparsers(dest="command", required=True)

    build_parser = commands.add_parser("build", help="draw a cell: GDS, LEF and CDL under build/")
    build_parser.add_argument("cell")
    build_parser.set_defaults(run=build)

    stress_parser = commands.add_parser("stress", help="run a clamp or pad stand-in bench and print its figures")
    stress_parser.add_argument("cell", help="a clamp, iosafe_in, or standin for the pad stand-in with both clamps")
    stress_parser.add_argument("--mode", required=True,
                               help="clamp, ramp, pos, neg or kit for a clamp; PS, NS, PD or ND for iosafe_in; "
                               "PS, NS, PD, ND or edge for standin")
    stress_parser.add_argument("--corner", default="typ")
    stress_parser.add_argument("--temp", type=float,
                               help="temperature in C in place of the corner's, for the edge mode of standin")
    stress_parser.add_argument("--volts", type=float,
                               help="magnitude of the discharge in V in place of 2000, for iosafe_in (4000 for the "
                               "stretch rows)")
    stress_parser.add_argument("--netlist", choices=NETLISTS, default="resistive",
                               help="netlist to simulate (default: build/resistive/CELL.spice, which make extract writes)")
    stress_parser.set_defaults(run=stress)

    # The power-down benches take the reduced netlists, as signoff does: ngspice's DC sweep fails
    # on the resistive ones, and the wiring carries only leakage here.
    netlist_help = "netlist of the pad cell (default: build/reduced/CELL.spice, which make extract writes)"
    clamps_help = "netlists of the clamps (default: the same kind as --netlist)"
    for name, run, text in (("powerdown", powerdown, "run power-down test 1 and the first host edge of a pad "
                             "cell at -40, 25 and 125 C, and print their figures"),
                            ("toggle", toggle, "toggle a pad cell at 50 MHz with VDD floating, and print the "
                             "settled VDD")):
        pad_parser = commands.add_parser(name, help=text)
        pad_parser.add_argument("cell", help="the pad cell, iosafe_in")
        pad_parser.add_argument("--corner", default="typ")
        pad_parser.add_argument("--netlist", choices=NETLISTS, default="reduced", help=netlist_help)
        pad_parser.add_argument("--clamps", choices=NETLISTS, help=clamps_help)
        pad_parser.set_defaults(run=run)

    reduce_parser = commands.add_parser("reduce", help="merge the MOS fingers and ESD diodes of the extracted "
                                        "netlist (build/extracted/CELL.spice, or build/pex/CELL.spice for "
                                        "klayout-pex cells) into build/reduced/CELL.spice")
    reduce_parser.add_argument("cell")
    reduce_parser.set_defaults(run=reduce)

    network_parser = commands.add_parser("network", help="join the drawn block's lumped wiring resistance to its "
                                         "reduced netlist, into build/resistive/CELL.spice")
    network_parser.add_argument("cell")
    network_parser.set_defaults(run=network)

    resistance_parser = commands.add_parser("resistance", help="print the resistance from each port to each "
                                            "group of ESD devices, and the path sums of each stress mode")
    resistance_parser.add_argument("cell", help="a block, or paths for the sums of every stress mode")
    resistance_parser.add_argument("--temp", type=float, default=None,
                                   help="metal temperature in C (default: 27 and the slow corner's 125)")
    resistance_parser.set_defaults(run=resistance)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except ZapadError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
