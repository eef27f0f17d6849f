"""CDL view from a schematic."""

import re

from . import ZapadError

MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
RESISTORS = {"rppd", "rsil", "rhigh"}


def read_subckt(path, name):
    """Return the lines of one subcircuit, continuation lines joined."""
    if not path.is_file():
        raise ZapadError(f"schematic missing: {path}")
    lines = []
    for raw in path.read_text().splitlines():
        raw = raw.strip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif raw and not raw.startswith("*"):
            lines.append(raw)

    body, inside = [], False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
        if inside:
            body.append(line)
            if words[0].lower() == ".ends":
                return body
    raise ZapadError(f"{path}: no complete subcircuit {name}")


def to_cdl(line):
    """Turn one instance line of the schematic into CDL."""
    words = line.split()
    if words[0].startswith("."):
        return line.upper() if words[0].lower() == ".ends" else line.replace(".subckt", ".SUBCKT")
    name, rest = words[0], words[1:]
    params = [word for word in rest if "=" in word]
    nodes = [word for word in rest if "=" not in word]
    model = nodes.pop()
    if not name.lower().startswith("x"):
        raise ZapadError(f"schematic line is not a kit subcircuit call: {line}")
    if any(re.match(r"m\s*=", p, re.I) for p in params):
        raise ZapadError(f"schematic line carries m=: {line}")
    if model in MOS:
        if len(nodes) != 4:
            raise ZapadError(f"MOS needs four nodes: {line}")
        return " ".join(["M" + name[1:], *nodes, model, *params])
    if model in RESISTORS:
        if len(nodes) != 3:
            raise ZapadError(f"resistor needs three nodes: {line}")
        return " ".join(["R" + name[1:], nodes[0], nodes[1], f"$SUB={nodes[2]}", f"$[{model}]", *params])
    return " ".join([name, *nodes, model, *params])


def blocks_of(body):
    """The library's own cells that a schematic calls, in order of first use."""
    from .cells import CELLS

    called = [line.split()[-1] for line in body[1:-1] if "=" not in line.split()[-1]]
    return list(dict.fromkeys(model for model in called if model in CELLS))


def write_cdl(cell, path):
    from .cells import CELLS

    body = read_subckt(cell.schematic, cell.name)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = [f"* {cell.name}, CDL written from {cell.schematic.name} by zapadfailsafe build"]

    # Write the blocks of a row ahead of it, so that the CDL stands alone.
    for name in blocks_of(body):
        text += [to_cdl(line) for line in read_subckt(CELLS[name].schematic, name)] + [""]
    text += [to_cdl(line) for line in body]
    path.write_text("\n".join(text) + "\n")
