# ==============================================================================
# wire_loads.py -- wire loads of the drawn blocks for schematic runs
# ==============================================================================
"""Usage:
    wire_loads.py extract EXTRACTED OUT   wire loads from Magic's netlists
    wire_loads.py splice WIRES OUT        schematics with their wire loads
"""
from collections import defaultdict
from pathlib import Path
import re
import sys

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from riolt.netlist import logical_lines  # noqa: E402

DESIGN = ROOT / "design"

# Smaller couplings are added to each net's load to ground.
LEAST_COUPLING = 1.0e-15
LEAST_LOAD = 0.05e-15
GROUND = "VSS"


class WireError(Exception):
    """A netlist whose wire loads cannot be placed on the schematic."""


def nodes_of(words):
    """Nodes of one element line: every word before the model or the first
    parameter, past the element's name."""
    name = words[0].lower()
    if name.startswith("x"):
        tokens = words[1:]
        cut = next((i for i, word in enumerate(tokens) if "=" in word or word.startswith("$")), len(tokens))
        return tokens[:cut][:-1]
    if name[0] in "crlvi":
        return words[1:3]
    raise WireError(f"element {words[0]} is of a kind that this script does not read")


def schematic(cell, design=DESIGN):
    """Net names, as spelled, by upper-case name, and device names of the
    block's subcircuit."""
    path = design / f"{cell}.spice"
    inside, nets, names = False, {}, set()
    for line in logical_lines(path.read_text()):
        words = line.split()
        card = words[0].lower()
        if card == ".subckt" and words[1].lower() == cell:
            inside = True
            nets.update({port.upper(): port for port in words[2:] if "=" not in port})
        elif card == ".ends":
            inside = False
        elif inside and not card.startswith("."):
            names.add(words[0].upper())
            for node in nodes_of(words):
                nets.setdefault(node.upper(), node)
    if not nets:
        raise WireError(f"{path}: no subcircuit {cell}")
    return nets, names


# ------------------------------------------------------------------------------
# Wire loads from an extracted netlist
# ------------------------------------------------------------------------------
def extracted_loads(path):
    """Wire capacitance between each pair of nets, by upper-case names, and
    the nets that reach a device."""
    loads, wired = defaultdict(float), set()
    for line in logical_lines(path.read_text()):
        words = line.split()
        card = words[0].lower()
        if card.startswith(".") or card.startswith("rfloat"):
            continue
        if card.startswith("c"):
            first, second = sorted(node.upper() for node in words[1:3])
            loads[(first, second)] += float(words[3])
        else:
            wired.update(node.upper() for node in nodes_of(words))
    return loads, wired


def wire_loads(cell, path, design=DESIGN):
    nets, names = schematic(cell, design)
    loads, wired = extracted_loads(path)
    kept = defaultdict(float)
    for (first, second), value in loads.items():
        known = [net for net in (first, second) if net in nets]
        for net in (first, second):
            if net not in nets and net in wired:
                raise WireError(f"{path}: net {net} reaches a device but is not in the schematic of {cell}")
        if len(known) == 1:
            # metal that no device reaches: a load to ground on the other net
            if known[0] != GROUND:
                kept[(known[0], GROUND)] += value
        elif len(known) == 2 and GROUND in known:
            kept[(first if second == GROUND else second, GROUND)] += value
        elif len(known) == 2 and value >= LEAST_COUPLING:
            kept[(first, second)] += value
        elif len(known) == 2:
            kept[(first, GROUND)] += value
            kept[(second, GROUND)] += value

    lines = []
    grounds = sorted((pair for pair in kept if pair[1] == GROUND), key=lambda pair: (-kept[pair], pair))
    couplings = sorted((pair for pair in kept if pair[1] != GROUND), key=lambda pair: (-kept[pair], pair))
    for group in (grounds, couplings):
        for first, second in group:
            if kept[(first, second)] < LEAST_LOAD:
                continue
            name = "XW" + first + ("" if second == GROUND else second)
            if name in names:
                raise WireError(f"{cell}: {name} is already a device of the schematic")
            names.add(name)
            lines.append(f"{name:<10} {nets[first]:<5} {nets[second]:<5} cparasitic  c={kept[(first, second)] * 1e15:.1f}f")
        lines.append("")
    return lines


def extract(extracted, out, design=DESIGN):
    out.mkdir(parents=True, exist_ok=True)
    paths = sorted(extracted.glob("*.spice"))
    if not paths:
        raise WireError(f"{extracted}: no extracted netlist")
    for path in paths:
        cell = path.stem
        body = "\n".join(wire_loads(cell, path, design)).rstrip()
        rule = "* " + "=" * 78
        (out / f"{cell}.spice").write_text(
            f"{rule}\n* {cell}.spice -- wire loads of the drawn {cell}\n{rule}\n"
            f"* Generated by layout/wire_loads.py from Magic's capacitance extraction\n"
            f"* of build/gds/{cell}.gds. Couplings under 1 fF are added to each net's load\n"
            f"* to ground. make wires writes it again under build/wires.\n\n{body}\n")
        print(f"wrote {out / f'{cell}.spice'}")


# ------------------------------------------------------------------------------
# Schematics with their wire loads
# ------------------------------------------------------------------------------
def splice(wires, out, design=DESIGN):
    out.mkdir(parents=True, exist_ok=True)
    paths = sorted(wires.glob("*.spice"))
    if not paths:
        raise WireError(f"{wires}: no wire loads")
    for path in paths:
        cell = path.stem
        nets, names = schematic(cell, design)
        loads = logical_lines(path.read_text())
        for line in loads:
            words = line.split()
            unknown = [node for node in nodes_of(words) if node.upper() not in nets]
            if unknown:
                raise WireError(f"{path}: {words[0]} names nets {', '.join(unknown)} that the schematic lacks")
            if words[0].upper() in names:
                raise WireError(f"{path}: {words[0]} is already a device of the schematic")
        text = (design / f"{cell}.spice").read_text()
        end = re.search(rf"^\.ends\s+{cell}\b.*$", text, re.M | re.I)
        if end is None:
            raise WireError(f"design/{cell}.spice: no .ends {cell}")
        spliced = (f"* Generated by layout/wire_loads.py: design/{cell}.spice with the wire loads\n"
                   f"* of {path}.\n" + text[:end.start()] + "\n".join(loads) + "\n" + text[end.start():])
        (out / f"{cell}.spice").write_text(spliced)
        print(f"wrote {out / f'{cell}.spice'}")


def main(argv):
    commands = {"extract": extract, "splice": splice}
    if len(argv) != 3 or argv[0] not in commands:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        commands[argv[0]](Path(argv[1]), Path(argv[2]))
    except (WireError, OSError, ValueError) as error:
        print(f"wire_loads: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
