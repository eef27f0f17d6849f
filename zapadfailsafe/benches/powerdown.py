"""Power-down benches of the pad cells in ngspice"""

import dataclasses
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from .. import ROOT, ZapadError
from .. import cells as library
from .. import kit
from . import stress

PADS = ("iosafe_in",)
TEMPS = (-40, 25, 125)
WORKERS = 3

# The last window of VDD may exceed the one before by this share before the run counts as
# too short to have settled.
SETTLE_SHARE = 0.02


@dataclass(frozen=True)
class Bench:
    name: str
    figures: tuple
    rearm: tuple = ()       # figures of the re-arm search, printed only when it runs
    transients: int = 1     # transients in one run, for its time-out

    @property
    def deck(self):
        return stress.DECKS / f"{self.name}.sp"


BENCHES = {
    "powerdown": Bench("powerdown", ("in_pad_current_a", "in_trad_current_a", "in_pad_current_vdd_a",
                                     "in_pair_current_a", "ker_lin_in_current_a")),
    "edge": Bench("powerdown_edge", ("low_time_s", "edge_charge_c", "pad_low_v"),
                  rearm=("rearm_idle_s", "rearm_found"), transients=9),
    "toggle": Bench("toggle", ("in_vdd_v", "in_vdd_prior_v", "in_first_charge_c", "in_mean_current_a",
                               "in_lost_cycles", "in_last_lost_s")),
}


def bench(name):
    try:
        return BENCHES[name]
    except KeyError:
        raise ZapadError(f"unknown power-down bench '{name}'; choose one of {', '.join(BENCHES)}") from None


def pad_cell(name):
    """The pad cell of this name, which must have the power-down benches."""
    cell = library.cell(name)
    if cell.name not in PADS:
        raise ZapadError(f"{cell.name} has no power-down bench; the benches hold {', '.join(PADS)}")
    return cell


def netlists(pad, netlist, clamps):
    """The pad's netlist of one kind and the clamps' of another, all found before any is copied."""
    return library.find([(pad, netlist)] + [(name, clamps) for name in library.CLAMPS], stress.RUNS / "netlists",
                        stress.HINT)


def limits(bench_name, corner=None, paths=None):
    """{figure: (min, max, stretch)} of the specification's rows on this bench, at one corner."""
    return stress.bench_limits(bench(bench_name).name, paths, corner)


def unsettled(figures, share=SETTLE_SHARE):
    """A sentence when VDD still rises from the window before the last, or None."""
    last, prior = figures["in_vdd_v"], figures["in_vdd_prior_v"]
    if last > prior * (1 + share):
        return (f"VDD still rises, {last:.4g} V in the last window against {prior:.4g} V in the one "
                f"before, so in_vdd_v may lie below the settled level")
    return None


def run_bench(bench_name, corner, paths, folder, params=None):
    """Run one deck on these netlists, and return its figures."""
    chosen = bench(bench_name)
    params = params or {}
    wanted = list(chosen.figures)
    if params.get("rearm_search"):
        wanted += list(chosen.rearm)
    return stress.run_file(chosen.deck, corner, paths, folder, wanted, timeout=stress.TIMEOUT_S * chosen.transients,
                           params=params)


def label(netlist, clamps):
    return netlist if clamps == netlist else f"{netlist}-{clamps}-clamps"


def shown(folder):
    return folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder


def timed(command, cell, bench_name, corner, paths, folder, params=None):
    print(f"{command} {cell}: {bench_name} at {corner.name}, {corner.temp:g} C, in {shown(folder)}", flush=True)
    start = time.monotonic()
    figures = run_bench(bench_name, corner, paths, folder, params)
    print(f"{command} {cell}: {bench_name} at {corner.name}, {corner.temp:g} C done in "
          f"{time.monotonic() - start:.1f} s", flush=True)
    return figures


def prepare(cell, corner, netlist, clamps):
    """The pad's name, the corner, the clamps' netlist kind and every netlist, all checked
    before anything is written."""
    pad = pad_cell(cell if isinstance(cell, str) else cell.name).name
    corner = kit.corner(corner) if isinstance(corner, str) else corner
    clamps = clamps or netlist
    stress.spiceinit()
    stress.header(corner)
    return pad, corner, clamps, netlists(pad, netlist, clamps)


def run_powerdown(cell, corner, netlist="reduced", clamps=None, temps=TEMPS):
    """{figure: {temperature: value}} of test 1 and the first host edge at each temperature.

    The edge deck searches the re-arm time at the fast process and 125 C only.
    """
    pad, corner, clamps, paths = prepare(cell, corner, netlist, clamps)

    # Queue the re-arm search first, because it runs longest
    jobs = []
    for temp in temps:
        at = dataclasses.replace(corner, temp=float(temp))
        search = stress.rearm_searched(at)
        place = f"{corner.name}-{temp:g}C-{label(netlist, clamps)}"
        jobs.append(("powerdown", at, stress.RUNS / f"{pad}-powerdown-{place}", {}))
        jobs.insert(0 if search else len(jobs),
                    ("edge", at, stress.RUNS / f"{pad}-edge-{place}", {"rearm_search": int(search)}))
    print(f"powerdown {pad}: {len(jobs)} runs at {corner.name} on the {netlist} netlist of {pad} and the "
          f"{clamps} netlists of the clamps, {WORKERS} at once", flush=True)
    if not any(stress.rearm_searched(dataclasses.replace(corner, temp=float(temp))) for temp in temps):
        print(f"powerdown {pad}: the re-arm search runs only with --corner fast, at {stress.REARM_TEMP} C",
              flush=True)

    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [(name, at, pool.submit(timed, "powerdown", pad, name, at, paths, folder, params))
                   for name, at, folder, params in jobs]
    for _, _, future in futures:
        if future.exception():
            raise future.exception()
    print(f"powerdown {pad}: all runs done in {time.monotonic() - start:.1f} s", flush=True)

    # Gather by figure, in the order of the benches
    table = {}
    for name in ("powerdown", "edge"):
        for figure in bench(name).figures + bench(name).rearm:
            row = {at.temp: future.result()[figure] for kind, at, future in futures
                   if kind == name and figure in future.result()}
            if row:
                table[figure] = row

    # what each further pad on the bus adds, held low while the first is high
    pair, single = table.get("in_pair_current_a", {}), table.get("in_pad_current_a", {})
    if pair:
        table["in_added_pad_current_a"] = {temp: pair[temp] - single[temp] for temp in pair}

    if table.get("rearm_found", {}).get(float(stress.REARM_TEMP)) == 0:
        print(f"powerdown {pad}: no idle gap in the list re-armed clamp_esdbus, so rearm_idle_s is only "
              "a lower bound", flush=True)
    bounds = limits("powerdown", corner.name)
    for temp in temps:
        figures = {figure: row[float(temp)] for figure, row in table.items() if float(temp) in row}
        for text in stress.misses(figures, bounds):
            print(f"powerdown {pad}: {text} at {temp:g} C", flush=True)
    return table


def run_toggle(cell, corner, netlist="reduced", clamps=None, folder=None):
    """[(figure, value)] of the toggle deck at the corner's own temperature."""
    pad, corner, clamps, paths = prepare(cell, corner, netlist, clamps)

    folder = folder or stress.RUNS / f"{pad}-toggle-{corner.name}-{label(netlist, clamps)}"
    print(f"toggle {pad}: on the {netlist} netlist of {pad} and the {clamps} netlists of the clamps",
          flush=True)
    figures = timed("toggle", pad, "toggle", corner, paths, folder)
    if text := unsettled(figures):
        print(f"toggle {pad}: {text}", flush=True)
    for text in stress.misses(figures, limits("toggle", corner.name)):
        print(f"toggle {pad}: {text}", flush=True)
    return list(figures.items())
