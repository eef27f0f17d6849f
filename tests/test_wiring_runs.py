# the lumped networks against a full-resolution extraction, an unmerged netlist and a second simulation

import concurrent.futures

import pytest

from zapadfailsafe import BUILD, ZapadError, kit
from zapadfailsafe import fullres, wiring
from zapadfailsafe.benches import stress
from zapadfailsafe.cells import CELLS, CLAMPS, FULLRES, netlists
from zapadfailsafe.layout.build import network as draw_network
from zapadfailsafe.network import wire_text
from zapadfailsafe.reduce import schematic_ports, with_schematic_ports

RUNS = BUILD / "tests" / "wiring"

# The group feeds of both models, PAD fed along the bond pad's edge in each, with the diodes'
# terminals joined, as klayout-pex gives each terminal one node. Each must agree within 20 %.
AGREEMENT = 0.2
FULL = [("PAD", "d3", "diodevdd_4kv", 1)]

# The three feeds that don't agree today, each a listed miss held to its listed ratio of lumped
# over full within 2 %, so that a change that moves it further away still fails. The causes lie
# in the terminals that the kit's LVS deck gives the ESD diodes, which klayout-pex takes as one
# node each. A pad terminal is a 1 um square at the device's middle, so the full extraction
# draws each diode's current through its comb to that point (see test_fullres.py). The
# terminals on VDD_ESD and VSS are whole diffusion regions, taken on the conductor that overlaps
# them most, so the full extraction holds each at one potential over the whole device, and DN's
# VSS terminal sits on Metal3, above the Via1 and Via2 that the lumped network counts.
FULL_MISSES = {
    ("PAD", "dn", "diodevss_4kv", 1): ("the lumped network reads 0.207 ohm against 0.285 in full, because "
                                       "klayout-pex feeds each diode at its middle", 0.727),
    ("VDD_ESD", "d3", "diodevdd_4kv", 0): ("the lumped network reads 0.059 ohm against 0.047 in full, because "
                                           "klayout-pex holds D3's cathode fingers at one node", 1.260),
    ("VSS", "dn", "diodevss_4kv", 2): ("the lumped network reads 0.018 ohm against 0.012 in full, because "
                                       "klayout-pex takes DN's anode on Metal3", 1.480),
}


@pytest.fixture(scope="module")
def full_network():
    print("fullres iosafe_in: klayout-pex in resistance mode, about three minutes", flush=True)
    return fullres.read_network(fullres.extract("iosafe_in", FULLRES, timeout=1_800))


@pytest.mark.parametrize("case", FULL + list(FULL_MISSES))
def test_lumped_against_full_resolution(case, full_network, request):
    port, group, model, terminal = case
    lumped = wiring.load("iosafe_in").point_to_point(port, group, shorted=True)
    full = fullres.point_to_point(full_network, port, model, terminal)
    print(f"{port} to {group}: lumped {lumped:.4f} ohm, full resolution {full:.4f} ohm, "
          f"ratio {lumped / full:.3f}", flush=True)
    agrees_with_full(lumped, full, FULL_MISSES.get(case), f"{port} to {group}", request)


def agrees_with_full(lumped, full, listed, what, request):
    """The lumped figure lies within AGREEMENT of the full one, or, for a listed miss (reason,
    ratio), its ratio to the full one stays within 2 % of the listed ratio."""
    if listed:
        reason, ratio = listed
        assert lumped / full == pytest.approx(ratio, rel=0.02), \
            f"{what} moved from its listed ratio {ratio:g} to {lumped / full:.3f}"
        request.applymarker(pytest.mark.xfail(strict=False, reason=reason))
    assert abs(lumped - full) <= AGREEMENT * full


@pytest.fixture(scope="module")
def diode_access():
    """{group: ohms} from a diode's PAD spine at its centre to its PAD terminal in klayout-pex."""
    from test_fullres import one_diode_access

    return {group: one_diode_access(model, RUNS / "one_diode") for group, model in PAD_GROUPS.items()}


PAD_GROUPS = {"d3": "diodevdd_4kv", "dn": "diodevss_4kv"}


@pytest.mark.parametrize("group", list(PAD_GROUPS))
def test_pad_feed_agrees_with_the_diodes_own_access(group, full_network, diode_access):
    # Put klayout-pex's own access of one diode in series with each diode of the lumped network.
    # Then the two agree, so the gap of the PAD feeds lies inside the diodes, not in the feeds.
    from zapadfailsafe.network import Resistor, resistance

    wires = wiring.load("iosafe_in")
    resistors = list(wires.resistors)
    loads = {}
    for number, site in enumerate(wires.sites):
        if site.group == group:
            inner = f"PAD__access{number}"
            resistors.append(Resistor(dict(site.nodes)["PAD"], inner, diode_access[group] / site.count, 0.0,
                                      "diode access"))
            loads[inner] = 1.0
    lumped = resistance(resistors, {"PAD"}, loads, shorted=True)
    full = fullres.point_to_point(full_network, "PAD", PAD_GROUPS[group], 1)
    print(f"PAD to {group}: lumped with {diode_access[group]:.4f} ohm of access a diode {lumped:.4f} ohm, "
          f"full resolution {full:.4f} ohm", flush=True)
    assert abs(lumped - full) <= AGREEMENT * full


# the clamp bench at 1.33 A: unmerged against merged, and the wiring that it adds

def unmerged(cell):
    """The full extracted netlist with the same network, one instance a finger."""
    source = CELLS[cell].netlist("extracted")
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
    sets = {"resistive": netlists("resistive", CLAMPS),
            "reduced": netlists("reduced", CLAMPS),
            "unmerged": netlists("resistive", ["clamp_vdd"]) + [unmerged("clamp_esdbus")]}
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
# The wiring term (the pad at the current peak less the same on the reduced netlist) is compared
# with the lumped network's, within AGREEMENT.
#
# Every run here stops at 50 ns, because a full-length run on the full extraction takes minutes
# (354 s in PD). The first 50 ns hold the early peak and the current peak near 6.5 ns, which is
# all that the pad and gate rows read. The late figures and the charge shares need the whole
# discharge, so their rows are held on the full-length lumped runs of tests/test_stress_rows.py.

FULL_STRESS_MODES = ("PD", "ND")

CUT = {"stop_time": "50n"}
PEAK_BEFORE_S = 25e-9
NETLIST_NAMES = {"full": "full extraction", "lumped": "lumped network", "reduced": "reduced netlist"}

# rows that a cut run can't read
LUMPED_ROWS = {"esdbus_share": "integrates the charge over the whole discharge; read on the lumped deck",
               "late_ratio": "measured from 200 ns on; read on the lumped deck"}

# PS and NS are not run on the full extraction. Each takes the ratio of full to lumped wiring
# from the mode of the same polarity.
SCALED_MODES = {"PS": "PD", "NS": "ND"}


def pad_stress_run(mode, label, pad_netlist):
    folder = RUNS / f"stress-{mode}-{label}"
    paths = netlists("resistive", CLAMPS) + [pad_netlist]
    print(f"stress_in {mode} at slow with the {label} netlist of iosafe_in, first 50 ns, in {folder}", flush=True)
    cost = stress.Cost()
    figures = stress.run_deck(stress.mode(mode, "iosafe_in"), kit.corner("slow"), paths, folder,
                              stress.cut_figure_names("iosafe_in", mode), flat=True, timeout=3_600, params=CUT,
                              cost=cost)
    print(f"stress_in {mode} at slow, {NETLIST_NAMES[label]}: {cost.wall_s:.0f} s wall, "
          f"{cost.cpu_s / 60:.2f} core-minutes", flush=True)
    return figures, cost


@pytest.fixture(scope="module")
def full_stress_runs(full_network):
    pad = CELLS["iosafe_in"]
    fullres.simulation_netlist(pad.fullres_extraction, pad.name, pad.fullres)
    kinds = {"full": "fullres", "lumped": "resistive", "reduced": "reduced"}
    paths = {label: pad.netlist(kind) for label, kind in kinds.items()}
    cases = ([(mode, label) for mode in FULL_STRESS_MODES for label in paths]
             + [(mode, label) for mode in SCALED_MODES for label in ("lumped", "reduced")])
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(cases)) as pool:
        futures = {case: pool.submit(pad_stress_run, *case, paths[case[1]]) for case in cases}
    runs = {case: future.result() for case, future in futures.items()}

    # the step's cost, for the CI budget
    print(f"stress_in against the full extraction: {len(cases)} runs, "
          f"{sum(cost.cpu_s for _, cost in runs.values()) / 60:.2f} core-minutes", flush=True)
    return {case: figures for case, (figures, _) in runs.items()}


@pytest.mark.parametrize("mode", FULL_STRESS_MODES)
def test_stress_rows_on_the_full_extraction(mode, full_stress_runs):
    figures = full_stress_runs[(mode, "full")]
    bounds = stress.bench_limits(stress.mode(mode, "iosafe_in").bench, corner="slow")
    held = {name: row for name, row in bounds.items() if name in figures}
    unread = sorted(set(bounds) - set(held))
    print(f"stress_in_{mode.lower()} at slow, full extraction: " + ", ".join(f"{name} {figures[name]:.4g}"
                                                                            for name in sorted(held)), flush=True)
    print(f"stress_in_{mode.lower()} at slow, full extraction: " + ", ".join(
        f"{name} {figures[name]:.4g}" for name in stress.GATE_FIGURES + ("early_ratio",) if name not in held),
          flush=True)
    for name in unread:
        print(f"stress_in_{mode.lower()}: {name} {LUMPED_ROWS.get(name, 'is not listed')}", flush=True)
    assert held, f"no row of stress_in_{mode.lower()} reads the first 50 ns"
    assert [name for name in unread if name not in LUMPED_ROWS] == []
    assert stress.misses(figures, held) == []

    # The pad must peak well inside the cut, or a later peak could pass unseen.
    print(f"stress_in_{mode.lower()}: pad peak at {figures['pad_peak_time_s'] * 1e9:.2f} ns", flush=True)
    assert figures["pad_peak_time_s"] < PEAK_BEFORE_S


@pytest.mark.parametrize("mode", FULL_STRESS_MODES)
def test_wiring_term_against_the_full_extraction(mode, full_stress_runs, request):
    reduced = full_stress_runs[(mode, "reduced")]["current_peak_pad_v"]
    lumped = full_stress_runs[(mode, "lumped")]["current_peak_pad_v"] - reduced
    full = full_stress_runs[(mode, "full")]["current_peak_pad_v"] - reduced
    print(f"{mode} at slow: wiring term {lumped:.4f} V lumped, {full:.4f} V on the full extraction", flush=True)
    agrees_with_full(lumped, full, None, f"{mode}'s lumped wiring term", request)


@pytest.mark.parametrize("mode", list(SCALED_MODES))
def test_stress_pad_row_with_the_scaled_wiring_term(mode, full_stress_runs):
    measured = SCALED_MODES[mode]
    ratio = stress.wiring_ratio(*(full_stress_runs[(measured, label)]["current_peak_pad_v"]
                                  for label in ("full", "lumped", "reduced")))
    reduced = full_stress_runs[(mode, "reduced")]["pad_peak_v"]
    lumped = full_stress_runs[(mode, "lumped")]["pad_peak_v"]
    # A ratio below 1 comes from the supply feeds that klayout-pex reads low, so it never lowers
    # the figure below the lumped one.
    estimate = stress.scaled_wiring(reduced, lumped, max(ratio, 1.0))
    row = stress.bench_limits(stress.mode(mode, "iosafe_in").bench, corner="slow")["pad_peak_v"]
    print(f"{mode} at slow: pad {lumped:.4f} V lumped, {reduced:.4f} V reduced; with {measured}'s wiring ratio "
          f"of {ratio:.3f} the full extraction would read {estimate:.4f} V", flush=True)
    assert stress.misses({"pad_peak_v": estimate}, {"pad_peak_v": row}) == []


# the scaled wiring term by hand: 3.8 V reduced and 4.0 V lumped

@pytest.mark.parametrize("full, ratio", [(3.9, 0.5), (4.2, 2.0)])
def test_scaled_wiring_term_by_hand(full, ratio):
    assert stress.wiring_ratio(full, 4.0, 3.8) == pytest.approx(ratio)
    assert stress.scaled_wiring(3.0, 3.3, ratio) == pytest.approx(3.0 + 0.3 * ratio)
    assert stress.scaled_wiring(3.0, 3.0, ratio) == 3.0


@pytest.mark.parametrize("full, lumped, reduced, message", [
    (3.9, 3.8, 3.8, "positive term"),
    (3.9, 3.8, 4.0, "positive term"),
    (3.7, 4.0, 3.8, "can't lower"),
    (None, 4.0, 3.8, "not a finite number"),
    (3.9, "4.0", 3.8, "not a finite number"),
    (3.9, 4.0, float("nan"), "not a finite number"),
    (float("inf"), 4.0, 3.8, "not a finite number"),
])
def test_wiring_term_ratio_refuses(full, lumped, reduced, message):
    with pytest.raises(ZapadError, match=message):
        stress.wiring_ratio(full, lumped, reduced)


@pytest.mark.parametrize("reduced, lumped, ratio, message", [
    (3.3, 3.0, 0.5, "can't lower"),
    (3.0, 3.3, -0.5, "negative"),
    (3.0, None, 0.5, "not a finite number"),
    (3.0, 3.3, float("nan"), "not a finite number"),
])
def test_scaled_wiring_term_refuses(reduced, lumped, ratio, message):
    with pytest.raises(ZapadError, match=message):
        stress.scaled_wiring(reduced, lumped, ratio)


# the cut runs' figures and the decks' guard on the late measures

@pytest.mark.parametrize("mode", ["PS", "NS", "PD", "ND"])
def test_stress_cut_run_reads_no_late_figure(mode):
    names = stress.cut_figure_names("iosafe_in", mode)
    every = stress.figure_names("iosafe_in", mode)
    left_out = sorted(set(every) - set(names))
    print(f"stress_in {mode} cut short: {len(names)} of {len(every)} figures, without {', '.join(left_out)}",
          flush=True)
    assert {"pad_peak_v", "gate_peak_v", "early_ratio", "current_peak_pad_v"} <= set(names)
    assert not [name for name in names if "late" in name or name.endswith("share")]
    assert left_out and all("late" in name or name.endswith("share") for name in left_out)


@pytest.mark.parametrize("mode", ["PS", "NS", "PD", "ND"])
def test_stress_deck_guards_its_late_measures(mode):
    lines = stress.mode(mode, "iosafe_in").deck.read_text().lower().split("\n")
    guarded, late = False, []
    for line in lines:
        if line.startswith("if "):
            guarded = line.split() == ["if", "$&stop_time", "gt", "2e-7"]
        elif line.strip() == "end":
            guarded = False
        elif not line.startswith("*") and ("from=200n" in line or "late" in line):
            late.append((line, guarded))
    print(f"stress_in {mode}: {sum(inside for _, inside in late)} of {len(late)} late lines guarded", flush=True)
    assert late and all(inside for _, inside in late)


# Two runs that overlap: each reads its own CPU time, where the children's total would count a
# run that ends during another in both.
ENDLESS = "* a transient of 10^11 steps\nv1 a 0 sin(0 1 1g)\nr1 a b 1k\nc1 b 0 1p\n.control\ntran 10p 1\n.endc\n.end\n"


def test_stress_cost_of_overlapping_runs(tmp_path):
    def endless(name, timeout):
        folder = tmp_path / name
        folder.mkdir()
        cost = stress.Cost()
        with pytest.raises(ZapadError, match="timed out"):
            stress.simulate(ENDLESS, folder, timeout=timeout, cost=cost)
        return cost

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(endless, name, timeout) for name, timeout in (("long", 4), ("short", 1))}
    for name, future in futures.items():
        cost = future.result()
        print(f"{name} run: {cost.wall_s:.2f} s wall, {cost.cpu_s:.2f} s CPU", flush=True)
        assert 0.1 < cost.cpu_s <= cost.wall_s + 0.05
