# the lumped networks against a full-resolution extraction, an unmerged netlist and a second simulation

import concurrent.futures

import pytest

from zapadfailsafe import BUILD, REDUCED, RESISTIVE, kit
from zapadfailsafe import fullres, wiring
from zapadfailsafe.benches import stress
from zapadfailsafe.cells import CELLS
from zapadfailsafe.layout.build import network as draw_network
from zapadfailsafe.network import wire_text
from zapadfailsafe.reduce import schematic_ports, with_schematic_ports

RUNS = BUILD / "tests" / "wiring"

# VDD_ESD to D3 and VSS to DN, with the diodes' terminals joined in both networks, as klayout-pex
# gives each terminal one node.
FULL = [("VDD_ESD", "d3", "diodevdd_4kv", 0), ("VSS", "dn", "diodevss_4kv", 2)]

# PAD to DN (review R33, on the ND path) and PAD to D3 (PS and PD) read far below the full
# extraction on the redrawn cell. Each is held above its listed share of the full figure, less
# 2 %, so that a change that takes it further away still fails.
FULL_MISSES = {("PAD", "dn", "diodevss_4kv", 1): ("on the redrawn cell the lumped network reads 0.121 ohm against "
                                                  "0.366 in full; the cause is not found yet (review R62)", 0.330),
               ("PAD", "d3", "diodevdd_4kv", 1): ("on the redrawn cell the lumped network reads 0.067 ohm against "
                                                  "0.147 in full; the cause is not found yet (review R62)", 0.456)}


@pytest.fixture(scope="module")
def full_network():
    folder = RUNS / "fullres"
    print("fullres iosafe_in: klayout-pex in resistance mode, about a minute", flush=True)
    return fullres.read_network(fullres.extract("iosafe_in", folder, timeout=1_800))


@pytest.mark.parametrize("case", FULL + list(FULL_MISSES))
def test_lumped_against_full_resolution(case, full_network, request):
    port, group, model, terminal = case
    lumped = wiring.load("iosafe_in").point_to_point(port, group, shorted=True)
    full = fullres.point_to_point(full_network, port, model, terminal)
    print(f"{port} to {group}: lumped {lumped:.4f} ohm, full resolution {full:.4f} ohm", flush=True)
    agrees_with_full(lumped, full, FULL_MISSES.get(case), f"{port} to {group}", request)


def agrees_with_full(lumped, full, listed, what, request):
    """The lumped figure lies within a factor of two of the full one, or, for a listed miss
    (reason, share), stays above its listed share of the full figure less 2 %."""
    if listed:
        reason, share = listed
        assert lumped >= full * share * 0.98, f"{what} fell below its listed {share:g} of the full figure"
        request.applymarker(pytest.mark.xfail(strict=False, reason=reason))
    assert full / 2 < lumped < full * 2


# the clamp bench at 1.33 A: unmerged against merged, and the wiring that it adds

def unmerged(cell):
    """The full extracted netlist with the same network, one instance a finger."""
    source = CELLS[cell].extracted
    text = with_schematic_ports(source.read_text(), source, schematic_ports(CELLS[cell].schematic, cell))
    wired = wire_text(text, source, draw_network(CELLS[cell]), f"* {cell}, unmerged with its wiring")
    path = RUNS / "unmerged" / f"{cell}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(wired)
    return path


def clamp_bench(label, paths):
    corner = kit.corner("typ")
    folder = RUNS / f"clamp-{label}"
    print(f"clamp bench at typ on the {label} netlists", flush=True)
    return stress.run_deck("clamp", corner, paths, folder, stress.figure_names("clamp_vdd", "clamp")
                           + stress.figure_names("clamp_esdbus", "clamp"), flat=True)


@pytest.fixture(scope="module")
def clamp_runs():
    sets = {"resistive": [RESISTIVE / "clamp_vdd.spice", RESISTIVE / "clamp_esdbus.spice"],
            "reduced": [REDUCED / "clamp_vdd.spice", REDUCED / "clamp_esdbus.spice"],
            "unmerged": [RESISTIVE / "clamp_vdd.spice", unmerged("clamp_esdbus")]}
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        futures = {label: pool.submit(clamp_bench, label, paths) for label, paths in sets.items()}
    return {label: future.result() for label, future in futures.items()}


def test_merged_reads_as_unmerged(clamp_runs):
    merged, full = clamp_runs["resistive"]["esdbus_vds_1a33_v"], clamp_runs["unmerged"]["esdbus_vds_1a33_v"]
    print(f"clamp_esdbus at 1.33 A: merged {merged:.4f} V, unmerged {full:.4f} V", flush=True)
    assert merged == pytest.approx(full, rel=0.01)


# The BigFET's gate sits at the rail, so it runs saturated and its drain current hardly depends
# on its drain voltage: at 1.33 A the wiring adds about the current times the source side alone.
@pytest.mark.parametrize("cell", ["clamp_esdbus", "clamp_vdd"])
def test_wiring_term_against_a_hand_figure(cell, clamp_runs):
    key = f"{stress.prefix(cell)}_vds_1a33_v"
    simulated = clamp_runs["resistive"][key] - clamp_runs["reduced"][key]
    source = wiring.load(cell).point_to_point("VSS", "bigfet", temperature=25.0)
    hand = 1.33 * source
    print(f"{cell}: the wiring adds {simulated * 1000:.2f} mV at 1.33 A in ngspice; 1.33 A times the "
          f"{source * 1000:.2f} mOhm of the source side is {hand * 1000:.2f} mV", flush=True)
    assert hand / 2 < simulated < hand * 2


# iosafe_in's PD and ND decks at slow on the full-resolution netlist, against the lumped one.
# Each run takes the rows of its bench, and the wiring term (the pad at the current peak less
# the same on the reduced netlist) is compared with the lumped network's. ND's lumped term is
# less than half the full one (review R62), and is held above its listed share less 2 %.

FULL_STRESS_MODES = ("PD", "ND")
FULL_STRESS_MISSES = {"ND": ("the lumped network gives ND 0.279 V of wiring at slow against 0.611 V on the full "
                             "extraction; the cause is not found yet (review R62)", 0.457)}


def pad_stress_run(mode, label, pad_netlist):
    folder = RUNS / f"stress-{mode}-{label}"
    paths = [RESISTIVE / "clamp_vdd.spice", RESISTIVE / "clamp_esdbus.spice", pad_netlist]
    print(f"stress_in {mode} at slow with the {label} netlist of iosafe_in, in {folder}", flush=True)
    return stress.run_deck(stress.mode(mode, "iosafe_in"), kit.corner("slow"), paths, folder,
                           stress.figure_names("iosafe_in", mode), flat=True, timeout=3_600)


@pytest.fixture(scope="module")
def full_stress_runs(full_network):
    full = fullres.simulation_netlist(RUNS / "fullres" / "iosafe_in.spice", "iosafe_in",
                                      RUNS / "fullres" / "iosafe_in.sim.spice")
    netlists = {"full": full, "lumped": RESISTIVE / "iosafe_in.spice", "reduced": REDUCED / "iosafe_in.spice"}
    cases = [(mode, label) for mode in FULL_STRESS_MODES for label in netlists]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(cases)) as pool:
        futures = {case: pool.submit(pad_stress_run, *case, netlists[case[1]]) for case in cases}
    return {case: future.result() for case, future in futures.items()}


@pytest.mark.parametrize("mode", FULL_STRESS_MODES)
def test_stress_rows_on_the_full_extraction(mode, full_stress_runs):
    figures = full_stress_runs[(mode, "full")]
    bounds = stress.bench_limits(stress.mode(mode, "iosafe_in").bench, corner="slow")
    print(f"stress_in_{mode.lower()} at slow, full extraction: " + ", ".join(f"{name} {figures[name]:.4g}"
                                                                            for name in sorted(bounds)), flush=True)
    assert stress.misses(figures, bounds) == []


@pytest.mark.parametrize("mode", FULL_STRESS_MODES)
def test_wiring_term_against_the_full_extraction(mode, full_stress_runs, request):
    reduced = full_stress_runs[(mode, "reduced")]["current_peak_pad_v"]
    lumped = full_stress_runs[(mode, "lumped")]["current_peak_pad_v"] - reduced
    full = full_stress_runs[(mode, "full")]["current_peak_pad_v"] - reduced
    print(f"{mode} at slow: wiring term {lumped:.4f} V lumped, {full:.4f} V on the full extraction", flush=True)
    agrees_with_full(lumped, full, FULL_STRESS_MISSES.get(mode), f"{mode}'s lumped wiring term", request)
