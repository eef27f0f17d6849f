"""Reduced extracted netlists."""

import re
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, ZapadError

MOS = {"sg13_hv_nmos", "sg13_hv_pmos"}
DIODES = {"diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv"}
RESISTORS = {"rppd", "rsil", "rhigh"}

NUMBER = re.compile(r"(?i)^[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(?:meg|[fpnumkgt])?$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


@dataclass
class Reduction:
    text: str
    mos_in: int
    mos_out: int
    diodes_in: int = 0      # devices, each line counted m times
    diodes_out: int = 0     # lines
    inner: tuple = ()       # extracted ports that are no schematic ports


@dataclass
class Statement:
    number: int             # line of the file where the statement begins
    raw: list               # the lines as written, continuations included
    words: list


def value(word):
    """A SPICE number with an optional scale suffix, such as 1.9p or 10.38u."""
    if not NUMBER.match(word):
        raise ValueError(word)
    suffix = re.search(r"(?i)(meg|[fpnumkgt])$", word)
    if not suffix:
        return float(word)
    return float(word[:suffix.start()]) * SCALE[suffix[1].lower()]


def statements(text, source):
    """Split a netlist into statements, with each '+' line joined to the one before it."""
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not found or not found[-1].words:
                raise ZapadError(f"{source}:{number}: continuation line with nothing to continue")
            found[-1].raw.append(line)
            found[-1].words += stripped[1:].split()
        elif not stripped or stripped.startswith("*"):
            found.append(Statement(number, [line], []))
        else:
            found.append(Statement(number, [line], stripped.split()))
    return found


def split_instance(statement, source):
    """(nets, model, [(name, value)]) of an X line."""
    words = statement.words[1:]
    count = next((index for index, word in enumerate(words) if "=" in word), len(words))
    nets, assigned = words[:count], words[count:]
    if not nets or any("=" not in word for word in assigned):
        raise ZapadError(f"{source}:{statement.number}: can't read the device line: {' '.join(statement.words)}")
    model = nets.pop()
    parameters = []
    for word in assigned:
        name, _, written = word.partition("=")
        if not name or not written:
            raise ZapadError(f"{source}:{statement.number}: can't read parameter '{word}'")
        parameters.append((name, written))
    return nets, model, parameters


def read_parameters(statement, parameters, where):
    """{name: written} of an instance's parameters, each given once and each a number."""
    names = [name.lower() for name, _ in parameters]
    if len(set(names)) != len(names):
        raise ZapadError(f"{where}: a parameter is given twice: {' '.join(statement.words)}")
    found = dict(zip(names, (written for _, written in parameters)))
    for name, written in found.items():
        try:
            value(written)
        except ValueError:
            raise ZapadError(f"{where}: can't read {name}={written}") from None
    return found


def check_mos(statement, nets, model, parameters, source):
    where = f"{source}:{statement.number}"
    if len(nets) != 4:
        raise ZapadError(f"{where}: {model} needs four nets (D G S B), found {len(nets)}")
    found = read_parameters(statement, parameters, where)
    for name in ("w", "l"):
        if name not in found:
            raise ZapadError(f"{where}: {model} without {name}=")

    # The reduction gives the multiplier itself, and a device with ng above 1 loses the junction
    # current limit of each finger, so extracted lines carrying either are refused.
    if "m" in found:
        raise ZapadError(f"{where}: the extracted line already carries m={found['m']}")
    if value(found.get("ng", "1")) > 1:
        raise ZapadError(f"{where}: ng={found['ng']} is above 1, and ng does not keep the junction "
                         "current limit of each finger")


def check_diode(statement, nets, model, parameters, source):
    """The multiplier of a kit ESD diode line, after its nets and parameters are checked."""
    where = f"{source}:{statement.number}"
    if len(nets) != 3:
        raise ZapadError(f"{where}: {model} needs three nets (VDD PAD VSS), found {len(nets)}")
    found = read_parameters(statement, parameters, where)
    count = value(found.get("m", "1"))
    if count < 1 or not count.is_integer():
        raise ZapadError(f"{where}: m must be a whole number of at least 1, found m={found['m']}")
    return int(count)


def check_plain(statement, letter, source):
    """A capacitor or resistor line of Magic's form: name, two nets, value."""
    words = statement.words
    if len(words) != 4:
        raise ZapadError(f"{source}:{statement.number}: can't read the {letter} line: {' '.join(words)}")
    try:
        value(words[3])
    except ValueError:
        raise ZapadError(f"{source}:{statement.number}: can't read the value '{words[3]}'") from None


def with_ports(statement, ports, source):
    """The .subckt statement with the schematic's ports in its order.

    Extracted ports that the schematic lacks, such as the labelled nets that klayout-pex
    exports, stay in the body as inner nets of the same name.
    """
    words = statement.words
    written = words[2:]
    folded = [word.lower() for word in written]
    for port in ports:
        if port.lower() not in folded:
            raise ZapadError(f"{source}:{statement.number}: schematic port {port} is missing from "
                             f"the extracted ports ({' '.join(written)})")
    inner = tuple(word for word in written if word.lower() not in {port.lower() for port in ports})
    if written == list(ports):
        return statement, inner
    line = " ".join(words[:2] + list(ports))
    return Statement(statement.number, [line], words[:2] + list(ports)), inner


def schematic_ports(path, name):
    """Ports of subcircuit name in a schematic, in order."""
    if not path.is_file():
        raise ZapadError(f"schematic missing: {path}")
    found = [statement for statement in statements(path.read_text(), path)
             if len(statement.words) >= 2 and statement.words[0].lower() == ".subckt"
             and statement.words[1].lower() == name.lower()]
    if len(found) != 1:
        raise ZapadError(f"{path}: expected one .subckt {name}, found {len(found)}")
    ports = [word for word in found[0].words[2:] if "=" not in word]
    if not ports:
        raise ZapadError(f"{path}:{found[0].number}: .subckt {name} without ports")
    return tuple(ports)


def title(name, source):
    source = Path(source)
    shown = source.relative_to(ROOT) if source.is_relative_to(ROOT) else source
    return f"* {name}, reduced netlist generated by `python -m zapadfailsafe reduce` from {shown}"


def subcircuit(found, source):
    """Indices of the one .subckt statement and its .ends."""
    openings = [index for index, statement in enumerate(found)
                if statement.words and statement.words[0].lower() == ".subckt"]
    endings = [index for index, statement in enumerate(found)
               if statement.words and statement.words[0].lower() == ".ends"]
    if len(openings) != 1 or len(endings) != 1 or endings[0] < openings[0]:
        raise ZapadError(f"{source}: expected one .subckt with its .ends, found {len(openings)} .subckt "
                         f"and {len(endings)} .ends")
    if len(found[openings[0]].words) < 2:
        raise ZapadError(f"{source}:{found[openings[0]].number}: .subckt without a name")
    return openings[0], endings[0]


def with_schematic_ports(text, source, ports):
    """The whole netlist, unreduced, with its .subckt line carrying these ports in this order."""
    found = statements(text, source)
    opening, _ = subcircuit(found, source)
    found[opening], _ = with_ports(found[opening], ports, source)
    return "\n".join(line for statement in found for line in statement.raw) + "\n"


def reduce_text(text, source, ports=None):
    """Merge the MOS fingers and ESD diodes that share model, nets and parameters.

    With ports, the .subckt line is written with exactly these ports in this order.
    """
    found = statements(text, source)
    opening, ending = subcircuit(found, source)
    inner = ()
    if ports is not None:
        found[opening], inner = with_ports(found[opening], ports, source)

    # sort every statement into groups or copies
    groups = {}
    counts = {}
    slots = []
    for index, statement in enumerate(found):
        words = statement.words
        closing = index > ending and [word.lower() for word in words] == [".end"]
        if not words or index in (opening, ending) or closing:
            slots.append(statement)
            continue
        if not opening < index < ending:
            raise ZapadError(f"{source}:{statement.number}: statement outside the subcircuit: {' '.join(words)}")
        letter = words[0][0].upper()
        if letter in "CR":
            check_plain(statement, letter, source)
            slots.append(statement)
            continue
        if letter != "X":
            raise ZapadError(f"{source}:{statement.number}: can't read the line: {' '.join(words)}")
        nets, model, parameters = split_instance(statement, source)
        if model in RESISTORS:
            if len(nets) != 3:
                raise ZapadError(f"{source}:{statement.number}: {model} needs three nets, found {len(nets)}")
            slots.append(statement)
            continue
        if model in DIODES:
            count = check_diode(statement, nets, model, parameters, source)
            rest = frozenset((name, written) for name, written in parameters if name.lower() != "m")
            key = (model, tuple(nets), rest)
        elif model in MOS:
            check_mos(statement, nets, model, parameters, source)
            count = 1
            key = (model, tuple(nets), frozenset(parameters))
        else:
            raise ZapadError(f"{source}:{statement.number}: unknown device model '{model}'")
        if key not in groups:
            groups[key] = [statement]
            counts[key] = count
            slots.append(key)
        else:
            groups[key].append(statement)
            counts[key] += count

    # write the first device of each group with its count
    lines = [title(found[opening].words[1], source)]
    for slot in slots:
        if isinstance(slot, Statement):
            lines += slot.raw
            continue
        members = groups[slot]
        if len(members) == 1:
            lines += members[0].raw
        else:
            words = [word for word in members[0].words if word.lower().partition("=")[:2] != ("m", "=")]
            lines.append(" ".join(words + [f"m={counts[slot]}"]))
    mos = [key for key in groups if key[0] in MOS]
    diodes = [key for key in groups if key[0] in DIODES]
    return Reduction("\n".join(lines) + "\n", sum(len(groups[key]) for key in mos), len(mos),
                     sum(counts[key] for key in diodes), len(diodes), inner)


def reduce_file(path, ports=None):
    if not path.is_file():
        raise ZapadError(f"no extracted netlist {path}; run `make extract` first")
    return reduce_text(path.read_text(), path, ports)
