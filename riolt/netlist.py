# ==============================================================================
# netlist.py -- hierarchical walk of the SPICE netlist
# ==============================================================================
from dataclasses import dataclass, field
from pathlib import Path
import re


class NetlistError(Exception):
    """A netlist that cannot be walked."""


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)


@dataclass
class Device:
    path: str
    model: str
    nodes: list
    params: dict


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse(texts):
    """Subcircuits of one or more netlist texts, by lower-case name."""
    circuits = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            card = words[0].lower()
            if card == ".subckt":
                ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
                current = Subcircuit(words[1].lower(), [port.lower() for port in ports])
                circuits[current.name] = current
            elif card == ".ends":
                current = None
            elif current is not None and card.startswith("x"):
                current.instances.append(words)
    return circuits


def split_instance(words):
    tokens = [word for word in words[1:]]
    first_param = next((i for i, word in enumerate(tokens) if "=" in word), len(tokens))
    positional = tokens[:first_param]
    params = {}
    for word in tokens[first_param:]:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key.lower()] = value
    if len(positional) < 1:
        raise NetlistError(f"instance {words[0]} names no subcircuit")
    return words[0].lower(), [node.lower() for node in positional[:-1]], positional[-1].lower(), params


def devices(circuits, top, prefix, nets, leaves):
    """Every instance of a leaf model under instance prefix of top, whose
    ports connect to nets, with hierarchical node names.

    Node names follow ngspice: a port takes the net of the level above, an
    inner net of instance x1 is x1.net, and 0 is ground at every level.
    """
    if top not in circuits:
        raise NetlistError(f"no subcircuit {top}")
    found = []

    def walk(name, path, mapping):
        circuit = circuits[name]
        for words in circuit.instances:
            instance, nodes, model, params = split_instance(words)
            here = f"{path}.{instance}" if path else instance
            names = [mapping.get(node, node if node == "0" else f"{path}.{node}" if path else node) for node in nodes]
            if model in leaves:
                found.append(Device(here, model, names, params))
            elif model in circuits:
                child = circuits[model]
                if len(child.ports) != len(names):
                    raise NetlistError(f"{here}: {len(names)} nodes for {len(child.ports)} ports of {model}")
                walk(model, here, dict(zip(child.ports, names)))

    ports = circuits[top].ports
    if len(ports) != len(nets):
        raise NetlistError(f"{len(nets)} nets for {len(ports)} ports of {top}")
    walk(top, prefix, dict(zip(ports, [net.lower() for net in nets])))
    return found


def read_files(paths):
    return parse([Path(path).read_text() for path in paths])
