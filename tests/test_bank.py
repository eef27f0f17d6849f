# return bank of clamp_vdd at 1.33 A, ngspice against the diode equations

import math
import re

import pytest

from zapadfailsafe import ZapadError, kit
from zapadfailsafe.benches import stress
from zapadfailsafe.cells import cell
from zapadfailsafe.diodes import (BOLTZMANN, CHARGE, KELVIN, bank_voltage, device_area, esd_library,
                                  forward_voltage, library_text, model_card)

CURRENT_A = 1.33
BANK = 18
DEVICE = "diodevss_4kv"
MODEL = "diodevss_mod"
TOLERANCE = 0.03

DECK = """* return bank of {count} {device}, anodes on VSS, cathodes and rings on VDD
{header}
vbank vss 0 dc 0
vground vdd 0 0
xbank vdd vdd vss {device} m={count}

* Open the guard rings, because the budget counts only the fitted diode.
.control
altermod dsub_4kv_mod is=1e-40
dc vbank 0 3 1m
meas dc bank_forward_v find v(vss) when i(vbank)=-{current}
.endc
.end
"""


# the hand figure

def test_hand_figure_without_knee_or_resistance():
    card = {"is": 1e-15, "n": 1.5, "rs": 0.0, "ikf": math.inf, "eg": 1.11, "xti": 3.0, "tnom": 27.0}
    thermal = BOLTZMANN * (27 + KELVIN) / CHARGE
    expected = 1.5 * thermal * math.log(1 + 1e-3 / 1e-15)
    print(f"ideal diode at 1 mA: {expected:.6f} V")
    assert forward_voltage(1e-3, card, 1.0, 1, 27.0) == pytest.approx(expected, rel=1e-9)
    assert forward_voltage(4e-3, card, 2.0, 2, 27.0) == pytest.approx(
        1.5 * thermal * math.log(1 + 2e-3 / 2e-15), rel=1e-9)


def test_hand_figure_with_knee_and_resistance():
    card = {"is": 1e-15, "n": 1.0, "rs": 10.0, "ikf": 1e-3, "eg": 1.11, "xti": 3.0, "tnom": 27.0}
    thermal = BOLTZMANN * (27 + KELVIN) / CHARGE
    ideal = 1e-3 * (1 + math.sqrt(3)) ** 2
    expected = thermal * math.log(1 + ideal / 1e-15) + 2e-3 * 10.0
    print(f"diode with knee and resistance at 2 mA: {expected:.6f} V")
    assert forward_voltage(2e-3, card, 1.0, 1, 27.0) == pytest.approx(expected, rel=1e-9)


def test_hand_figure_scales_with_temperature():
    card = {"is": 1e-15, "n": 1.0, "rs": 0.0, "ikf": math.inf, "eg": 1.11, "xti": 3.0, "tnom": 27.0}
    hot = 125 + KELVIN
    nominal = 27 + KELVIN
    thermal = BOLTZMANN * hot / CHARGE
    saturation = 1e-15 * (hot / nominal) ** 3 * math.exp((hot / nominal - 1) * 1.11 / thermal)
    expected = thermal * math.log(1 + 1e-3 / saturation)
    print(f"ideal diode at 1 mA and 125 C: {expected:.6f} V")
    assert forward_voltage(1e-3, card, 1.0, 1, 125.0) == pytest.approx(expected, rel=1e-9)


# the kit's model card

GOOD_CARD = (".MODEL diodevss_mod D (tnom = 27 level = 1 is=9.017E-019 rs=200   n=1.03 isr=3.776E-015\n"
             "+ ikf=0.0001754 eg=1.17 xti=3  )\n")


def test_model_card_reads_the_kit_form():
    card = model_card(GOOD_CARD)
    assert card["is"] == 9.017e-19 and card["ikf"] == 0.0001754 and card["tnom"] == 27
    assert card["n"] == 1.03 and card["rs"] == 200 and card["eg"] == 1.17 and card["xti"] == 3


@pytest.mark.parametrize("text, message", [
    ("* no card\n", "expected one .MODEL diodevss_mod, found 0"),
    (GOOD_CARD + GOOD_CARD, "found 2"),
    (GOOD_CARD.replace("ikf=0.0001754 ", ""), "lacks ikf"),
    (GOOD_CARD.replace("is=9.017E-019", "is=9.017X-019"), "can't read is=9.017X-019"),
    (GOOD_CARD.replace("n=1.03", "n="), "can't read"),
    (GOOD_CARD.replace("xti=3  )", "xti=3  "), "no diode card"),
    (GOOD_CARD.replace(" D (", " NPN ("), "no diode card"),
])
def test_garbled_or_missing_model_card_fails(text, message):
    print(f"bad card: {text.splitlines()[0][:60] if text.strip() else 'empty'}")
    with pytest.raises(ZapadError, match=re.escape(message)):
        model_card(text)


def test_device_area_needs_the_subcircuit():
    text = ".subckt diodevss_4kv VDD PAD VSS\n.param DEV_A=70 DEV_P=116.2 m=1\n.ends diodevss_4kv\n"
    assert device_area(text) == 70
    with pytest.raises(ZapadError, match="no DEV_A"):
        device_area(text.replace("DEV_A=70 ", ""))
    with pytest.raises(ZapadError, match="no DEV_A"):
        device_area(text.replace("diodevss_4kv VDD", "diodevdd_4kv VDD"))
    with pytest.raises(ZapadError, match="can't read DEV_A=7x0"):
        device_area(text.replace("DEV_A=70", "DEV_A=7x0"))


def test_missing_model_file_fails(tmp_path):
    print(f"reading {tmp_path / 'none.lib'}")
    with pytest.raises(ZapadError, match="can't read the ESD models"):
        library_text(tmp_path / "none.lib")
    with pytest.raises(ZapadError, match="can't read the ESD models"):
        bank_voltage(DEVICE, BANK, CURRENT_A, 125.0, tmp_path / "none.lib")


def test_bank_voltage_refuses_an_unknown_device_or_an_empty_bank():
    print("asking for a bank of rppd, then for none of diodevss_4kv")
    with pytest.raises(ZapadError, match="no model card known for rppd"):
        bank_voltage("rppd", BANK, CURRENT_A, 125.0)
    with pytest.raises(ZapadError, match="a bank of 0 diodevss_4kv"):
        bank_voltage(DEVICE, 0, CURRENT_A, 125.0)


# ngspice against the hand figure

def test_bank_is_the_one_in_the_schematic():
    lines = [line.split() for line in cell("clamp_vdd").schematic.read_text().splitlines()]
    bank = [words for words in lines if words and words[-1] == DEVICE]
    print(f"clamp_vdd holds {len(bank)} {DEVICE}")
    assert len(bank) == BANK
    assert all(words[1:4] == ["VDD", "VDD", "VSS"] for words in bank)


def test_bank_forward_voltage(tmp_path):
    corner = kit.corner("slow")
    text = esd_library().read_text()
    card = model_card(text, MODEL)
    area = device_area(text, DEVICE)
    hand = forward_voltage(CURRENT_A, card, area, BANK, corner.temp)
    print(f"hand figure: {BANK} x {DEVICE} (area {area:g}) at {CURRENT_A} A, {corner.temp:g} C: {hand:.4f} V",
          flush=True)

    # sweep the bank once at the slow corner
    deck = DECK.format(count=BANK, device=DEVICE, header=stress.header(corner).rstrip(), current=CURRENT_A)
    log = stress.simulate(deck, tmp_path)
    simulated = stress.parse_figures(log, ["bank_forward_v"])["bank_forward_v"]
    change = simulated / hand - 1
    print(f"ngspice at {corner.name}: {simulated:.4f} V, {100 * change:+.2f} % from the hand figure", flush=True)
    assert simulated == pytest.approx(hand, rel=TOLERANCE)
