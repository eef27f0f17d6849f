# the stress and clamp rows on the resistive netlists, which signoff does not simulate

import concurrent.futures
import os
import resource
import time

import pytest

from zapadfailsafe import BUILD, kit
from zapadfailsafe.benches import stress

RUNS = BUILD / "tests" / "stress"

CORNERS = ("typ", "slow", "fast")
STANDIN_MODES = ("PS", "NS", "PD", "ND")
CLAMP_MODES = ("clamp", "ramp", "pos", "neg")
RUN_CASES = [(mode, corner) for mode in STANDIN_MODES + CLAMP_MODES for corner in CORNERS]

# rows that the resistive netlists miss today, as listed misses, each with its figure and a
# ceiling 10 mV above it, so that a change that makes it worse still fails
ROW_MISSES = {("PD", "slow"): ("standin_pd_open_pad_peak reads 4.947 V against 4.9 V: the clamps' wiring adds "
                               "0.021 V in clamp_esdbus and 0.065 V in the return bank of clamp_vdd",
                               {"open_pad_peak_v": 4.947})}
CEILING_V = 0.01


def stress_run(mode, corner):
    if mode in STANDIN_MODES:
        wanted = stress.figure_names(stress.STANDIN, mode)
        folder = RUNS / f"rows-standin-{mode}-{corner}"
    else:
        wanted = stress.figure_names("clamp_vdd", mode) + stress.figure_names("clamp_esdbus", mode)
        folder = RUNS / f"rows-clamps-{mode}-{corner}"
    print(f"stress: {mode} at {corner} on the resistive netlists, in {folder}", flush=True)
    return stress.run_deck(mode, kit.corner(corner), stress.netlists("resistive"), folder, wanted, flat=True)


@pytest.fixture(scope="module")
def row_runs():
    workers = max(1, min(4, (os.cpu_count() or 2)))
    start, before = time.monotonic(), children_cpu()
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {case: pool.submit(stress_run, *case) for case in RUN_CASES}
    runs = {case: future.result() for case, future in futures.items()}

    # the stress step's cost, for the CI budget
    print(f"stress on the resistive netlists: {len(RUN_CASES)} runs in {time.monotonic() - start:.0f} s wall, "
          f"{(children_cpu() - before) / 60:.1f} core-minutes", flush=True)
    return runs


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


@pytest.mark.parametrize("mode,corner", RUN_CASES)
def test_rows_hold_on_the_resistive_netlists(mode, corner, row_runs, request):
    bench = stress.mode(mode).bench
    bounds = stress.bench_limits(bench, corner=kit.corner(corner).name)
    figures = row_runs[(mode, corner)]
    held = sorted(name for name in figures if name in bounds)
    print(f"{bench} at {corner}: {len(held)} rows, " + ", ".join(f"{name} {figures[name]:.4g}" for name in held),
          flush=True)
    assert held, f"no row of the specification reads {bench}"
    if (mode, corner) in ROW_MISSES:
        reason, listed = ROW_MISSES[(mode, corner)]
        hold_listed(figures, bounds, listed)
        request.applymarker(pytest.mark.xfail(strict=False, reason=reason))
    assert stress.misses(figures, bounds) == []


def hold_listed(figures, bounds, listed):
    """Every row but the listed misses holds, and each listed miss stays under its ceiling."""
    assert stress.misses(figures, {name: row for name, row in bounds.items() if name not in listed}) == []
    for name, value in listed.items():
        assert figures[name] <= value + CEILING_V, f"{name} rose from its listed {value:g} V"


# each clamp's part of the PD path as simulated: the open-ring deck at slow on the resistive
# netlists less the same on the reduced ones, per ampere, against its share and its table figure

SIMULATED = {"clamp_esdbus": ("open_esdbus_term_v", "open_esdbus_current_a"),
             "clamp_vdd": ("open_return_term_v", "open_zap_current_a")}


@pytest.fixture(scope="module")
def unwired_pd():
    folder = RUNS / "rows-standin-PD-slow-reduced"
    print(f"stress: PD at slow on the reduced netlists, in {folder}", flush=True)
    return stress.run_deck("PD", kit.corner("slow"), stress.netlists("reduced"), folder,
                           stress.figure_names(stress.STANDIN, "PD"), flat=True)


@pytest.mark.parametrize("block", list(SIMULATED))
def test_simulated_pd_share_of_each_clamp(block, row_runs, unwired_pd):
    from zapadfailsafe import wiring

    term, current = SIMULATED[block]
    wired = row_runs[("PD", "slow")]
    ohms = (wired[term] - unwired_pd[term]) / wired[current]
    steps = [(port, group) for name, port, group in wiring.PATHS["PD"] if name == block]
    table = wiring.block_sum(wiring.load(block), steps, wiring.SLOW, "both")
    print(f"{block}: {ohms * 1000:.1f} mOhm of the PD path as simulated at slow, against its table's "
          f"{table * 1000:.1f} mOhm and its share of {wiring.PD_SHARE[block] * 1000:g} mOhm", flush=True)
    assert 0 < ohms <= table
    assert ohms <= wiring.PD_SHARE[block]


# the stand-in PD deck with each clamp fed from the edge of its buses that gives it more

def worse_edge_netlists(folder):
    from zapadfailsafe import REDUCED, wiring
    from zapadfailsafe.network import wire_text

    paths = []
    for block in stress.PREFIXES:
        wires = wiring.load(block)
        steps = [(port, group) for name, port, group in wiring.PATHS["PD"] if name == block]
        feed = wiring.worse_edge(wires, steps)
        source = REDUCED / f"{block}.spice"
        path = folder / "netlists" / f"{block}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(wire_text(source.read_text(), source, wires, f"* {block}, fed from its {feed} edge", feed))
        print(f"{block}: buses fed from the {feed} edge alone", flush=True)
        paths.append(path)
    return paths


# open-ring PD at slow misses 4.9 V here as on the netlists fed from both edges
WORSE_EDGE_MISSES = {"open_pad_peak_v": 5.052}


def test_pd_rows_with_each_clamp_fed_from_its_worse_edge(request):
    folder = RUNS / "rows-standin-PD-slow-worse-edge"
    figures = stress.run_deck("PD", kit.corner("slow"), worse_edge_netlists(folder), folder,
                              stress.figure_names(stress.STANDIN, "PD"), flat=True)
    bounds = stress.bench_limits("standin_pd", corner="slow")
    print("standin_pd at slow, worse edges: " + ", ".join(f"{name} {figures[name]:.4g}" for name in sorted(bounds)
                                                           if name in figures), flush=True)
    hold_listed(figures, bounds, WORSE_EDGE_MISSES)
    request.applymarker(pytest.mark.xfail(strict=False, reason="standin_pd_open_pad_peak reads 5.052 V against "
                                          "4.9 V with clamp_vdd fed from its west edge"))
    assert stress.misses(figures, bounds) == []
