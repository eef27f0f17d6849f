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
PAD_MODES = ("PS", "NS", "PD", "ND")
CLAMP_MODES = ("clamp", "ramp", "pos", "neg")
PAD = "iosafe_in"
RUN_CASES = ([(stress.STANDIN, mode, corner) for mode in PAD_MODES for corner in CORNERS]
             + [(PAD, mode, corner) for mode in PAD_MODES for corner in CORNERS]
             + [("clamps", mode, corner) for mode in CLAMP_MODES for corner in CORNERS])

# rows that the resistive netlists miss today, as listed misses, each with its figure and a
# ceiling 10 mV above it, so that a change that makes it worse still fails
ROW_MISSES = {(stress.STANDIN, "PD", "slow"): ("standin_pd_open_pad_peak reads 4.947 V against 4.9 V: the clamps' wiring adds "
                               "0.021 V in clamp_esdbus and 0.065 V in the return bank of clamp_vdd",
                               {"open_pad_peak_v": 4.947})}
CEILING_V = 0.01


def bench_mode(kind, mode):
    return stress.mode(mode, None if kind == "clamps" else kind)


def stress_run(kind, mode, corner):
    cells = tuple(stress.PREFIXES)
    if kind == "clamps":
        wanted = stress.figure_names("clamp_vdd", mode) + stress.figure_names("clamp_esdbus", mode)
    else:
        wanted = stress.figure_names(kind, mode)
        cells += (kind,) if kind in stress.PAD_MODES else ()
    folder = RUNS / f"rows-{kind}-{mode}-{corner}"
    print(f"stress: {kind} {mode} at {corner} on the resistive netlists, in {folder}", flush=True)
    return stress.run_deck(bench_mode(kind, mode), kit.corner(corner), stress.netlists("resistive", cells), folder,
                           wanted, flat=True)


@pytest.fixture(scope="module")
def row_runs():
    workers = max(1, min(4, len(os.sched_getaffinity(0))))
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


@pytest.mark.parametrize("kind,mode,corner", RUN_CASES)
def test_rows_hold_on_the_resistive_netlists(kind, mode, corner, row_runs, request):
    bench = bench_mode(kind, mode).bench
    bounds = stress.bench_limits(bench, corner=kit.corner(corner).name)
    figures = row_runs[(kind, mode, corner)]
    held = sorted(name for name in figures if name in bounds)
    print(f"{bench} at {corner}: {len(held)} rows, " + ", ".join(f"{name} {figures[name]:.4g}" for name in held),
          flush=True)
    assert held, f"no row of the specification reads {bench}"
    if (kind, mode, corner) in ROW_MISSES:
        reason, listed = ROW_MISSES[(kind, mode, corner)]
        hold_listed(figures, bounds, listed)
        request.applymarker(pytest.mark.xfail(strict=False, reason=reason))
    assert stress.misses(figures, bounds) == []


# iosafe_in's PD with the rings in, printed as margin, holds the same rows as the open-ring run
@pytest.mark.parametrize("corner", CORNERS)
def test_pd_rows_of_iosafe_in_with_the_rings_in(corner, row_runs):
    figures = row_runs[(PAD, "PD", corner)]
    bounds = stress.bench_limits("stress_in_pd", corner=corner)
    ringed = {name: figures[f"rings_{name}"] for name in bounds}
    print(f"stress_in_pd at {corner}, rings in: " + ", ".join(f"{name} {value:.4g}" for name, value in ringed.items()),
          flush=True)
    assert stress.misses(ringed, bounds) == []


# The open-ring run holds no path through a dsub_4kv: opening them takes at least 98 % of the
# return out of the pad's VDD lead, and the pad stands higher. What is left can only flow
# through the receiver's pMOS drains, the cell's other junctions on VDD (0.4 % at fast).
@pytest.mark.parametrize("corner", CORNERS)
def test_open_ring_pd_of_iosafe_in_has_no_ring_path(corner, row_runs):
    figures = row_runs[(PAD, "PD", corner)]
    print(f"stress_in_pd at {corner}: rings' share {figures['rings_share']:.4g} with them in, "
          f"{figures['open_rings_share']:.3g} open; pad {figures['rings_pad_peak_v']:.4g} V in, "
          f"{figures['pad_peak_v']:.4g} V open", flush=True)
    assert figures["rings_share"] > 0.1
    assert figures["open_rings_share"] < 0.02 * figures["rings_share"]
    assert figures["pad_peak_v"] > figures["rings_pad_peak_v"]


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
    wired = row_runs[(stress.STANDIN, "PD", "slow")]
    ohms = (wired[term] - unwired_pd[term]) / wired[current]
    steps = [(port, group) for name, port, group in wiring.PATHS["PD"] if name == block]
    table = wiring.block_sum(wiring.load(block), steps, wiring.SLOW, "both")
    print(f"{block}: {ohms * 1000:.1f} mOhm of the PD path as simulated at slow, against its table's "
          f"{table * 1000:.1f} mOhm and its share of {wiring.PD_SHARE[block] * 1000:g} mOhm", flush=True)
    assert 0 < ohms <= table
    assert ohms <= wiring.PD_SHARE[block]


# the stand-in PD deck with each clamp fed from the edge of its buses that gives it more

def worse_edge_netlists(folder):
    from zapadfailsafe import wiring
    from zapadfailsafe.cells import cell
    from zapadfailsafe.network import wire_text

    paths = []
    for block in stress.PREFIXES:
        wires = wiring.load(block)
        steps = [(port, group) for name, port, group in wiring.PATHS["PD"] if name == block]
        feed = wiring.worse_edge(wires, steps)
        source = cell(block).netlist("reduced")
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
