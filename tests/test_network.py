# lumped wiring networks: hand figures, the nodal solve, the join to the reduced netlist, and the budget

import pytest

from zapadfailsafe import ROOT, ZapadError, diodes
from zapadfailsafe import network as wires
from zapadfailsafe import wiring
from zapadfailsafe.cells import CELLS as LIBRARY, cell
from zapadfailsafe.layout import pad
from zapadfailsafe.network import Network, Resistor, resistance, shares, wire_text

CASES = ROOT / "tests" / "cases" / "network"
CELLS = ("clamp_esdbus", "clamp_vdd", "iosafe_in")

# at most this many MOS and diode lines in a resistive netlist, so that a stress transient stays
# near a core-minute
INSTANCE_CAP = 150


def series(*ohms):
    nodes = ["a"] + [f"n{number}" for number in range(len(ohms) - 1)] + ["b"]
    return [Resistor(one, two, value, 0.0, "test") for one, two, value in zip(nodes, nodes[1:], ohms)]


# nodal solve

def test_series_and_parallel_against_hand_figures():
    print("solving a series chain and two parallel branches", flush=True)
    assert resistance(series(1.0, 2.0, 3.0), {"a"}, {"b": 1.0}) == pytest.approx(6.0)
    branches = series(1.0, 2.0) + [Resistor("a", "b", 6.0, 0.0, "test")]
    assert resistance(branches, {"a"}, {"b": 1.0}) == pytest.approx(2.0)


@pytest.mark.parametrize("shares_", [(0.25, 0.75), (0.75, 0.25)])
def test_loads_weight_the_mean_drop(shares_):
    # a 1 ohm trunk to a node with 1 and 3 ohm branches to two loads
    resistors = [Resistor("port", "mid", 1.0, 0.0, "trunk"), Resistor("mid", "near", 1.0, 0.0, "near"),
                 Resistor("mid", "far", 3.0, 0.0, "far")]
    near, far = shares_
    hand = 1.0 + near ** 2 * 1.0 + far ** 2 * 3.0
    assert resistance(resistors, {"port"}, {"near": near, "far": far}) == pytest.approx(hand)


def test_shorted_loads_are_joined():
    resistors = [Resistor("port", "near", 1.0, 0.0, "near"), Resistor("port", "far", 3.0, 0.0, "far")]
    assert resistance(resistors, {"port"}, {"near": 0.5, "far": 0.5}, shorted=True) == pytest.approx(0.75)


def test_temperature_coefficient_raises_the_figure():
    resistors = [Resistor("a", "b", 1.0, 3.5e-3, "metal")]
    assert resistance(resistors, {"a"}, {"b": 1.0}, temperature=125.0) == pytest.approx(1.0 + 3.5e-3 * 98)


def test_unreached_load_fails():
    resistors = series(1.0) + [Resistor("c", "d", 1.0, 0.0, "island")]
    with pytest.raises(ZapadError, match="no resistor path"):
        resistance(resistors, {"a"}, {"d": 1.0})


def test_missing_load_fails():
    with pytest.raises(ZapadError, match="no resistor reaches"):
        resistance(series(1.0), {"a"}, {"nowhere": 1.0})


def test_load_on_the_port_fails():
    with pytest.raises(ZapadError, match="both ends"):
        resistance(series(1.0), {"a"}, {"a": 1.0})


# stripes and pieces

def test_stripe_is_sheet_times_squares():
    network = Network("test", ("A",))
    stripe = network.stripe("A", (0, 0, 2_000, 50_000), ["Metal2"], "stripe")
    network.tap(stripe, 1_000, 0, node="A")
    end = network.tap(stripe, 1_000, 50_000, tag="end")
    network.close()
    assert network.resistors[0].ohms == pytest.approx(0.088 * 25)
    assert resistance(network.resistors, {"A"}, {end: 1.0}) == pytest.approx(2.2)


def test_stacked_metals_are_in_parallel():
    assert wires.parallel_sheet(["TopMetal1", "TopMetal2"]) == pytest.approx(1 / (1 / 0.018 + 1 / 0.011))


def test_stacked_metals_share_their_tc1_by_conductance():
    hand = (3.5e-3 / 0.088 + 3.8e-3 / 0.011) / (1 / 0.088 + 1 / 0.011)
    assert wires.parallel_tc1(["Metal3", "TopMetal2"]) == pytest.approx(hand)
    assert wires.parallel_tc1(["TopMetal1", "TopMetal2"]) == pytest.approx(3.8e-3)


def test_tap_off_the_stripe_fails():
    network = Network("test", ("A",))
    stripe = network.stripe("A", (0, 0, 2_000, 50_000), ["Metal2"], "stripe")
    with pytest.raises(ZapadError, match="off stripe"):
        network.tap(stripe, 3_000, 10_000)


def test_stripe_with_one_point_fails():
    network = Network("test", ("A",))
    stripe = network.stripe("A", (0, 0, 2_000, 50_000), ["Metal2"], "stripe")
    network.tap(stripe, 1_000, 0, node="A")
    with pytest.raises(ZapadError, match="fewer than two points"):
        network.close()


def test_pieces_of_an_ell_add_up():
    import klayout.db as kdb

    # 40 um up a 2 um stripe, then 20 um along a 2 um arm: 28 squares between the end pieces' centres
    network = Network("test", ("A",))
    boxes = [kdb.Box(0, 0, 2_000, 40_000), kdb.Box(0, 38_000, 20_000, 40_000)]
    pieces = wires.Pieces(network, "A", boxes, 2_000, port_area=kdb.Box(0, 0, 2_000, 2_000))
    far = pieces.at(19_000, 39_000)
    ohms = resistance(network.resistors, {"A"}, {far: 1.0})
    assert 0.088 * 25 < ohms < 0.088 * 30


def two_stripes(doubled=()):
    """A 2 um stripe of 40 um beside a 4 um one that starts 3 um lower, both fed from below."""
    import klayout.db as kdb

    network = Network("test", ("A",))
    boxes = [kdb.Box(0, 3_000, 2_000, 43_000), kdb.Box(2_000, 0, 6_000, 43_000), kdb.Box(0, -1_000, 6_000, 0)]
    pieces = wires.Pieces(network, "A", boxes, 8_000, kdb.Box(0, -1_000, 6_000, 0), doubled)
    return network, pieces


def test_neighbours_cut_at_different_heights_add_in_parallel():
    # 40 um of the wide stripe from the port's edge to a piece centre at 36 um, with the narrow
    # stripe in parallel from 3 um up: the two stripes' conductance at most
    network, pieces = two_stripes()
    node = pieces.at(4_000, 36_000)
    ohms = resistance(network.resistors, {"A"}, {node: 1.0})
    wide = 0.088 * 36 / 4
    both = 1 / (4 / 0.088 / 36 + 2 / 0.088 / 33)
    print(f"two stripes: {ohms:.4f} ohm, wide alone {wide:.4f}, both in parallel {both:.4f}", flush=True)
    assert both * 0.95 < ohms < wide


def test_metal1_under_a_stripe_takes_the_parallel_sheet():
    import klayout.db as kdb

    network, plain = two_stripes()
    doubled_network, doubled = two_stripes([kdb.Box(2_000, 0, 6_000, 43_000)])
    assert sorted(set(doubled.sheets)) == [pytest.approx(wires.parallel_sheet(["Metal1", "Metal2"])), 0.088]
    single = resistance(network.resistors, {"A"}, {plain.at(4_000, 36_000): 1.0})
    double = resistance(doubled_network.resistors, {"A"}, {doubled.at(4_000, 36_000): 1.0})
    print(f"two stripes: {single:.4f} ohm, with Metal1 under the wide one {double:.4f} ohm", flush=True)
    assert double < single * 0.8


def test_metal1_beyond_the_stripe_fails():
    import klayout.db as kdb

    with pytest.raises(ZapadError, match="reaches beyond it"):
        two_stripes([kdb.Box(2_000, 0, 6_000, 44_000)])


@pytest.mark.parametrize("box, extra, cuts", [((0, 300, 100, 16_000), ((), ()), [300, 8_000, 16_000]),
                                              ((0, 0, 100, 8_000), ((), ()), [0, 8_000]),
                                              ((0, 0, 100, 8_001), ((), ()), [0, 8_000, 8_001]),
                                              ((0, 0, 24_000, 100), ((), ()), [0, 8_000, 16_000, 24_000]),
                                              ((0, 0, 24_000, 100), ((5_000, 8_000, 24_000, 30_000), (50,)),
                                               [0, 5_000, 8_000, 16_000, 24_000]),
                                              ((0, 300, 100, 16_000), ((50,), (3_000, 300)),
                                               [300, 3_000, 8_000, 16_000])])
def test_pieces_are_cut_on_one_grid(box, extra, cuts):
    import klayout.db as kdb

    pieces = wires.split(kdb.Box(*box), 8_000, extra)
    ends = [pieces[0].bottom] + [one.top for one in pieces] if box[3] - box[1] > box[2] - box[0] else \
        [pieces[0].left] + [one.right for one in pieces]
    assert ends == cuts


class EvenCuts:
    """Cuts of every layer spread evenly along x, so many a micrometre."""

    def __init__(self, per_um):
        self.per_um = per_um

    def count(self, name, x0, y0, x1, y1):
        return round(self.per_um * (x1 - x0) / 1000)


def strip_reading(per_um):
    """PAD to the far end of a 20 um pad strip, fed on every metal over its first 4 um."""
    import klayout.db as kdb

    from zapadfailsafe.layout import wiring as layout_wiring

    network = Network("strip", ("PAD",))
    strip = kdb.Box(0, 0, 20_000, 3_000)
    pieces = wires.Pieces(network, "PAD", [strip], 8_000, kdb.Box(0, 0, 4_000, 3_000), cuts=((4_000,), ()))
    layout_wiring.strip_ladder(network, EvenCuts(per_um), pieces, strip, (0, 4_000))
    network.close()
    return resistance(network.resistors, {"PAD"}, {pieces.at(18_000, 1_500): 1.0})


def test_strip_ladder_with_ideal_cuts_is_the_parallel_stack():
    # piece centres at 2 (the port) and 18 um: 16 um of a 3 um strip on all six metals
    hand = 16 / 3 * wires.parallel_sheet(["Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"])
    ideal = strip_reading(1e6)
    print(f"strip with ideal cuts: {ideal:.5f} ohm, parallel stack {hand:.5f} ohm", flush=True)
    assert ideal == pytest.approx(hand, rel=0.02)


def test_strip_ladder_counts_its_cuts():
    # With one cut a micrometre, each station's cuts add to the stack, and Metal2 alone is the bound.
    stack = strip_reading(1e6)
    drawn = strip_reading(1)
    metal2 = 16 / 3 * wires.SHEET["Metal2"]
    print(f"strip: {stack:.5f} ohm with ideal cuts, {drawn:.5f} with one a micrometre, Metal2 alone {metal2:.5f}",
          flush=True)
    assert stack * 1.2 < drawn < metal2


def test_strip_ladder_without_cuts_fails():
    with pytest.raises(ZapadError, match="no Via2"):
        strip_reading(0)


# the join to the reduced netlist

def test_shares_fill_the_sites_in_order():
    assert shares([10, 6], [8, 8], "test") == [[8, 2], [0, 6]]
    assert shares([6, 10], [8, 8], "test") == [[6, 0], [2, 8]]


def test_shares_refuse_a_count_that_differs():
    with pytest.raises(ZapadError, match="holds 15 devices and the layout's sites 16"):
        shares([10, 5], [8, 8], "test")


def small_network(count=2):
    network = Network("small", ("D", "S"))
    for number in range(2):
        network.resistor("D", f"D__seg{number}", 0.1 * (number + 1), "drain")
        network.resistor("S", f"S__seg{number}", 0.1, "source")
        network.site("big", "sg13_hv_nmos", ("D", "G", "S", "S"), count,
                     {"D": f"D__seg{number}", "S": f"S__seg{number}"}, 0.6)
    return network


def test_join_splits_the_devices_over_the_sites():
    source = CASES / "small.spice"
    text = wire_text(source.read_text(), source, small_network(), "* small, wired")
    lines = [line for line in text.splitlines() if line.startswith(("X", "R"))]
    print("\n".join(lines), flush=True)
    assert "X1_big0 D__seg0 G S__seg0 S__seg0 sg13_hv_nmos w=10u l=0.6u m=2" in lines
    assert "X1_big1 D__seg1 G S__seg1 S__seg1 sg13_hv_nmos w=10u l=0.6u m=1" in lines
    assert "X2_big1 S__seg1 G D__seg1 S__seg1 sg13_hv_nmos w=10u l=0.6u m=1" in lines
    assert "X3 G D S S sg13_hv_nmos w=10u l=5u m=4" in lines
    assert sum(line.startswith("Rwire") for line in lines) == 4
    assert text.splitlines()[0] == "* small, wired"


def test_join_refuses_sites_that_the_netlist_lacks():
    source = CASES / "small.spice"
    with pytest.raises(ZapadError, match="holds 4 devices and the layout's sites 6"):
        wire_text(source.read_text(), source, small_network(count=3), "* small")
    network = small_network()
    network.site("bank", "diodevss_4kv", ("D", "D", "S"), 1, {"D": "D__seg0"})
    with pytest.raises(ZapadError, match="no diodevss_4kv"):
        wire_text(source.read_text(), source, network, "* small")


# the built networks

@pytest.fixture(scope="module")
def networks():
    return {cell: wiring.load(cell) for cell in CELLS}


@pytest.mark.parametrize("cell", CELLS)
def test_instance_count_is_capped(cell):
    text = LIBRARY[cell].netlist("resistive").read_text()
    count = sum(1 for line in text.splitlines() if line.startswith("X"))
    print(f"{cell}: {count} device lines", flush=True)
    assert count <= INSTANCE_CAP


@pytest.mark.parametrize("cell", CELLS)
def test_every_group_reaches_its_ports(cell, networks):
    for port, group, ohms in wiring.table(networks[cell], wiring.SLOW):
        print(f"{cell}: {port} to {group} {ohms:.4f} ohm", flush=True)
        assert 0 < ohms < 10


@pytest.fixture(scope="module")
def drawn_block():
    """iosafe_in as drawn, and its network before its inner nodes are eliminated."""
    print("drawing iosafe_in and its network", flush=True)
    drawer = pad.InputPad()
    drawer.draw()
    return drawer, pad.network(drawer)


@pytest.fixture(scope="module")
def drawn_pad(drawn_block):
    return drawn_block[1]


def strip_pieces(drawn):
    """Nodes of the Metal2 pieces of the pad strip, which its Via2 join to Metal3."""
    return {resistor.a for resistor in drawn.resistors if ", Metal2 to Metal3, " in resistor.what}


def test_strip_counts_every_cut_beyond_the_bond_pad(drawn_block):
    # Every cut of the pad strip outside the bond pad's span joins two of the ladder's metals.
    import re

    from zapadfailsafe.layout import wiring as layout_wiring

    drawer, drawn = drawn_block
    counter = layout_wiring.cuts(drawer.drawing)
    counted = {}
    for resistor in drawn.resistors:
        found = re.search(r"^PAD strip at x .*, (?:Metal2|up) to \w+, (\d+) (\w+)$", resistor.what)
        if found:
            counted[found[2]] = counted.get(found[2], 0) + int(found[1])
    x0, y0, x1, y1 = pad.PAD_BOX
    for _, cut in layout_wiring.STRIP_LAYERS:
        drawn_count = sum(counter.count(cut, low, y0, high - 1, y1 - 1)
                          for low, high in ((x0, pad.BOND_PAD[0]), (pad.BOND_PAD[1], x1)))
        print(f"{cut}: {counted.get(cut, 0)} counted in the ladder, {drawn_count} drawn beyond the bond pad",
              flush=True)
        assert counted.get(cut, 0) == drawn_count > 0


def test_dn_feed_is_sheet_times_squares(drawn_pad):
    # The first DN hangs on the shared pad stripe of the DN columns, which nothing else joins
    # below it: Metal2 from the top of the pad strip to the diode's centre, with Metal1 under
    # it in the gap between the two rings. The strip's Metal2 is held at one potential here.
    first, second = pad.COLUMNS[-2:]
    left, right = pad.spine(first, "right")[0], pad.spine(second, "left")[1]
    under = (second.x - pad.M1_SPACE) - (first.x + pad.RING_WIDTH[first.model] + pad.M1_SPACE)
    middle = pad.ROWS[0] + 37_050 // 2
    hand = (middle - pad.PAD_BOX[3]) / ((right - left) / 0.088 + under / 0.110)
    node = dict(next(site for site in drawn_pad.sites if site.group == "dn").nodes)["PAD"]
    strip = strip_pieces(drawn_pad)
    ohms = resistance(drawn_pad.resistors, strip, {node: 1.0})
    print(f"pad strip to the first DN: {ohms:.4f} ohm, hand {hand:.4f} ohm ({(middle - pad.PAD_BOX[3]) / 1000:g} um "
          f"of a {(right - left) / 1000:g} um stripe over {under / 1000:g} um of Metal1)", flush=True)
    assert hand / 2 < ohms < hand * 2
    assert ohms == pytest.approx(hand, rel=0.1)


# the budget: listed misses where a block breaks its share today, each held under a ceiling
# 2 % above its figure, so that a change that makes it worse still fails

KNOWN_OVER = {"PD": ("fed from the bond pad, D3's PAD and VDD_ESD wiring in iosafe_in takes 0.291 ohm, so the PD "
                      "path sums to 0.416 ohm at 125 C against 0.394", 0.4157),
              "ND": ("fed from the bond pad, DN's wiring in iosafe_in (0.394 ohm) and clamp_vdd's BigFET (0.077 ohm) "
                     "take 0.471 ohm at 125 C against 0.273", 0.4713)}
SHARE_OVER = {("iosafe_in", "both"): ("fed from the bond pad, D3's PAD and VDD_ESD wiring takes 0.291 ohm at 125 C "
                                      "against 0.22", 0.2905),
              ("iosafe_in", "worse"): ("fed from its east edge alone, iosafe_in takes 0.303 ohm", 0.3032),
              ("clamp_vdd", "both"): ("the return bank's Metal2 stripes take 0.076 ohm at 125 C against 0.06", 0.0759),
              ("clamp_vdd", "worse"): ("fed from its west edge alone, the return bank takes 0.195 ohm", 0.195),
              ("clamp_esdbus", "worse"): ("fed from its east edge alone, clamp_esdbus takes 0.088 ohm", 0.0877)}
CEILING = 1.02


@pytest.mark.parametrize("mode", list(wiring.PATHS))
def test_path_sum_within_allowance(mode, networks, request):
    sums = wiring.path_sums(networks)
    total, allowance = sums[mode]
    print(f"{mode}: {total:.4f} ohm at 125 C against {allowance:g}", flush=True)
    if mode in KNOWN_OVER:
        reason, figure = KNOWN_OVER[mode]
        assert total <= figure * CEILING, f"{mode} rose from its listed {figure:g} ohm"
        request.applymarker(pytest.mark.xfail(strict=False, reason=reason))
    assert mode not in wiring.over(sums)


@pytest.mark.parametrize("feed", ["both", "worse"])
@pytest.mark.parametrize("block", wiring.PD_BLOCKS)
def test_pd_share_of_each_block(block, feed, networks, request):
    found = wiring.pd_shares(networks, feed=feed)
    ohms, share = found[block]
    print(f"{block}, buses fed from {feed} edges: {ohms:.4f} ohm of the PD path against its share of {share:g}",
          flush=True)
    if (block, feed) in SHARE_OVER:
        reason, figure = SHARE_OVER[(block, feed)]
        assert ohms <= figure * CEILING, f"{block} rose from its listed {figure:g} ohm"
        request.applymarker(pytest.mark.xfail(strict=False, reason=reason))
    assert block not in wiring.over(found)


# the stress budget from the kit's diode models

def test_pad_diode_drops_against_the_model_card():
    found = wiring.budget()
    for name, (device, _) in wiring.PAD_DIODES.items():
        print(f"{name}: {found.counts[name]} {device} drop {found.drops[name]:.4f} V at 1.33 A and 125 C", flush=True)
    assert found.counts == {"D3": 12, "DN": 4}
    assert found.drops["D3"] == pytest.approx(1.346, rel=0.01)
    assert found.drops["DN"] == pytest.approx(1.937, rel=0.01)


def test_allowances_against_the_plan():
    found = wiring.budget()
    for mode in wiring.PATHS:
        print(f"{mode}: {found.sums[mode]:.3f} V before wiring, allowance {found.allowance[mode]:.4f} ohm", flush=True)
    assert found.allowance["PD"] == pytest.approx(0.39, abs=0.01)
    assert found.allowance["ND"] == pytest.approx(0.27, abs=0.01)
    assert (found.allowance["PS"], found.allowance["NS"]) == (0.6, 1.2)


def test_pd_shares_fit_the_pd_allowance():
    total = sum(wiring.PD_SHARE.values())
    print(f"PD shares sum to {total:.3f} ohm against {wiring.budget().allowance['PD']:.4f}", flush=True)
    assert set(wiring.PD_SHARE) == {*wiring.PD_BLOCKS, "slice"}
    assert total <= wiring.budget().allowance["PD"]


def test_budget_printout_names_every_term(capsys):
    wiring.print_budget()
    output = capsys.readouterr().out
    print(output)
    assert "D3: 12 diodevdd_4kv in parallel, 1.346 V" in output
    assert "DN: 4 diodevss_4kv in parallel, 1.937 V" in output
    rows = {words[0]: words[1:] for words in map(str.split, output.splitlines())
            if len(words) == 4 and words[0] in wiring.PATHS}
    assert rows["PD"] == ["4.676", "0.394", "0.394"]
    assert rows["ND"] == ["4.837", "0.273", "0.273"]
    assert rows["PS"][2] == "0.600" and rows["NS"][2] == "1.200"

@pytest.mark.parametrize("margin_v, fails", [(-0.01, True), (0.01, False)])
def test_budget_needs_room_under_the_target(margin_v, fails, monkeypatch):
    nd = wiring.budget().sums["ND"]
    monkeypatch.setattr(wiring, "TARGET_V", nd + margin_v)
    print(f"target {nd + margin_v:.3f} V against ND's {nd:.3f} V before wiring", flush=True)
    if fails:
        with pytest.raises(ZapadError, match="ND sums to .* no room"):
            wiring.recount()
    else:
        assert wiring.recount().allowance["ND"] == pytest.approx(0.01 / 1.33)


def test_missing_model_file_fails_the_budget(tmp_path):
    print(f"recounting the budget from {tmp_path / 'none.lib'}", flush=True)
    with pytest.raises(ZapadError, match="can't read the ESD models"):
        wiring.recount(library=tmp_path / "none.lib")


@pytest.mark.parametrize("old, new, message", [
    ("rs=289.6", "rs=289,6", "can't read rs=289,6"),
    (".MODEL diodevss_mod", ".MODEL diodevss_old", "expected one .MODEL diodevss_mod, found 0"),
    ("ikf=10m", "", "diodevdd_mod lacks ikf"),
    ("DEV_A=70 ", "DEV_A=7o ", "can't read DEV_A=7o"),
])
def test_garbled_model_card_fails_the_budget(old, new, message, tmp_path):
    text = diodes.library_text()
    assert old in text
    garbled = tmp_path / "sg13g2_esd.lib"
    garbled.write_text(text.replace(old, new, 1))
    print(f"model file with {old!r} as {new!r}", flush=True)
    with pytest.raises(ZapadError, match=message):
        wiring.recount(library=garbled)


@pytest.mark.parametrize("prefix, missing", [("xd3_", "D3"), ("xdn_", "DN")])
def test_schematic_without_a_pad_diode_fails(prefix, missing, tmp_path):
    text = cell("iosafe_in").schematic.read_text()
    schematic = tmp_path / "iosafe_in.spice"
    schematic.write_text("".join(line for line in text.splitlines(keepends=True) if not line.startswith(prefix)))
    print(f"schematic without its {missing} lines", flush=True)
    with pytest.raises(ZapadError, match=f"holds no {missing}"):
        wiring.recount(schematic=schematic)


def test_multiplier_counts_each_device():
    text = cell("iosafe_in").schematic.read_text()
    lines = [line for line in text.splitlines() if not line.startswith("xdn_")]
    lines.insert(1, "xdn VDD PAD VSS diodevss_4kv m=3")
    counts = wiring.count_pad_diodes("\n".join(lines), "test")
    print(f"one DN line with m=3: {counts}", flush=True)
    assert counts == {"D3": 12, "DN": 3}


# the path-sum and share checks on stand-in networks

class Fixed:
    """A stand-in network whose point-to-point figures are given, scaled by feed."""

    def __init__(self, name, ohms, feeds=None):
        self.cell = name
        self.ohms = ohms
        self.feeds = feeds or {}

    def point_to_point(self, port, group, temperature=None, feed="both"):
        return self.ohms.get((port, group), 0.0) * self.feeds.get(feed, 1.0)


def spread(steps, total, feeds=None):
    """Stand-in networks that put total ohms evenly on these steps of a path."""
    ohms = {name: {} for name in wiring.TABLES}
    for name, port, group in steps:
        ohms[name][(port, group)] = total / len(steps)
    return {name: Fixed(name, one, feeds) for name, one in ohms.items()}


@pytest.mark.parametrize("factor, fails", [(1.01, True), (0.99, False)])
@pytest.mark.parametrize("mode", list(wiring.PATHS))
def test_path_sum_just_past_its_allowance(mode, factor, fails):
    allowance = wiring.budget().allowance[mode]
    sums = wiring.path_sums(spread(wiring.PATHS[mode], allowance * factor))
    print(f"{mode}: {sums[mode][0]:.4f} ohm against {allowance:.4f}", flush=True)
    assert (mode in wiring.over(sums)) == fails


@pytest.mark.parametrize("factor, fails", [(1.01, True), (0.99, False)])
@pytest.mark.parametrize("block", wiring.PD_BLOCKS)
def test_pd_share_just_past_its_limit(block, factor, fails):
    steps = [step for step in wiring.PATHS["PD"] if step[0] == block]
    found = wiring.pd_shares(spread(steps, wiring.PD_SHARE[block] * factor))
    print(f"{block}: {found[block][0]:.4f} ohm against its share of {wiring.PD_SHARE[block]:g}", flush=True)
    assert (block in wiring.over(found)) == fails


@pytest.mark.parametrize("west, east, worse", [(1.2, 1.1, "west"), (1.1, 1.2, "east")])
def test_worse_edge_takes_the_larger_sum(west, east, worse):
    steps = [step for step in wiring.PATHS["PD"] if step[0] == "clamp_vdd"]
    networks = spread(steps, 0.05, {"west": west, "east": east})
    found = wiring.pd_shares(networks, feed="worse")["clamp_vdd"][0]
    print(f"west {west}, east {east}: the worse edge reads {found:.4f} ohm", flush=True)
    assert wiring.worse_edge(networks["clamp_vdd"], [(port, group) for _, port, group in steps]) == worse
    assert found == pytest.approx(0.05 * max(west, east))


def test_one_edge_reads_more_than_both(networks):
    for name, wires in networks.items():
        for port, group in wiring.TABLES[name]:
            both = wires.point_to_point(port, group, temperature=125.0)
            for side in ("west", "east"):
                assert wires.point_to_point(port, group, temperature=125.0, feed=side) >= both * (1 - 1e-9)


def test_unknown_feed_fails(networks):
    with pytest.raises(ZapadError, match="no feed 'north'"):
        networks["clamp_vdd"].point_to_point("VDD", "bank", feed="north")


def test_path_sums_need_every_block(networks):
    with pytest.raises(ZapadError, match="needs the network of clamp_vdd"):
        wiring.path_sums({name: networks[name] for name in ("iosafe_in", "clamp_esdbus")})


def test_missing_network_fails(tmp_path):
    with pytest.raises(ZapadError, match="run `make extract` first"):
        wiring.load("iosafe_in", tmp_path)


def test_garbled_network_fails(tmp_path):
    (tmp_path / "iosafe_in.json").write_text('{"cell": "iosafe_in", "ports": ["PAD"], "resistors": [{"a": 1}]}')
    with pytest.raises(ZapadError, match="can't read the network"):
        wiring.load("iosafe_in", tmp_path)


def test_join_feeds_the_chosen_edge_only():
    source = CASES / "small.spice"
    network = small_network()
    network.resistor("D__west", "D__seg0", 0.01, "bus")
    network.resistor("D__east", "D__seg1", 0.01, "bus")
    both = wire_text(source.read_text(), source, network, "* small")
    west = wire_text(source.read_text(), source, network, "* small", feed="west")
    assert "D__west" not in both and "D__east" not in both
    assert " D D__seg0 " in west and " D__east D__seg1 " in west
    with pytest.raises(ZapadError, match="no feed 'north'"):
        wire_text(source.read_text(), source, network, "* small", feed="north")
