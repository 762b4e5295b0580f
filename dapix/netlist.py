# ---------------------------------------------------------------------------
# netlist.py  SPICE netlist reading and flattening
# ---------------------------------------------------------------------------
"""Read the decks and cell netlists that signoff leaves in a run folder.

Names are folded to lower case, as ngspice does. A flattened node inside a
subcircuit instance is named as ngspice names it (xdut.xlo.tail), so the
same code reads schematic and extracted netlists.
"""

import pathlib
import re

from dapix import coherent

GROUND = {"0", "gnd"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9}


def logical_lines(path, seen=None):
    """Lines of a SPICE file with continuations joined and comments dropped.

    Relative includes are followed from the including file's folder. An
    absolute include is the kit's model library and is not read.
    """
    path = pathlib.Path(path)
    seen = set() if seen is None else seen
    if not path.is_file():
        raise coherent.RecordError(f"{path}: no such netlist")
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    lines = []
    for raw in path.read_text().splitlines():
        text = re.split(r"\s[$;]", " " + raw, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise coherent.RecordError(f"{path}: continuation with nothing before it")
            lines[-1] += " " + text[1:].strip()
            continue
        lines.append(text)
    result = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".include":
            target = words[1].strip("'\"")
            if not pathlib.Path(target).is_absolute():
                result.extend(logical_lines(path.parent / target, seen))
            continue
        result.append(line)
    return result


def parse(lines):
    """Subcircuits as {name: (ports, elements)} and the top-level elements."""
    subcircuits = {}
    top = []
    current = None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
            continue
        if words[0] == ".ends":
            if current is None:
                raise coherent.RecordError(".ends with no .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
            continue
        if words[0].startswith("."):
            continue
        (top if current is None else current[2]).append(words)
    if current is not None:
        raise coherent.RecordError(f"subcircuit {current[0]} has no .ends")
    return subcircuits, top


def walk(subcircuits, elements, visit, path="", mapping=None):
    """Call visit(name, words, nodes) for every leaf element, flattened.

    A subcircuit instance is entered where the netlist defines it. Any other
    X instance must be a kit device (sky130_fd_pr__...), and reaches visit
    with its model as words[-1] of the positional words.
    """
    mapping = {} if mapping is None else mapping

    def flat(node):
        return mapping.get(node, node if node in GROUND else f"{path}{node}")

    for words in elements:
        name = words[0]
        positional = [word for word in words[1:] if "=" not in word]
        if name[0] == "x":
            if len(positional) < 2:
                raise coherent.RecordError(f"instance {path}{name} has no model or subcircuit")
            model, nodes = positional[-1], positional[:-1]
            if model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(nodes):
                    raise coherent.RecordError(
                        f"{path}{name}: {len(nodes)} nodes for {model} with {len(ports)} ports")
                walk(subcircuits, body, visit, f"{path}{name}.",
                     dict(zip(ports, [flat(node) for node in nodes])))
                continue
            if not model.startswith("sky130_fd_pr__"):
                raise coherent.RecordError(f"{path}{name}: subcircuit {model} is not defined")
            visit(path + name, positional, [flat(node) for node in nodes])
        elif name[0] in "mcrld":
            count = 4 if name[0] == "m" else 2
            visit(path + name, positional, [flat(node) for node in positional[:count]])


def value(text):
    """A SPICE number such as 4f, 1.2e-15 or 0.5fF."""
    match = re.fullmatch(r"([0-9.]+(?:e[+-]?[0-9]+)?)(meg|[fpnumkg])?f?", text.lower())
    if not match:
        raise coherent.RecordError(f"not a plain number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def capacitance(subcircuits, cell, nets):
    """Sum of the plain capacitors on each named net of one cell, in farads.

    The cell is flattened, so capacitors inside its subcircuits count on the
    net that their port reaches. Kit devices (MIMs, transistors) are not
    capacitors here.
    """
    if cell not in subcircuits:
        raise coherent.RecordError(f"no subcircuit {cell}")
    ports, body = subcircuits[cell]
    totals = {net: 0.0 for net in nets}
    present = set(ports)

    def visit(name, words, nodes):
        present.update(nodes)
        if name.rsplit(".", 1)[-1][0] != "c":
            return
        if len(words) < 3:
            raise coherent.RecordError(f"capacitor {name} has no value")
        for node in nodes:
            if node in totals:
                totals[node] += value(words[2])

    walk(subcircuits, body, visit, "", {port: port for port in ports})
    missing = [net for net in nets if net not in present]
    if missing:
        raise coherent.RecordError(f"{cell} has no net {', '.join(missing)}")
    return totals
