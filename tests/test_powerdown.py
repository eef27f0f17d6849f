# power-down and toggle benches of iosafe_in

import pytest

from zapadfailsafe import ROOT, ZapadError, cells, kit, wiring
from zapadfailsafe.benches import powerdown, stress
from zapadfailsafe.cells import cell
from zapadfailsafe.diodes import device_area, esd_library, forward_voltage, model_card

CASES = ROOT / "tests" / "cases" / "benches"
TYP = kit.corner("typ")
HOST_V = 3.3


def run_fake(bench_name, netlists, folder, extra, params=None, corner=TYP):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "params.spice").write_text(f"* test parameters\n{extra}\n")
    paths = [folder / "params.spice", *[CASES / name for name in netlists]]
    return powerdown.run_bench(bench_name, corner, paths, folder / "run", params)


def missed(figures, bench_name, corner="typ"):
    return [text.split(" =")[0] for text in stress.misses(figures, powerdown.limits(bench_name, corner))]


# the specification's rows

def test_limits_of_the_specification():
    rows = powerdown.limits("powerdown", "typ")
    assert rows["in_pad_current_a"] == (None, 1e-6, False)
    assert rows["in_trad_current_a"] == (1e-4, None, False)
    assert "in_trad_current_a" not in powerdown.limits("powerdown", "slow")
    assert powerdown.limits("toggle", "fast")["in_vdd_v"] == (None, 0.3, False)
    assert powerdown.limits("edge") == {}


def test_limits_missing_or_garbled(tmp_path):
    with pytest.raises(ZapadError, match="can't read"):
        powerdown.limits("powerdown", paths=[tmp_path / "none.toml"])
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = \n")
    with pytest.raises(ZapadError, match="can't read"):
        powerdown.limits("powerdown", paths=[garbled])
    with pytest.raises(ZapadError, match="unknown power-down bench 'rate'"):
        powerdown.limits("rate")


# test 1 on a fake pad: leak_a flows to VSS in both schemes, and the traditional tie adds the
# current through fake_bus, so each figure is 3.3 V over a resistor

@pytest.mark.parametrize("leak_a, trad_a, expected", [
    (1.001e-6, 100.1e-6, ["in_pad_current_a"]),
    (0.999e-6, 99.9e-6, ["in_trad_current_a"]),
])
def test_powerdown_deck_either_side_of_each_row(leak_a, trad_a, expected, tmp_path):
    extra = f".param fake_leak={HOST_V / leak_a:.10g} fake_bus={HOST_V / (trad_a - leak_a):.10g}"
    figures = run_fake("powerdown", ["powerdown_fake_cells.spice"], tmp_path, extra)
    print({name: f"{value:.6g}" for name, value in figures.items()})
    assert figures["in_pad_current_a"] == pytest.approx(leak_a, rel=1e-6)
    assert figures["in_trad_current_a"] == pytest.approx(trad_a, rel=1e-6)
    assert figures["in_pad_current_vdd_a"] == pytest.approx(leak_a, rel=1e-6)
    assert figures["ker_lin_in_current_a"] == pytest.approx(136e-12)
    assert missed(figures, "powerdown") == expected

    # The pad held low draws through both fake_bus resistors in series from the bus.
    assert figures["in_pair_current_a"] == pytest.approx(leak_a + (trad_a - leak_a) / 2, rel=1e-6)


# The sweep also reaches the corner's supply, 3.0 V at slow and 3.6 V at fast.
@pytest.mark.parametrize("corner_name", ["slow", "fast"])
def test_powerdown_deck_reads_the_corner_supply(corner_name, tmp_path):
    corner = kit.corner(corner_name)
    extra = f".param fake_leak={HOST_V / 1e-6:.10g} fake_bus=1meg"
    figures = run_fake("powerdown", ["powerdown_fake_cells.spice"], tmp_path, extra, corner=corner)
    print(f"{corner_name}: {figures['in_pad_current_vdd_a']:.6g} A at {corner.vdd} V")
    assert figures["in_pad_current_a"] == pytest.approx(1e-6, rel=1e-6)
    assert figures["in_pad_current_vdd_a"] == pytest.approx(corner.vdd / HOST_V * 1e-6, rel=1e-6)


@pytest.mark.parametrize("bench_name", ["powerdown", "edge", "toggle"])
def test_decks_fail_without_the_pad(bench_name, tmp_path):
    with pytest.raises(ZapadError, match="ngspice"):
        run_fake(bench_name, ["powerdown_no_pad.spice"], tmp_path, "* no parameters")


# first host edge on a fake pad

# Hand figure: with clamp_esdbus held at 10 ohm for 2 us, the pad sits flat at pad_low_v, so
# the host gives (3.3 V - pad_low_v) / 50 ohm for 2 us, and the pad passes 2.0 V just after.
def test_edge_figures_against_hand_figure(tmp_path):
    figures = run_fake("edge", ["powerdown_fake_pad.spice", "fake_clamps_edge.spice"], tmp_path,
                       ".param fake_hold=2u")
    print({name: f"{value:.6g}" for name, value in figures.items()})
    assert 0.8 < figures["pad_low_v"] < 1.6
    assert figures["low_time_s"] == pytest.approx(2e-6, rel=0.01)
    assert figures["edge_charge_c"] == pytest.approx((HOST_V - figures["pad_low_v"]) / 50 * 2e-6, rel=0.02)


def test_edge_fails_when_the_pad_stays_low(tmp_path):
    with pytest.raises(ZapadError, match="measure failed: low_time_s"):
        run_fake("edge", ["powerdown_fake_pad.spice", "fake_clamps_edge.spice"], tmp_path, ".param fake_hold=1")


# Hand figure: the stand-in's fake trigger fires when VDD_ESD jumps more than 0.5 V above RC.
# Behind 100 pF and 60 kOhm, VDD_ESD falls from about 2.6 V with 6 us, so 1.0 V by 3 us and
# 2.1 V by 10 us. The search must stop at 10 us.
def test_rearm_search_stops_at_the_first_gap_that_loads(tmp_path):
    figures = run_fake("edge", ["powerdown_fake_pad.spice", "fake_clamps_rearm.spice"], tmp_path,
                       ".param fake_bleed=60k", {"rearm_search": 1})
    assert figures["rearm_found"] == 1
    assert figures["rearm_idle_s"] == pytest.approx(10e-6)


def test_rearm_search_says_when_no_gap_loads(tmp_path):
    figures = run_fake("edge", ["powerdown_fake_pad.spice", "fake_clamps_rearm.spice"], tmp_path,
                       ".param fake_bleed=1g", {"rearm_search": 1})
    assert figures["rearm_found"] == 0
    assert figures["rearm_idle_s"] == pytest.approx(3e-3)


# toggle deck on a fake pad, shortened to 50 cycles with windows of 10

SHORT = {"cycles": 50, "window": 10}


def run_toggle_fake(folder, first, second, prior=0.2, early=0.5, until=0):
    extra = (f".param fake_early={early} fake_prior={prior} fake_first={first} fake_second={second} "
             f"fake_until={until}")
    return run_fake("toggle", ["toggle_fake_cells.spice"], folder, extra, SHORT)


# The larger magnitude of the last window wins, in either order and of either sign, and the
# larger peak before both windows is left out.
@pytest.mark.parametrize("first, second", [(0.31, -0.29), (-0.29, 0.31), (-0.31, 0.29), (0.29, -0.31)])
def test_toggle_picks_the_larger_magnitude_in_the_last_window(first, second, tmp_path):
    figures = run_toggle_fake(tmp_path, first, second)
    print(f"peaks {first} and {second}: in_vdd_v {figures['in_vdd_v']:.6g}")
    assert figures["in_vdd_v"] == pytest.approx(0.31, abs=1e-4)
    assert figures["in_vdd_prior_v"] == pytest.approx(0.2, abs=1e-4)
    assert missed(figures, "toggle") == ["in_vdd_v"]


@pytest.mark.parametrize("peak, expected", [(0.299, []), (0.301, ["in_vdd_v"]), (-0.299, []), (-0.301, ["in_vdd_v"])])
def test_toggle_either_side_of_the_row(peak, expected, tmp_path):
    figures = run_toggle_fake(tmp_path, peak, 0.1)
    assert figures["in_vdd_v"] == pytest.approx(abs(peak), abs=1e-4)
    assert missed(figures, "toggle") == expected


# Hand figures: 1 kOhm behind the host's 50 ohm draws the host level over 1050 ohm. The host's
# mean over whole cycles is half of 3.3 V, and its first 10 ns hold a 2 ns ramp and 8 ns at
# 3.3 V, 29.7 V ns in all.
def test_toggle_charge_and_mean_current_against_hand_figures(tmp_path):
    figures = run_toggle_fake(tmp_path, 0.1, 0.1)
    print(f"first charge {figures['in_first_charge_c']:.6g} C, mean current {figures['in_mean_current_a']:.6g} A")
    assert figures["in_first_charge_c"] == pytest.approx(29.7e-9 / 1050, rel=0.002)
    assert figures["in_mean_current_a"] == pytest.approx(HOST_V / 2 / 1050, rel=0.002)


# The host falls from 8 ns into each 20 ns cycle. Behind 40 ohm the pad sits at 1.47 V and
# behind 1 kOhm at 3.14 V, so each cycle that starts to fall before fake_until is lost.
@pytest.mark.parametrize("until, lost, last", [(0, 0, 0.0), (307e-9, 15, 288e-9), (309e-9, 16, 308e-9)])
def test_toggle_counts_the_high_half_periods_below_2v(until, lost, last, tmp_path):
    figures = run_toggle_fake(tmp_path, 0.1, 0.1, until=until)
    print(f"load 40 ohm until {until:g} s: {figures['in_lost_cycles']:g} lost, last at {figures['in_last_lost_s']:g} s")
    assert figures["in_lost_cycles"] == lost
    assert figures["in_last_lost_s"] == pytest.approx(last, abs=1e-12)


@pytest.mark.parametrize("last, prior, rises", [
    (0.1021, 0.1, True), (0.1019, 0.1, False), (0.1, 0.1021, False), (0.1, 0.1019, False), (0.0, 0.0, False)])
def test_unsettled_only_when_vdd_still_rises(last, prior, rises):
    text = powerdown.unsettled({"in_vdd_v": last, "in_vdd_prior_v": prior})
    print(f"last {last}, prior {prior}: {text}")
    assert (text is not None) == rises


# figure parser on each bench's figures

FIGURES = [(name, figure) for name, chosen in powerdown.BENCHES.items() for figure in chosen.figures + chosen.rearm]


@pytest.mark.parametrize("bench_name, figure", FIGURES)
@pytest.mark.parametrize("line, message", [
    ("", "printed no line"),
    ("{} = 0.8x", "not a number"),
    ("{} = failed", "measure failed"),
    ("Error: measure  {}  (FIND) : out of interval", "measure failed"),
    ("{} = -0.8", "magnitudes"),
])
def test_parse_refuses_each_figure(bench_name, figure, line, message):
    chosen = powerdown.bench(bench_name)
    names = list(chosen.figures + chosen.rearm)
    others = "".join(f"{name} = 1.0\n" for name in names if name != figure)
    with pytest.raises(ZapadError, match=message):
        stress.parse_figures(others + line.format(figure) + "\n", names)


# whole runs on fake netlists

def fake_netlists(folder, monkeypatch, extra, netlist):
    (folder / "params.spice").write_text(f"* test parameters\n{extra}\n")
    monkeypatch.setattr(powerdown, "netlists", lambda pad, kind, clamps: [folder / "params.spice", CASES / netlist])
    monkeypatch.setattr(stress, "RUNS", folder / "benches")


def test_powerdown_runs_each_temperature_and_searches_only_fast_and_hot(tmp_path, monkeypatch, capsys):
    fake_netlists(tmp_path, monkeypatch, f".param fake_leak={HOST_V / 1.001e-6:.10g} fake_bus={HOST_V / 49e-6:.10g}",
                  "powerdown_fake_cells.spice")
    table = powerdown.run_powerdown("iosafe_in", "fast", netlist="schematic")
    output = capsys.readouterr().out
    print(output)
    assert set(table["in_pad_current_a"]) == {-40.0, 25.0, 125.0}
    assert set(table["rearm_found"]) == {125.0}
    assert output.count("in_pad_current_a = 1.001e-06, above its limit of 1e-06") == 3
    assert "in_trad_current_a" not in output
    assert (tmp_path / "benches" / "iosafe_in-edge-fast-125C-schematic" / "run.log").is_file()
    # The traditional row holds at typ only.
    table = powerdown.run_powerdown("iosafe_in", "typ", netlist="schematic", clamps="reduced", temps=(25,))
    output = capsys.readouterr().out
    assert "rearm_found" not in table
    assert "re-arm search runs only" in output
    assert "in_trad_current_a = 5e-05, below its limit of 0.0001 at 25 C" in output
    assert (tmp_path / "benches" / "iosafe_in-powerdown-typ-25C-schematic-reduced-clamps" / "run.log").is_file()


def test_powerdown_fails_when_one_run_fails(tmp_path, monkeypatch):
    fake_netlists(tmp_path, monkeypatch, "* no parameters", "powerdown_no_pad.spice")
    with pytest.raises(ZapadError, match="ngspice"):
        powerdown.run_powerdown("iosafe_in", "typ", netlist="schematic", temps=(25,))


def test_powerdown_command_prints_one_column_a_temperature(tmp_path, monkeypatch, capsys):
    from zapadfailsafe.__main__ import main
    fake_netlists(tmp_path, monkeypatch, f".param fake_leak={HOST_V / 0.5e-6:.10g} fake_bus=10k",
                  "powerdown_fake_cells.spice")
    assert main(["powerdown", "iosafe_in", "--corner", "fast", "--netlist", "schematic"]) == 0
    output = capsys.readouterr().out
    print(output)
    table = output[output.index("figure"):].splitlines()
    assert table[0].split() == ["figure", "-40", "C", "25", "C", "125", "C"]
    rows = {line.split()[0]: line.split()[1:] for line in table[1:]}
    assert rows["in_pad_current_a"] == ["5e-07"] * 3
    assert rows["rearm_found"] == ["-", "-", "1"]
    assert list(rows) == list(powerdown.BENCHES["powerdown"].figures + powerdown.BENCHES["edge"].figures
                              + powerdown.BENCHES["edge"].rearm) + ["in_added_pad_current_a"]

    # the pad held low adds 3.3 V over the two 10 kOhm fake_bus resistors in series
    assert rows["in_added_pad_current_a"] == ["0.000165"] * 3


def test_toggle_command_prints_its_figures(tmp_path, monkeypatch, capsys):
    from zapadfailsafe.__main__ import main
    fake_netlists(tmp_path, monkeypatch, ".param fake_early=0.5 fake_prior=0.2 fake_first=0.1 fake_second=0.1 fake_until=0",
                  "toggle_fake_cells.spice")
    assert main(["toggle", "iosafe_in", "--netlist", "schematic"]) == 0
    output = capsys.readouterr().out
    print(output)
    table = output[output.index("figure"):].splitlines()[1:]
    assert [line.split()[0] for line in table] == list(powerdown.BENCHES["toggle"].figures)
    assert (tmp_path / "benches" / "iosafe_in-toggle-typ-schematic" / "run.log").is_file()


@pytest.mark.parametrize("command", ["powerdown", "toggle"])
def test_commands_refuse_a_clamp_or_unknown_cell(command, capsys):
    from zapadfailsafe.__main__ import main
    assert main([command, "clamp_vdd"]) == 1
    assert "clamp_vdd has no power-down bench" in capsys.readouterr().err
    assert main([command, "iosafe_nokit"]) == 1
    assert "unknown cell 'iosafe_nokit'" in capsys.readouterr().err
    assert main([command, "iosafe_in", "--corner", "nokit_tt"]) == 1
    assert "unknown corner 'nokit_tt'" in capsys.readouterr().err


@pytest.mark.parametrize("command", ["powerdown", "toggle"])
def test_commands_write_nothing_without_the_netlist(command, tmp_path, monkeypatch, capsys):
    from zapadfailsafe.__main__ import main
    monkeypatch.setattr(cells, "REDUCED", tmp_path / "reduced")
    monkeypatch.setattr(stress, "RUNS", tmp_path / "benches")
    assert main([command, "iosafe_in", "--netlist", "reduced", "--clamps", "schematic"]) == 1
    assert "no reduced netlist" in capsys.readouterr().err
    assert not (tmp_path / "benches").exists()


# hand figure of the traditional scheme from the kit's diode model

def d3_current(voltage, count, temp_c):
    """Current of count diodevdd_4kv in parallel at this voltage, by bisection on the current."""
    text = esd_library().read_text()
    card = model_card(text, "diodevdd_mod")
    area = device_area(text, "diodevdd_4kv")
    low, high = 0.0, 100.0
    for _ in range(200):
        middle = (low + high) / 2
        if forward_voltage(middle, card, area, count, temp_c) < voltage:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# Eight D3 would drop about 0.25 V more at 1.33 A, and PD's allowance would lose that room.
def test_twelve_d3_buy_the_budgeted_room(tmp_path):
    text = cell("iosafe_in").schematic.read_text()
    eight = tmp_path / "iosafe_in.spice"
    eight.write_text("".join(line for line in text.splitlines(keepends=True)
                             if not line.startswith(("xd3_9 ", "xd3_10 ", "xd3_11 ", "xd3_12 "))))
    twelve_budget, eight_budget = wiring.budget(), wiring.recount(schematic=eight)
    room = twelve_budget.allowance["PD"] - eight_budget.allowance["PD"]
    print(f"PD allowance with {twelve_budget.counts['D3']} D3 {twelve_budget.allowance['PD']:.3f} ohm, with "
          f"{eight_budget.counts['D3']} {eight_budget.allowance['PD']:.3f} ohm", flush=True)
    assert (twelve_budget.counts["D3"], eight_budget.counts["D3"]) == (12, 8)
    assert room == pytest.approx(0.25 / 1.33, rel=0.2)


def test_hand_figure_inverts_the_forward_voltage():
    text = esd_library().read_text()
    card = model_card(text, "diodevdd_mod")
    area = device_area(text, "diodevdd_4kv")
    current = d3_current(HOST_V, 8, 25.0)
    print(f"eight diodevdd_4kv at {HOST_V} V: {current:.6g} A")
    assert forward_voltage(current, card, area, 8, 25.0) == pytest.approx(HOST_V, rel=1e-9)
    assert d3_current(HOST_V, 4, 25.0) == pytest.approx(current / 2, rel=1e-9)


# At 3.3 V the series resistance of D3 sets most of the traditional current, and D3 carries
# about nine tenths of it. Below about 1 V Mp_in's channel carries more than D3 (in a sweep of
# the parts alone at typ, D3 drew 1.9 mA of 8.8 mA at 0.8 V), so the hand figure holds only high
# up. At 3.3 V in the same sweep, eight diodevdd_4kv drew 4.39 A, and Mp_in 0.43 A as 49
# one-finger devices or 0.15 A as the schematic's two devices with ng, on the first layout with
# eight D3. The deck must read D3's
# current and at most a fifth more, so a wrong probe or a pad with half its diodes fails.
@pytest.mark.parametrize("netlist", ["schematic", "reduced"])
def test_traditional_current_against_hand_figure(netlist, tmp_path):
    count = wiring.pad_diodes()["D3"]
    assert count == 12
    hand = d3_current(HOST_V, count, TYP.temp)
    print(f"hand figure: {count} diodevdd_4kv at {HOST_V} V and {TYP.temp:g} C: {hand:.4g} A", flush=True)
    paths = powerdown.netlists("iosafe_in", netlist, netlist)
    figures = powerdown.run_bench("powerdown", TYP, paths, tmp_path)
    ratio = figures["in_trad_current_a"] / hand
    print(f"{netlist} netlists at typ: {figures['in_trad_current_a']:.4g} A, {ratio:.3f} times the hand figure",
          flush=True)
    assert 1.0 <= ratio <= 1.2
