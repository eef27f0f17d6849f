# clamp and stand-in benches: the human-body source, the trigger time constant, the figure parser and the decks

import re

import pytest

from zapadfailsafe import ROOT, ZapadError
from zapadfailsafe import kit
from zapadfailsafe.benches import stress

CASES = ROOT / "tests" / "cases" / "benches"
TYP = kit.corner("typ")
STANDIN_DECKS = ["standin_ps.sp", "standin_ns.sp", "standin_pd.sp", "standin_nd.sp"]


def hbm_source(deck):
    """The .subckt hbm ... .ends block of a stress deck."""
    text = (ROOT / "benches" / deck).read_text()
    found = re.search(r"(?ims)^\.subckt hbm\b.*?^\.ends hbm\b", text)
    assert found, f"{deck} has no human-body source"
    return found[0]


def zap_volts(deck):
    text = (ROOT / "benches" / deck).read_text()
    return float(re.search(r"(?im)^\.param zap_volts=(\S+)", text)[1])


def short_deck(deck):
    return f"""* the human-body source of {deck} into a short
.param zap_volts={zap_volts(deck)}
{hbm_source(deck)}
xzap out 0 hbm
vshort out 0 0
.control
tran 10p 60n
let zap = abs(i(vshort))
meas tran peak_a max zap
let low = 0.1 * peak_a
let high = 0.9 * peak_a
meas tran rise_s trig zap val=$&low rise=1 targ zap val=$&high rise=1
.endc
.end
"""


# Hand figures: the peak is 2 kV / 1500 ohm = 1.333 A less the droop of the 100 pF over the
# rise (time constant 1500 ohm x 100 pF = 150 ns), about 1.30 A. The rise is that of an L/R
# circuit, 2.2 x 2 uH / 1500 ohm = 2.93 ns from 10 to 90 %.
@pytest.mark.parametrize("deck", ["stress_pos.sp", "stress_neg.sp", *STANDIN_DECKS])
def test_hbm_into_short(deck, tmp_path):
    log = stress.simulate(short_deck(deck), tmp_path)
    figures = stress.parse_figures(log, ["peak_a", "rise_s"])
    assert abs(zap_volts(deck)) == 2000
    assert figures["peak_a"] == pytest.approx(1.30, rel=0.03)
    assert figures["rise_s"] == pytest.approx(2.93e-9, rel=0.10)


def schematic_lines(cell, pattern):
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    return [line for line in text.splitlines() if re.match(pattern, line, re.I)]


def resistance(cell, folder):
    """The rppd ladder of the schematic alone, by an operating point at 1 V."""
    ladder = schematic_lines(cell, r"^xr\d+\s")
    assert len(ladder) == 12
    rail = ladder[0].split()[1]
    deck = "\n".join([f"* {cell}: trigger resistor", stress.header(TYP).rstrip(), *ladder,
                      f"vtop {rail} 0 1", "vrc RC 0 0", "vvss VSS 0 0",
                      ".control", "op", "let r_ohm = 1 / abs(i(vtop))", "print r_ohm", ".endc", ".end", ""])
    folder.mkdir()
    return stress.parse_figures(stress.simulate(deck, folder), ["r_ohm"])["r_ohm"]


def capacitance(cell, folder):
    """The trigger capacitors of the schematic alone, by an AC run at 2 V, where the ramp bench reads."""
    lines = schematic_lines(cell, r"^xcap\d+\s")
    assert len(lines) == 2
    deck = "\n".join([f"* {cell}: trigger capacitor", stress.header(TYP).rstrip(), *lines,
                      "vrc RC 0 dc 2 ac 1", "vvss VSS 0 0",
                      ".control", "ac lin 1 1meg 1meg",
                      "let c_f = abs(imag(i(vrc))) / (2 * pi * 1e6)", "print c_f", ".endc", ".end", ""])
    folder.mkdir()
    return stress.parse_figures(stress.simulate(deck, folder), ["c_f"])["c_f"]


# The ramp bench reads the lag of RC behind a steady ramp, which for a first-order RC is R x C.
# The gate of the trigger pMOS adds about 5 % to C.
def test_tau_is_r_times_c(tmp_path):
    r_ohm = resistance("clamp_vdd", tmp_path / "r")
    c_f = capacitance("clamp_vdd", tmp_path / "c")
    assert 110e3 < r_ohm < 200e3
    assert 7e-12 < c_f < 14e-12
    figures = dict(stress.run_mode("clamp_vdd", "ramp", TYP, netlist="schematic", folder=tmp_path / "ramp"))
    print(f"tau {figures['vdd_tau_s']:.4g} s against R x C = {r_ohm:.4g} x {c_f:.4g} = {r_ohm * c_f:.4g} s")
    assert figures["vdd_tau_s"] == pytest.approx(r_ohm * c_f, rel=0.15)


# figure parser

def test_parse_reads_values():
    log = "noise\nvdd_vds_1a33_v      =  3.010000e+00\nvdd_rail_peak_v = 4.47e+00 at= 2.1e-10\n"
    assert stress.parse_figures(log, ["vdd_vds_1a33_v", "vdd_rail_peak_v"]) == {
        "vdd_vds_1a33_v": 3.01, "vdd_rail_peak_v": 4.47}


@pytest.mark.parametrize("log, message", [
    ("", "printed no line"),
    ("vdd_vds_1a33_v = \n", "not a number"),
    ("vdd_vds_1a33_v = 3.0x\n", "not a number"),
    ("vdd_vds_1a33_v = nan\n", "not a number"),
    ("vdd_vds_1a33_v = inf\n", "not a number"),
    ("vdd_vds_1a33_v = failed\n", "measure failed"),
    ("Error: measure  vdd_vds_1a33_v  (FIND) : out of interval\n", "measure failed"),
    ("vdd_vds_1a33_v = -3.0\n", "magnitudes"),
    ("vdd_vds_1a33_v = 3.0\nvdd_vds_1a33_v = 2.0\n", "different values"),
    ("vdd_vds_1a33_v = 2.0\nvdd_vds_1a33_v = 3.0\n", "different values"),
    ("Error: no such vector v(xdut_vdd.gate)\nvdd_vds_1a33_v = 3.0\n", "ngspice"),
    ("doAnalyses: TRAN:  Timestep too small; time = 4.5e-11\nvdd_vds_1a33_v = 3.0\n", "ngspice"),
    ("simulation(s) aborted\nvdd_vds_1a33_v = 3.0\n", "ngspice"),
])
def test_parse_refuses(log, message):
    with pytest.raises(ZapadError, match=message):
        stress.parse_figures(log, ["vdd_vds_1a33_v"])


def test_misses_just_past_each_limit():
    bounds = {"a": (None, 3.0, False), "b": (1.0, None, False), "c": (None, 0.3, True)}
    assert stress.misses({"a": 3.0, "b": 1.0, "c": 0.31}, bounds) == []
    assert stress.misses({"a": 3.001, "b": 0.999}, bounds) == [
        "a = 3.001, above its limit of 3", "b = 0.999, below its limit of 1"]
    assert stress.misses({"c": 0.301}, bounds, stretch=True) == ["c = 0.301, above its limit of 0.3"]


def test_limits_of_the_specification():
    found = stress.limits("clamp")
    assert found["vdd_vds_1a33_v"] == (None, 3.0, False)
    assert found["esdbus_vds_1a33_v"] == (None, 3.0, False)
    assert stress.limits("ramp")["vdd_ramp10us_gate_v"][2] is True


def test_limits_missing_or_garbled(tmp_path):
    with pytest.raises(ZapadError, match="can't read"):
        stress.limits("clamp", tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = \n")
    with pytest.raises(ZapadError, match="can't read"):
        stress.limits("clamp", garbled)


# the decks themselves, on stand-in clamps with known answers

def run_cases(mode, netlist, folder, extra=""):
    cases = [CASES / netlist]
    if extra:
        (folder / "params.spice").parent.mkdir(parents=True, exist_ok=True)
        (folder / "params.spice").write_text(f"* test parameters\n{extra}\n")
        cases.insert(0, folder / "params.spice")
    wanted = stress.figure_names("clamp_vdd", mode) + stress.figure_names("clamp_esdbus", mode)
    return stress.run_deck(mode, TYP, cases, folder / "run", wanted)


def test_clamp_deck_reads_either_side_of_the_limit(tmp_path):
    figures = run_cases("clamp", "fake_clamps_dc.spice", tmp_path)
    assert figures["vdd_vds_1a33_v"] == pytest.approx(3.01, abs=0.002)
    assert figures["esdbus_vds_1a33_v"] == pytest.approx(2.99, abs=0.002)
    assert [text.split(" =")[0] for text in stress.misses(figures, stress.limits("clamp"))] == ["vdd_vds_1a33_v"]


def test_clamp_deck_fails_when_the_current_is_never_reached(tmp_path):
    with pytest.raises(ZapadError, match="measure failed"):
        run_cases("clamp", "weak_clamps_dc.spice", tmp_path)


def test_ramp_deck_picks_the_peak_in_either_order(tmp_path):
    figures = run_cases("ramp", "fake_clamps_ramp.spice", tmp_path)
    # the later peak is the larger for clamp_vdd, the earlier for clamp_esdbus
    assert figures["vdd_ramp1ms_gate_v"] == pytest.approx(0.31, abs=0.005)
    assert figures["esdbus_ramp1ms_gate_v"] == pytest.approx(0.29, abs=0.005)
    # an ideal 100 kOhm and 5 pF lag a ramp by R x C = 0.5 us
    assert figures["vdd_tau_s"] == pytest.approx(0.5e-6, rel=0.02)
    assert figures["esdbus_tau_s"] == pytest.approx(0.5e-6, rel=0.02)
    # a 3.3 V ramp over 10 us charges 5 pF with 1.65 uA and loads 1 MOhm with up to 3.3 uA
    assert figures["vdd_ramp10us_current_a"] == pytest.approx(3.3e-6 + 1.65e-6, rel=0.05)
    names = [text.split(" =")[0] for text in stress.misses(figures, stress.limits("ramp"))]
    assert names == ["vdd_ramp1ms_gate_v"]


@pytest.mark.parametrize("mode", ["pos", "neg"])
def test_stress_decks_pick_the_larger_magnitude_in_either_order(mode, tmp_path):
    figures = run_cases(mode, "fake_clamps_stress.spice", tmp_path, ".param fake_rail=5.31 fake_gate=6.01 fake_late=0.8")
    for prefix in ("vdd", "esdbus"):
        assert figures[f"{prefix}_rail_peak_v"] == pytest.approx(5.31, abs=0.005)
        assert figures[f"{prefix}_vds_peak_v"] == pytest.approx(5.31, abs=0.005)
        assert figures[f"{prefix}_gate_peak_v"] == pytest.approx(6.01, abs=0.005)
    assert len(stress.misses(figures, stress.limits(mode))) == 6
    figures = run_cases(mode, "fake_clamps_stress.spice", tmp_path, ".param fake_rail=5.29 fake_gate=5.99 fake_late=0.8")
    assert stress.misses(figures, stress.limits(mode)) == []


# The fake rail sits at 1 V at the current peak, so the late ratio is the rail from 160 ns on.
@pytest.mark.parametrize("late, missed", [(1.01, True), (0.99, False)])
def test_pos_deck_reads_the_late_ratio(late, missed, tmp_path):
    figures = run_cases("pos", "fake_clamps_stress.spice", tmp_path,
                        f".param fake_rail=3 fake_gate=3 fake_late={late}")
    for prefix in ("vdd", "esdbus"):
        assert figures[f"{prefix}_late_ratio"] == pytest.approx(late, abs=0.002)
    names = [text.split(" =")[0] for text in stress.misses(figures, stress.limits("pos"))]
    assert names == (["vdd_late_ratio", "esdbus_late_ratio"] if missed else [])


def test_deck_fails_on_a_missing_clamp(tmp_path):
    with pytest.raises(ZapadError, match="ngspice"):
        run_cases("clamp", "only_clamp_vdd.spice", tmp_path)


def test_simulation_fails_on_a_time_out(tmp_path):
    endless = ("* a transient of 10^11 steps\nv1 a 0 sin(0 1 1g)\nr1 a b 1k\nc1 b 0 1p\n"
               ".control\ntran 10p 1\n.endc\n.end\n")
    with pytest.raises(ZapadError, match="timed out"):
        stress.simulate(endless, tmp_path, timeout=2)


def test_flat_nodes():
    deck = "xdut_vdd a b 0 clamp_vdd\n.meas tran g max v(xdut_vdd.x1.gate)\n.meas tran r max v(xdut_vdd.rc)\n"
    flat = stress.flat_nodes(deck, ["clamp_vdd"])
    assert "v(xdut_vdd.x1_gate)" in flat
    assert "v(xdut_vdd.rc)" in flat


def test_compose_needs_a_title():
    with pytest.raises(ZapadError, match="title"):
        stress.compose("vsource a 0 1\n.end\n", TYP, [])


def test_compose_includes_models_and_corner():
    text = stress.compose("* title\nr1 a 0 1\n.end\n", kit.corner("slow"), [CASES / "only_clamp_vdd.spice"])
    assert text.startswith("* title\n")
    assert "mos_ss" in text and ".temp 125" in text and ".param vdd=3.0" in text
    assert text.count(".end\n") == 1


def test_kit_deck_reads_each_clamp_at_its_voltage(tmp_path):
    wanted = stress.figure_names("clamp_vdd", "kit") + stress.figure_names("clamp_esdbus", "kit")[:2]
    figures = stress.run_deck("kit", TYP, [CASES / "fake_kit_clamps.spice"], tmp_path, wanted)
    assert figures["vdd_current_3v0_a"] == pytest.approx(1.5, rel=0.01)
    assert figures["vdd_current_5v3_a"] == pytest.approx(2.65, rel=0.01)
    assert figures["esdbus_current_3v0_a"] == pytest.approx(1.2, rel=0.01)
    assert figures["kit_current_3v0_a"] == pytest.approx(0.3, rel=0.01)
    assert figures["kit_current_5v3_a"] == pytest.approx(0.53, rel=0.01)


def test_kit_mode_needs_the_kit_io_library(tmp_path, monkeypatch):
    monkeypatch.setattr(stress, "KIT_IO", "libs.ref/sg13g2_io/spice/nokit_io.spi")
    with pytest.raises(ZapadError, match="kit file missing"):
        stress.run_mode("clamp_vdd", "kit", TYP, netlist="schematic", folder=tmp_path / "run")
    assert not (tmp_path / "run").exists()


# pad stand-in: the decks' own pad, the figure parser and the rows

def standin_block(deck):
    text = (ROOT / "benches" / deck).read_text()
    found = re.search(r"(?ims)^\.subckt standin\b.*?^\.ends standin\b", text)
    assert found, f"{deck} has no pad stand-in"
    return found[0]


@pytest.mark.parametrize("deck", [*STANDIN_DECKS, "standin_edge.sp"])
def test_standin_is_one_pad_with_its_d3_count_in_one_place(deck):
    text = (ROOT / "benches" / deck).read_text()
    assert re.findall(r"(?im)^\.param d3_count=(\S+)", text) == ["8"]
    assert "d3_count" not in text.replace(".param d3_count=8", "").replace("m={d3_count}", "")
    block = standin_block(deck)
    assert block.splitlines()[0].split()[2:] == ["PAD", "VDD", "VDD_ESD", "VSS"]
    assert re.search(r"(?im)^xd3 VDD_ESD PAD VSS diodevdd_4kv m=\{d3_count\}$", block)
    assert re.search(r"(?im)^xdn \S+ PAD VSS diodevss_4kv m=4$", block)
    assert re.search(r"(?im)^xd1 VDD_ESD VDD VSS diodevdd_2kv$", block)


def test_standin_is_the_same_in_every_deck_but_the_rings_of_pd():
    plain = standin_block("standin_ps.sp")
    for deck in ["standin_ns.sp", "standin_nd.sp", "standin_edge.sp"]:
        assert standin_block(deck) == plain
    rings = [line for line in standin_block("standin_pd.sp").splitlines() if line not in plain.splitlines()]
    assert [line.split()[0] for line in rings if not line.startswith("*")] == ["xdn", "vrings"]


STANDIN_FIGURES = sorted({name for chosen in stress.STANDIN_MODES.values() for name in chosen.shared + chosen.rearm})


@pytest.mark.parametrize("figure", STANDIN_FIGURES)
@pytest.mark.parametrize("line, message", [
    ("", "printed no line"),
    ("{} = 0.8x", "not a number"),
    ("{} = failed", "measure failed"),
    ("Error: measure  {}  (WHEN) : out of interval", "measure failed"),
    ("{} = -0.8", "magnitudes"),
])
def test_parse_refuses_each_standin_figure(figure, line, message):
    others = "".join(f"{name} = 1.0\n" for name in STANDIN_FIGURES if name != figure)
    with pytest.raises(ZapadError, match=message):
        stress.parse_figures(others + line.format(figure) + "\n", STANDIN_FIGURES)


def test_standin_modes_and_names():
    assert stress.figure_names("standin", "ns") == list(stress.PAD_FIGURES)
    assert stress.spelling("pd", "standin") == "PD"
    with pytest.raises(ZapadError, match="unknown mode 'pos' for standin"):
        stress.figure_names("standin", "pos")
    with pytest.raises(ZapadError, match="unknown mode 'PS' for clamp_vdd"):
        stress.figure_names("clamp_vdd", "PS")


# Every row of the stand-in, just inside and just past its limit.
INSIDE = {"pad_peak_v": 5.299, "early_ratio": 0.999, "late_ratio": 0.999, "esdbus_share": 0.501,
          "open_pad_peak_v": 4.899}
OUTSIDE = {"pad_peak_v": 5.301, "early_ratio": 1.001, "late_ratio": 1.001, "esdbus_share": 0.499,
           "open_pad_peak_v": 4.901}


@pytest.mark.parametrize("mode", ["PS", "NS", "PD", "ND"])
def test_standin_rows_just_past_each_limit(mode):
    bounds = stress.limits(mode)
    rows = ["pad_peak_v", "early_ratio", "late_ratio"] + (["esdbus_share"] if mode in ("PS", "PD") else [])
    rows += ["open_pad_peak_v"] if mode == "PD" else []
    assert sorted(bounds) == sorted(rows)
    wanted = stress.figure_names("standin", mode)
    for values, expected in [(INSIDE, []), (OUTSIDE, rows)]:
        log = "".join(f"{name} = {values.get(name, 0.5)}\n" for name in wanted)
        figures = stress.parse_figures(log, wanted)
        assert [text.split(" =")[0] for text in stress.misses(figures, bounds)] == expected


def test_limits_of_the_stand_in():
    assert stress.limits("PD")["pad_peak_v"] == (None, 5.3, False)
    assert stress.limits("PS")["esdbus_share"] == (0.5, None, False)
    assert stress.limits("edge") == {}


def test_compose_sets_parameters_after_the_deck():
    text = stress.compose("* title\n.param rearm_search=0\n.end\n", TYP, [], params={"rearm_search": 1})
    assert text.index(".param rearm_search=0") < text.index(".param rearm_search=1") < text.index(".end")


# the stand-in decks on fake clamps

def run_standin(mode, netlist, folder, extra, params=None):
    (folder / "params.spice").parent.mkdir(parents=True, exist_ok=True)
    (folder / "params.spice").write_text(f"* test parameters\n{extra}\n")
    wanted = stress.figure_names("standin", mode)
    if params and params.get("rearm_search"):
        wanted += list(stress.mode(mode).rearm)
    return stress.run_deck(mode, TYP, [folder / "params.spice", CASES / netlist], folder / "run", wanted,
                           params=params)


FAKE_NEVER = "fake_release=1"


# Fake clamps of 1 ohm: the pad peaks with the current near 6 ns. At 10 ohm in the first
# nanosecond, the pad stands higher before the current peak, and at 100 ohm from 300 ns,
# after it.
@pytest.mark.parametrize("case, params", [
    ("current", f".param fake_early=1 fake_on=1 fake_off=1 {FAKE_NEVER}"),
    ("early", f".param fake_early=0.1 fake_on=1 fake_off=1 {FAKE_NEVER}"),
    ("late", ".param fake_early=1 fake_on=1 fake_off=0.01 fake_release=300n"),
])
@pytest.mark.parametrize("mode", ["PS", "PD"])
def test_standin_peaks_in_either_order(mode, case, params, tmp_path):
    figures = run_standin(mode, "fake_clamps_standin.spice", tmp_path, params)
    early, current, late = figures["early_peak_v"], figures["current_peak_pad_v"], figures["late_peak_v"]
    assert figures["pad_peak_v"] == pytest.approx(max(early, current, late), rel=1e-4)
    assert figures["early_ratio"] == pytest.approx(early / current, rel=1e-6)
    assert figures["late_ratio"] == pytest.approx(late / current, rel=1e-6)
    if case == "current":
        assert 3e-9 < figures["pad_peak_time_s"] < 10e-9
        assert figures["early_ratio"] < 0.9 and figures["late_ratio"] < 0.9
    if case == "early":
        assert figures["pad_peak_time_s"] <= 1e-9
        assert figures["early_ratio"] > 1.5 and figures["late_ratio"] < 0.9
    if case == "late":
        assert 300e-9 < figures["pad_peak_time_s"] < 400e-9
        assert figures["early_ratio"] < 0.9 and figures["late_ratio"] > 1.5
    misses = [text.split(" =")[0] for text in stress.misses(figures, stress.limits(mode))]
    assert ("early_ratio" in misses) == (case == "early")
    assert ("late_ratio" in misses) == (case == "late")


# Hand figure: fake clamp_esdbus of 1 ohm and fake clamp_vdd of 3 ohm, each behind 240 um of
# VDD_ESD and VSS bus (30.9 + 21.8 mOhm), split the charge as (3.0527) / (1.0527 + 3.0527).
def test_standin_share_against_hand_figure(tmp_path):
    figures = run_standin("PS", "fake_clamps_share.spice", tmp_path, "* no parameters")
    bus = 0.0309 + 0.0218
    assert figures["esdbus_share"] == pytest.approx((3 + bus) / (4 + 2 * bus), rel=0.005)


# The budget terms are read at the current peak along one path, so they add up to the pad.
@pytest.mark.parametrize("mode, terms", [
    ("PS", ["d3_term_v", "bus_term_v", "esdbus_term_v"]),
    ("PD", ["d3_term_v", "bus_term_v", "esdbus_term_v", "return_term_v"]),
    ("ND", ["dn_term_v", "vdd_term_v"]),
])
def test_standin_terms_add_up_to_the_pad(mode, terms, tmp_path):
    figures = run_standin(mode, "fake_clamps_standin.spice", tmp_path,
                          f".param fake_early=1 fake_on=1 fake_off=1 {FAKE_NEVER}")
    print(mode, {name: round(figures[name], 4) for name in terms}, "pad", round(figures["current_peak_pad_v"], 4))
    assert sum(figures[name] for name in terms) == pytest.approx(figures["current_peak_pad_v"], rel=0.005)
    assert min(figures[name] for name in terms) > 0.05


def test_standin_deck_fails_on_a_missing_clamp(tmp_path):
    with pytest.raises(ZapadError, match="ngspice"):
        run_standin("PS", "only_clamp_vdd.spice", tmp_path, "* no parameters")


def test_pd_deck_opens_the_rings(tmp_path):
    wanted = stress.figure_names("standin", "PD") + ["zap_charge_c", "rings_charge_c", "open_rings_charge_c"]
    figures = stress.run_deck("PD", TYP, stress.netlists("schematic"), tmp_path, wanted)
    assert figures["rings_share"] == pytest.approx(figures["rings_charge_c"] / figures["zap_charge_c"], rel=1e-4)
    # The open rings still charge their junction capacitance, but carry no forward current.
    assert abs(figures["open_rings_charge_c"]) < 1e-3 * figures["zap_charge_c"]
    assert figures["open_pad_peak_v"] > figures["pad_peak_v"]


# Hand figure: with clamp_esdbus held at 10 ohm for 2 us, the pad sits flat at pad_low_v, so
# the host gives (3.3 V - pad_low_v) / 50 ohm for 2 us, and the pad passes 2.0 V just after.
def test_edge_figures_against_hand_figure(tmp_path):
    figures = run_standin("edge", "fake_clamps_edge.spice", tmp_path, ".param fake_hold=2u")
    assert 1.0 < figures["pad_low_v"] < 1.6
    assert figures["low_time_s"] == pytest.approx(2e-6, rel=0.01)
    assert figures["edge_charge_c"] == pytest.approx((3.3 - figures["pad_low_v"]) / 50 * 2e-6, rel=0.02)


def test_edge_fails_when_the_pad_stays_low(tmp_path):
    with pytest.raises(ZapadError, match="measure failed: low_time_s"):
        run_standin("edge", "fake_clamps_edge.spice", tmp_path, ".param fake_hold=1")


# Hand figure: the fake trigger fires when VDD_ESD jumps more than 0.5 V above RC. Behind
# 100 pF and 60 kOhm, VDD_ESD falls from about 2.6 V with 6 us, so 1.0 V by 3 us and 2.1 V by
# 10 us. The search must stop at 10 us, in a list of 1, 3, 10, 30, 100 and 300 us.
def test_rearm_search_stops_at_the_first_gap_that_loads(tmp_path):
    figures = run_standin("edge", "fake_clamps_rearm.spice", tmp_path, ".param fake_bleed=60k",
                          {"rearm_search": 1})
    assert figures["rearm_found"] == 1
    assert figures["rearm_idle_s"] == pytest.approx(10e-6)


def test_rearm_search_says_when_no_gap_loads(tmp_path):
    figures = run_standin("edge", "fake_clamps_rearm.spice", tmp_path, ".param fake_bleed=1g",
                          {"rearm_search": 1})
    assert figures["rearm_found"] == 0
    assert figures["rearm_idle_s"] == pytest.approx(300e-6)


def test_rearm_search_only_fast_and_hot(tmp_path, monkeypatch, capsys):
    (tmp_path / "params.spice").write_text("* test parameters\n.param fake_hold=2u\n")
    monkeypatch.setattr(stress, "netlists", lambda netlist, cells=(): [tmp_path / "params.spice",
                                                                       CASES / "fake_clamps_edge.spice"])
    figures = dict(stress.run_mode("standin", "edge", "typ", netlist="schematic", folder=tmp_path / "typ"))
    assert "rearm_idle_s" not in figures
    assert "re-arm search runs only" in capsys.readouterr().out
    figures = dict(stress.run_mode("standin", "edge", "fast", netlist="schematic", folder=tmp_path / "hot",
                                   temp=125))
    assert figures["rearm_found"] == 0
    assert "lower bound" in capsys.readouterr().out
    with pytest.raises(ZapadError, match="--temp applies to the edge mode"):
        stress.run_mode("standin", "PS", "typ", netlist="schematic", folder=tmp_path / "ps", temp=125)
    assert not (tmp_path / "ps").exists()


def test_extracted_netlists_carry_the_schematic_ports():
    for path in stress.netlists("extracted"):
        opening = next(line for line in path.read_text().splitlines() if line.lower().startswith(".subckt"))
        print(f"{path.relative_to(ROOT)}: {opening}")
        assert opening.split()[2:] == ["VDD", "VDD_ESD", "VSS"]
