# stress decks of iosafe_in: figures, rows and hand figures

import re

import numpy
import pytest

from zapadfailsafe import ROOT, ZapadError, kit
from zapadfailsafe.__main__ import main
from zapadfailsafe.benches import stress
from zapadfailsafe.cells import cell
from zapadfailsafe.diodes import device_area, esd_library, forward_voltage, model_card

CASES = ROOT / "tests" / "cases" / "benches"
TYP = kit.corner("typ")
PAD = "iosafe_in"
MODES = ("PS", "NS", "PD", "ND")
GATES = ("mn_in_gate_v", "mp_in_gate_v", "mg_gate_v", "mu_gate_v", "rx1_gate_v", "rx2_gate_v")
FAKE_CLAMPS = ".param fake_early=1 fake_on=1 fake_off=1 fake_release=1"


def pad_mode(name):
    return stress.mode(name, PAD)


def run_fake(mode, folder, gin=0.1, yn=0.1, clamps="fake_clamps_standin.spice", pad=True, clamps_params=FAKE_CLAMPS):
    (folder / "params.spice").parent.mkdir(parents=True, exist_ok=True)
    (folder / "params.spice").write_text(f"* test parameters\n{clamps_params}\n.param fake_gin={gin} fake_yn={yn}\n")
    paths = [folder / "params.spice", CASES / clamps] + ([CASES / "fake_pad_stress.spice"] if pad else [])
    return stress.run_deck(pad_mode(mode), TYP, paths, folder / "run", stress.figure_names(PAD, mode))


# modes and names

def test_pad_modes_and_names():
    assert stress.spelling("pd", PAD) == "PD"
    assert pad_mode("PS").bench == "stress_in_ps"
    assert stress.mode("PS").bench == "standin_ps"
    assert "gate_peak_v" in stress.figure_names(PAD, "NS")
    assert "esdbus_share" not in stress.figure_names(PAD, "ND")
    assert {"rings_pad_peak_v", "rings_share", "open_rings_share"} <= set(stress.figure_names(PAD, "PD"))
    with pytest.raises(ZapadError, match="unknown mode 'edge' for iosafe_in"):
        stress.figure_names(PAD, "edge")


def test_every_deck_names_its_figures_once():
    for name in MODES:
        chosen = pad_mode(name)
        deck = chosen.deck.read_text()
        for figure in chosen.shared:
            printed = re.findall(rf"(?m)^(?:meas tran {figure} |let {figure} =|print .*\b{figure}\b)", deck)
            assert printed, f"{chosen.bench} prints no {figure}"


# rows of the specification, just inside and just past each limit

INSIDE = {"pad_peak_v": 5.299, "gate_peak_v": 5.999, "esdbus_share": 0.501}
OUTSIDE = {"pad_peak_v": 5.301, "gate_peak_v": 6.001, "esdbus_share": 0.499}


@pytest.mark.parametrize("mode", MODES)
def test_rows_just_past_each_limit(mode):
    bounds = stress.limits(pad_mode(mode))
    rows = ["pad_peak_v", "gate_peak_v"] + (["esdbus_share"] if mode in ("PS", "PD") else [])
    print(f"{pad_mode(mode).bench}: {bounds}")
    assert sorted(bounds) == sorted(rows)
    assert not any(stretch for _, _, stretch in bounds.values())
    wanted = stress.figure_names(PAD, mode)
    for values, expected in [(INSIDE, []), (OUTSIDE, rows)]:
        log = "".join(f"{name} = {values.get(name, 0.5)}\n" for name in wanted)
        figures = stress.parse_figures(log, wanted)
        assert sorted(text.split(" =")[0] for text in stress.misses(figures, bounds)) == sorted(expected)


@pytest.mark.parametrize("mode", MODES)
def test_4kv_rows_are_stretch_rows_at_typ(mode):
    bounds = stress.bench_limits(pad_mode(mode).bench, corner="typ", at={"zap_volts": 4000})
    print(f"{pad_mode(mode).bench} at 4 kV: {bounds}")
    assert bounds and all(stretch for _, _, stretch in bounds.values())
    assert stress.bench_limits(pad_mode(mode).bench, corner="slow", at={"zap_volts": 4000}) == {}


ROW = '[[spec]]\nname = "{name}"\nfigure = "stress_in_ps.pad_peak_v"\nmax = {limit}\n{extra}\n'


@pytest.mark.parametrize("order", ["plain first", "at first"])
def test_a_row_at_other_parameters_leaves_the_plain_row(order, tmp_path):
    plain = ROW.format(name="plain", limit=5.3, extra="")
    other = ROW.format(name="other", limit=9.0, extra="stretch = true\nat = {zap_volts = 4000}")
    path = tmp_path / "rows.toml"
    path.write_text(plain + other if order == "plain first" else other + plain)
    assert stress.bench_limits("stress_in_ps", [path]) == {"pad_peak_v": (None, 5.3, False)}
    assert stress.bench_limits("stress_in_ps", [path], at={"zap_volts": 4000}) == {"pad_peak_v": (None, 9.0, True)}
    assert stress.bench_limits("stress_in_ps", [path], at={"zap_volts": 3000}) == {}


def test_a_row_at_temperatures_holds_in_a_plain_run(tmp_path):
    path = tmp_path / "rows.toml"
    path.write_text(ROW.format(name="swept", limit=5.3, extra="at = {temp = [-40, 25, 125]}"))
    assert stress.bench_limits("stress_in_ps", [path]) == {"pad_peak_v": (None, 5.3, False)}
    assert stress.bench_limits("stress_in_ps", [path], at={"zap_volts": 4000}) == {}


PAD_FIGURES = sorted({name for chosen in stress.PAD_MODES[PAD].values() for name in chosen.shared})


@pytest.mark.parametrize("figure", ["gate_peak_v", "esdbus_share", "rings_pad_peak_v", "rings_share",
                                    "open_rings_share", "rx1_gate_v"])
@pytest.mark.parametrize("line, message", [
    ("", "printed no line"),
    ("{} = 0.8x", "not a number"),
    ("{} = failed", "measure failed"),
    ("{} = nan", "not a number"),
    ("{} = -0.8", "magnitudes"),
])
def test_parse_refuses_each_new_figure(figure, line, message):
    others = "".join(f"{name} = 1.0\n" for name in PAD_FIGURES if name != figure)
    with pytest.raises(ZapadError, match=message):
        stress.parse_figures(others + line.format(figure) + "\n", PAD_FIGURES)


# the decks on a fake pad: the kit's diodes, with GIN and YN set against the pad

@pytest.mark.parametrize("gin, yn, largest", [
    (0.1, 0.1, "mn_in_gate_v"),
    (2.0, 0.1, "rx1_gate_v"),
    (0.1, 3.0, "rx2_gate_v"),
])
@pytest.mark.parametrize("mode", ["PS", "PD"])
def test_gate_peak_is_the_largest_gate_in_either_order(mode, gin, yn, largest, tmp_path):
    figures = run_fake(mode, tmp_path, gin, yn)
    print(mode, {name: round(figures[name], 3) for name in GATES + ("gate_peak_v",)}, flush=True)
    assert figures["gate_peak_v"] == pytest.approx(max(figures[name] for name in GATES), rel=1e-6)
    assert figures["gate_peak_v"] == pytest.approx(figures[largest], rel=1e-6)
    if mode == "PD":
        assert figures["rings_gate_peak_v"] == pytest.approx(max(figures[f"rings_{name}"] for name in GATES), rel=1e-6)


# Fake clamps of 1 ohm peak the pad with the current; at 10 ohm in the first nanosecond the
# pad stands higher before it.
@pytest.mark.parametrize("early, first", [(1, False), (0.1, True)])
@pytest.mark.parametrize("mode", ["PS", "PD"])
def test_pad_peak_is_the_larger_of_early_and_current_peak(mode, early, first, tmp_path):
    figures = run_fake(mode, tmp_path, clamps_params=f".param fake_early={early} fake_on=1 fake_off=1 fake_release=1")
    print(mode, {name: round(figures[name], 4) for name in ("early_peak_v", "current_peak_pad_v", "pad_peak_v")})
    assert figures["pad_peak_v"] == pytest.approx(max(figures["early_peak_v"], figures["current_peak_pad_v"]), rel=1e-4)
    assert (figures["early_peak_v"] > 1.2 * figures["current_peak_pad_v"]) == first
    assert (figures["pad_peak_time_s"] <= 1e-9) == first


def test_gate_figures_against_hand_figures(tmp_path):
    # GIN at twice the pad, so the second stage's nMOS sees twice Mn_in
    figures = run_fake("NS", tmp_path, gin=2.0, yn=0.1)
    assert figures["mg_gate_v"] == pytest.approx(2 * figures["mn_in_gate_v"], rel=1e-3)
    assert figures["mn_in_gate_v"] == pytest.approx(figures["pad_peak_v"], rel=1e-6)


# The budget terms are read at the current peak along one path, so they add up to the pad.
@pytest.mark.parametrize("mode, terms", [
    ("PS", ["d3_term_v", "bus_term_v", "esdbus_term_v"]),
    ("PD", ["d3_term_v", "bus_term_v", "esdbus_term_v", "return_term_v"]),
    ("ND", ["dn_term_v", "vdd_term_v"]),
])
def test_terms_add_up_to_the_pad(mode, terms, tmp_path):
    figures = run_fake(mode, tmp_path)
    print(mode, {name: round(figures[name], 4) for name in terms}, "pad", round(figures["current_peak_pad_v"], 4))
    assert sum(figures[name] for name in terms) == pytest.approx(figures["current_peak_pad_v"], rel=0.005)
    assert min(figures[name] for name in terms) > 0.05


def test_deck_fails_without_the_pad(tmp_path):
    with pytest.raises(ZapadError, match="ngspice"):
        run_fake("PS", tmp_path, pad=False)


# the stress command

def test_volts_only_for_a_pad_and_positive(tmp_path, capsys):
    assert main(["stress", "clamp_vdd", "--mode", "pos", "--volts", "4000"]) == 1
    assert "--volts applies to the pad cells only" in capsys.readouterr().err
    assert main(["stress", PAD, "--mode", "PS", "--volts", "-4000"]) == 1
    assert "magnitude of the discharge" in capsys.readouterr().err
    assert main(["stress", PAD, "--mode", "edge"]) == 1
    assert "unknown mode 'edge' for iosafe_in" in capsys.readouterr().err


def test_command_runs_the_pad_deck_with_its_cell(tmp_path, monkeypatch, capsys):
    (tmp_path / "params.spice").write_text(f"* test parameters\n{FAKE_CLAMPS}\n.param fake_gin=0.1 fake_yn=0.1\n")
    seen = []

    def fake_netlists(netlist, cells=()):
        seen.append(cells)
        return [tmp_path / "params.spice", CASES / "fake_clamps_standin.spice", CASES / "fake_pad_stress.spice"]

    monkeypatch.setattr(stress, "netlists", fake_netlists)
    figures = dict(stress.run_mode(PAD, "ns", "typ", netlist="schematic", folder=tmp_path / "two"))
    high = dict(stress.run_mode(PAD, "ns", "typ", netlist="schematic", folder=tmp_path / "four", volts=4000))
    print(f"fake pad NS: {figures['zap_current_a']:.3f} A at 2 kV, {high['zap_current_a']:.3f} A at 4 kV")
    assert seen[0] == ("clamp_vdd", "clamp_esdbus", PAD)
    assert high["zap_current_a"] == pytest.approx(2 * figures["zap_current_a"], rel=0.02)
    assert "4000 V discharge" in capsys.readouterr().out


# the cell's own netlists

def reduced_lines(model, nodes):
    lines = [line.split() for line in cell(PAD).netlist("reduced").read_text().splitlines()]
    return [words for words in lines if words and words[0].upper().startswith("X") and model in words
            and words[1:3] == nodes]


# D3 on PAD and VDD_ESD, DN on VDD, PAD and VSS: the kit's ports VDD, PAD and VSS of each
@pytest.mark.parametrize("name, model, card, nets, count", [
    ("D3", "diodevdd_4kv", "diodevdd_mod", ["VDD_ESD", "PAD"], 12),
    ("DN", "diodevss_4kv", "diodevss_mod", ["VDD", "PAD", "VSS"], 4)])
def test_pad_diode_drop_at_1a33_against_hand_figure(name, model, card, nets, count, tmp_path):
    corner = kit.corner("slow")
    groups = reduced_lines(model, nets[:2])
    if len(nets) == 3:
        groups = [words for words in groups if words[3] == nets[2]]
    found = sum(int(next((word[2:] for word in words if word.startswith("m=")), "1")) for words in groups)
    print(f"{PAD} as extracted: {found} {model} in {name} in {len(groups)} lines", flush=True)
    assert found == count

    # The extracted lines alone, with 1.33 A into the pad for D3 and out of it for DN. The guard
    # rings of DN are open, as the budget counts only the fitted diode.
    if name == "D3":
        devices = "\n".join(" ".join(["x" + words[0][1:].replace("$", "d"), "0", "pad", "0"] + words[4:])
                            for words in groups)
        force, drop = "iforce 0 pad 1.33", "v(pad)"
    else:
        devices = "\n".join(" ".join(["x" + words[0][1:].replace("$", "d"), "rings", "pad", "0"] + words[4:])
                            for words in groups)
        force, drop = "iforce pad 0 1.33\nrrings rings 0 1e12", "-v(pad)"
    deck = (f"* {name} of {PAD} as extracted, at 1.33 A\n{stress.header(corner)}{devices}\n{force}\n"
            f".control\naltermod dsub_4kv_mod is=1e-40\nop\nlet drop_v = {drop}\nprint drop_v\n.endc\n.end\n")
    simulated = stress.parse_figures(stress.simulate(deck, tmp_path), ["drop_v"])["drop_v"]

    text = esd_library().read_text()
    hand = forward_voltage(1.33, model_card(text, card), device_area(text, model), count, corner.temp)
    print(f"{name} at 1.33 A and {corner.temp:g} C: ngspice {simulated:.4f} V, hand figure {hand:.4f} V", flush=True)
    assert simulated == pytest.approx(hand, rel=1e-3)


def integral(path, column):
    """Trapezoid integral of one current that wrdata wrote beside its time axis."""
    data = numpy.loadtxt(path)
    return numpy.trapezoid(data[:, 2 * column + 1], data[:, 2 * column])


def test_share_against_a_hand_integration_of_both_clamps(tmp_path):
    deck = pad_mode("PS").deck.read_text().replace(
        ".endc", "wrdata currents.txt i(vzap) i(vesdbus) i(vvdd_clamp)\n.endc")
    (tmp_path / "deck.sp").write_text(deck)
    paths = stress.netlists("reduced", tuple(stress.PREFIXES) + (PAD,))
    wanted = ["esdbus_share", "esdbus_charge_c", "zap_charge_c"]
    figures = stress.run_file(tmp_path / "deck.sp", TYP, paths, tmp_path / "run", wanted, flat=True)

    # clamp_vdd's probe sits in its VSS lead, so the current that it carries down to VSS reads negative
    written = tmp_path / "run" / "currents.txt"
    zap, esdbus, vdd = (integral(written, column) for column in range(3))
    hand = esdbus / (esdbus - vdd)
    print(f"PS at typ: clamp_esdbus {esdbus:.4g} C, clamp_vdd {-vdd:.4g} C of {zap:.4g} C; share "
          f"{hand:.6f} by hand, {figures['esdbus_share']:.6f} in the deck", flush=True)
    assert esdbus == pytest.approx(figures["esdbus_charge_c"], rel=0.01)
    assert zap == pytest.approx(figures["zap_charge_c"], rel=0.01)
    assert figures["esdbus_share"] == pytest.approx(hand, rel=0.01)
