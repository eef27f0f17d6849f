"""Full-resolution resistance of the discharge metal."""

import os
import re
import signal
import subprocess
import time
from dataclasses import dataclass

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components

from . import BUILD, ROOT, ZapadError
from . import network as wires
from .kit import pdk_root
from .reduce import split_instance, statements, value

KPEX = ROOT / ".venv" / "bin" / "kpex"
GDS = BUILD / "gds"
SCHEMATICS = ROOT / "cells"


@dataclass(frozen=True)
class Resistor:
    name: str
    a: str
    b: str
    ohms: float


@dataclass(frozen=True)
class Instance:
    name: str
    model: str
    terminals: tuple        # nodes in the model's port order


@dataclass
class Network:
    cell: str
    ports: tuple            # as written on the .SUBCKT line
    resistors: list
    instances: list
    source: str


def extract(cell_name, folder, timeout=None, gds=None, schematic=None):
    """Run klayout-pex in resistance-only mode on build/gds/CELL.gds, or the layout and schematic
    given, and return the netlist path."""
    gds = gds or GDS / f"{cell_name}.gds"
    schematic = schematic or SCHEMATICS / f"{cell_name}.spice"
    if not KPEX.is_file() or not os.access(KPEX, os.X_OK):
        raise ZapadError(f"klayout-pex not found at {KPEX}; run `make setup`")
    for path, hint in ((gds, "run `make build` first"), (schematic, "no schematic of the cell")):
        if not path.is_file():
            raise ZapadError(f"{path} is missing; {hint}")
    environment = os.environ | {"PDK_ROOT": str(pdk_root().parent), "PDK": "ihp-sg13g2"}

    # remove the last netlist, so that a failed run can't leave it to be read as new
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{cell_name}.spice"
    log = folder / f"{cell_name}.log"
    netlist.unlink(missing_ok=True)

    # run klayout-pex
    command = [str(KPEX), "extract", "--pdk", "ihp-sg13g2", "--2.5D", "--gds", str(gds),
               "--schematic", str(schematic), "--cell", cell_name, "--out-dir", str(folder / cell_name),
               "--out-netlist", str(netlist), "--threads", "1", "--mode", "R"]
    start = time.monotonic()
    print(f"fullres {cell_name}: klayout-pex started, log in {log}", flush=True)
    with log.open("w") as output:
        process = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=output,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            status = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            # Stop the whole session, as kpex runs KLayout's LVS as a child that would outlive it.
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            netlist.unlink(missing_ok=True)
            raise ZapadError(f"fullres {cell_name}: klayout-pex stopped after {timeout} s; see {log}") from None
    elapsed = time.monotonic() - start

    # check the exit and the netlist
    if status != 0:
        netlist.unlink(missing_ok=True)
        raise ZapadError(f"fullres {cell_name}: klayout-pex exited with {status} after "
                         f"{elapsed:.0f} s; see {log}")
    if not netlist.is_file() or netlist.stat().st_size == 0:
        netlist.unlink(missing_ok=True)
        raise ZapadError(f"fullres {cell_name}: klayout-pex wrote no netlist {netlist}; see {log}")
    print(f"fullres {cell_name}: done in {elapsed:.0f} s, wrote {netlist}", flush=True)
    return netlist


def read_statement(statement, source, network):
    where = f"{source}:{statement.number}"
    words = statement.words
    letter = words[0][0].upper()

    # read a resistor: name, two nodes, ohms
    if letter == "R":
        if len(words) != 4:
            raise ZapadError(f"{where}: can't read the resistor line: {' '.join(words)}")
        try:
            ohms = value(words[3])
        except ValueError:
            raise ZapadError(f"{where}: can't read the value '{words[3]}'") from None
        if not ohms > 0:
            raise ZapadError(f"{where}: resistor {words[0]} of {words[3]} Ohm; a resistance must be above 0")
        network.resistors.append(Resistor(words[0], words[1], words[2], ohms))
        return

    # read a device instance: name, nodes, model, parameters
    if letter == "X":
        nodes, model, _ = split_instance(statement, source)
        if not nodes:
            raise ZapadError(f"{where}: instance {words[0]} of {model} without nodes")
        network.instances.append(Instance(words[0], model, tuple(nodes)))
        return
    raise ZapadError(f"{where}: can't read the line: {' '.join(words)}")


def read_network(path):
    """Resistors and device instances of a klayout-pex resistance-only netlist."""
    if not path.is_file():
        raise ZapadError(f"no full-resolution netlist {path}; run fullres.extract first")
    network = Network("", (), [], [], str(path))
    state = "before"
    for statement in statements(path.read_text(), path):
        words = statement.words
        if not words:
            continue
        keyword = words[0].lower()
        where = f"{path}:{statement.number}"
        if keyword == ".subckt" and state == "before":
            if len(words) < 3:
                raise ZapadError(f"{where}: .SUBCKT without a name or ports")
            network.cell, network.ports = words[1], tuple(words[2:])
            state = "inside"
        elif keyword == ".ends" and state == "inside":
            state = "after"
        elif keyword == ".end" and state == "after":
            state = "end"
        elif state == "inside":
            read_statement(statement, path, network)
        else:
            raise ZapadError(f"{where}: can't read the line outside the one subcircuit: {' '.join(words)}")
    if state not in ("after", "end"):
        raise ZapadError(f"{path}: expected one .SUBCKT with its .ENDS")
    return network


def port_node(network, port):
    """The node of a port: the net name as the .SUBCKT line writes it.

    On a net with pins, klayout-pex joins the pins at this node. On a labelled net without a pin,
    such as GATE and RC of clamp_vdd, it is only the node that holds the terminals with no resistive
    layer, not a place in the layout. SPICE names carry no case, so VDD_ESD finds vdd_esd.
    """
    found = [written for written in network.ports if written.lower() == port.lower()]
    if len(found) != 1:
        raise ZapadError(f"{network.source}: port {port} is not on the .SUBCKT line "
                         f"({' '.join(network.ports)})")
    return found[0]


def point_to_point(network, port, model, terminal, where=None):
    """Ohms from the port to terminal number `terminal` of every instance of `model`, all of them shorted.

    `where` is an optional predicate on the Instance that picks the instances.
    """
    node = port_node(network, port)

    # collect the terminal nodes
    instances = [instance for instance in network.instances
                 if instance.model == model and (where is None or where(instance))]
    if not instances:
        raise ZapadError(f"{network.source}: no instance of {model} found")
    for instance in instances:
        if not 0 <= terminal < len(instance.terminals):
            raise ZapadError(f"{network.source}: {instance.name} ({model}) has no terminal {terminal}; "
                             f"it has {len(instance.terminals)}")
    targets = {instance.terminals[terminal] for instance in instances}

    # Refuse a terminal on the port node rather than answer 0 Ohm. klayout-pex puts a terminal there
    # when no resistive layer lies under it, such as a bulk on a well or the substrate.
    on_port = [instance.name for instance in instances if instance.terminals[terminal] == node]
    if on_port:
        raise ZapadError(f"{network.source}: terminal {terminal} of {', '.join(on_port)} ({model}) sits on the "
                         f"port node {node} itself, with no resistance extracted to it")

    # number the nodes and check that the port and every terminal are on the network
    names = sorted({resistor.a for resistor in network.resistors} | {resistor.b for resistor in network.resistors})
    index = {name: number for number, name in enumerate(names)}
    if node not in index:
        raise ZapadError(f"{network.source}: port {port} (node {node}) is on no resistor")
    a = np.array([index[resistor.a] for resistor in network.resistors])
    b = np.array([index[resistor.b] for resistor in network.resistors])
    size = len(names)
    _, labels = connected_components(coo_matrix((np.ones(len(a)), (a, b)), shape=(size, size)), directed=False)
    unreached = [instance.name for instance in instances if instance.terminals[terminal] not in index
                 or labels[index[instance.terminals[terminal]]] != labels[index[node]]]
    if unreached:
        raise ZapadError(f"{network.source}: terminal {terminal} of {', '.join(unreached)} ({model}) is not "
                         f"connected to port {port} through resistors")

    # solve with the terminals joined
    resistors = [wires.Resistor(resistor.a, resistor.b, resistor.ohms, 0.0, resistor.name)
                 for resistor in network.resistors]
    return wires.resistance(resistors, {node}, {name: 1.0 / len(targets) for name in targets}, network.source,
                            shorted=True)


def simulation_netlist(source, cell_name, target):
    """A copy of a resistance-only netlist that ngspice can run in the benches.

    The .subckt line takes the schematic's ports, so that a labelled inner net such as GIN stays
    inside. klayout-pex writes node names with '.' and '$', which ngspice reads as hierarchy and
    comments, so both become '_'. Each resistor takes the tc1 of the metal that its nodes name.
    """
    from .reduce import schematic_ports, with_schematic_ports

    text = with_schematic_ports(source.read_text(), source, schematic_ports(SCHEMATICS / f"{cell_name}.spice",
                                                                            cell_name))
    lines = []
    resistors = 0
    for statement in statements(text, source):
        words = statement.words
        if not words or words[0].startswith("*") or words[0].startswith("."):
            lines += statement.raw
            continue
        letter = words[0][0].upper()
        if letter == "R":
            # Read and check it as the point-to-point solver does.
            read_statement(statement, source, Network(cell_name, (), [], [], str(source)))
            layers = [node.rsplit(".", 1)[-1] for node in words[1:3]]
            tc1 = wires.TC1["top" if all(layer.startswith("Top") for layer in layers) else "thin"]
            lines.append(f"{clean_name(words[0])} {clean_name(words[1])} {clean_name(words[2])} {words[3]} tc1={tc1:g}")
            resistors += 1
        elif letter == "X":
            nets, model, parameters = split_instance(statement, source)
            lines.append(" ".join([clean_name(words[0])] + [clean_name(net) for net in nets] + [model]
                                  + [f"{name}={written}" for name, written in parameters]))
        else:
            raise ZapadError(f"{source}:{statement.number}: unexpected statement: {' '.join(words)}")
    if not resistors:
        raise ZapadError(f"{source}: no resistor in the netlist")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n")
    return target


def clean_name(name):
    return re.sub(r"[.$\\]", "_", name)
