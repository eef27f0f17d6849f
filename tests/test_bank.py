# return bank of clamp_vdd at 1.33 A, ngspice against the diode equations

import math
import re

import pytest

from zapadfailsafe import ZapadError, kit
from zapadfailsafe.cells import cell
from zapadfailsafe.benches import stress
from zapadfailsafe.reduce import statements, value

CURRENT_A = 1.33
BANK = 18
DEVICE = "diodevss_4kv"
MODEL = "diodevss_mod"
NEEDED = ("is", "n", "rs", "ikf", "eg", "xti", "tnom")
TOLERANCE = 0.03

# physical constants as ngspice defines them
CHARGE = 1.6021766208e-19
BOLTZMANN = 1.38064852e-23
KELVIN = 273.15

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


def esd_library():
    return kit.model_dir() / "sg13g2_esd.lib"


def model_card(text, name=MODEL):
    """{parameter: value} of one .MODEL line, with the parameters of NEEDED all present."""
    found = [statement for statement in statements(text, "model")
             if len(statement.words) >= 2 and statement.words[0].lower() == ".model"
             and statement.words[1].lower() == name]
    if len(found) != 1:
        raise ZapadError(f"expected one .MODEL {name}, found {len(found)}")
    body = " ".join(found[0].words[2:])
    match = re.fullmatch(r"(?i)d\s*\((.*)\)", body)
    if not match:
        raise ZapadError(f".MODEL {name} is no diode card: {body}")
    pairs = re.findall(r"(\w+)\s*=\s*(\S+)", match[1])
    leftover = re.sub(r"(\w+)\s*=\s*(\S+)", "", match[1]).strip()
    if leftover:
        raise ZapadError(f".MODEL {name}: can't read '{leftover}'")
    card = {}
    for parameter, written in pairs:
        try:
            card[parameter.lower()] = value(written)
        except ValueError:
            raise ZapadError(f".MODEL {name}: can't read {parameter}={written}") from None
    missing = [parameter for parameter in NEEDED if parameter not in card]
    if missing:
        raise ZapadError(f".MODEL {name} lacks {', '.join(missing)}")
    return card


def device_area(text, device=DEVICE):
    """DEV_A of the kit's subcircuit for one ESD device."""
    inside = False
    for statement in statements(text, "library"):
        words = [word.lower() for word in statement.words]
        if words[:2] == [".subckt", device]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words[:1] == [".param"]:
            for parameter, written in re.findall(r"(\w+)\s*=\s*(\S+)", " ".join(statement.words[1:])):
                if parameter.lower() == "dev_a":
                    return value(written)
    raise ZapadError(f"no DEV_A in .subckt {device}")


def diode_current(junction_v, card, area, temp_c):
    temp = temp_c + KELVIN
    nominal = card["tnom"] + KELVIN
    thermal = BOLTZMANN * temp / CHARGE
    emission = card["n"] * thermal
    scale = (temp / nominal - 1) * card["eg"] / emission + card["xti"] / card["n"] * math.log(temp / nominal)
    saturation = card["is"] * area * math.exp(scale)
    ideal = saturation * math.expm1(junction_v / emission)
    return ideal / (1 + math.sqrt(max(ideal, 0.0) / (card["ikf"] * area)))


def forward_voltage(current, card, area, count, temp_c, steps=200):
    """Voltage across count devices in parallel at this current, by bisection on the junction."""
    each = current / count
    low, high = 0.0, 10.0
    if diode_current(high, card, area, temp_c) < each:
        raise ZapadError(f"no junction voltage below {high} V carries {each} A")
    for _ in range(steps):
        middle = (low + high) / 2
        if diode_current(middle, card, area, temp_c) < each:
            low = middle
        else:
            high = middle
    return (low + high) / 2 + each * card["rs"] / area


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
    card = model_card(text)
    area = device_area(text)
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
