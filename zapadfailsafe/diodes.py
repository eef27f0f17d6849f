"""Kit ESD diodes by hand."""

import math
import re

from . import ZapadError, kit
from .reduce import statements, value

NEEDED = ("is", "n", "rs", "ikf", "eg", "xti", "tnom")

# the model card inside each kit ESD device
MODELS = {"diodevdd_2kv": "diodevdd_mod", "diodevdd_4kv": "diodevdd_mod",
          "diodevss_2kv": "diodevss_mod", "diodevss_4kv": "diodevss_mod"}

# physical constants as ngspice defines them
CHARGE = 1.6021766208e-19
BOLTZMANN = 1.38064852e-23
KELVIN = 273.15


def esd_library():
    return kit.model_dir() / "sg13g2_esd.lib"


def library_text(path=None):
    """The kit's ESD model file, or the one given."""
    path = path or esd_library()
    try:
        return path.read_text()
    except OSError as error:
        raise ZapadError(f"can't read the ESD models {path}: {error.strerror or error}") from None


def model_card(text, name="diodevss_mod"):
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


def device_area(text, device="diodevss_4kv"):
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
                    try:
                        return value(written)
                    except ValueError:
                        raise ZapadError(f".subckt {device}: can't read DEV_A={written}") from None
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


def bank_voltage(device, count, current, temp_c, path=None):
    """Forward voltage of count kit ESD devices in parallel, from the kit's model card."""
    if device not in MODELS:
        raise ZapadError(f"no model card known for {device}; the kit's ESD diodes are {', '.join(MODELS)}")
    if count < 1:
        raise ZapadError(f"a bank of {count} {device} carries no current")
    text = library_text(path)
    return forward_voltage(current, model_card(text, MODELS[device]), device_area(text, device), count, temp_c)
