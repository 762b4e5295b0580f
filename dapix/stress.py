# ---------------------------------------------------------------------------
# stress.py  largest voltage across any MOSFET or MIM
# ---------------------------------------------------------------------------
"""Largest voltage between any two terminals of a MOSFET or a MIM.

The deck that signoff ran (run.sp in the run folder, with the files it
includes there) is flattened from its top level down to the kit's devices,
so the same code reads schematic and extracted netlists. The stress deck
saves every node, and the figure is the largest spread of terminal voltages
of one device at one time point over the settled window.
"""

import argparse
import pathlib
import re
import sys

import numpy as np

from dapix import coherent, netlist, post

MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
MIM = re.compile(r"^sky130_fd_pr__cap_mim_m[34]_[12]$")


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

def devices(subcircuits, top):
    """Every MOSFET and MIM as (instance path, kind, flat terminal nodes)."""
    found = []

    def visit(name, words, nodes):
        leaf = name.rsplit(".", 1)[-1]
        if leaf[0] == "m" or (leaf[0] == "x" and MOSFET.match(words[-1])):
            if len(nodes) != 4:
                raise coherent.RecordError(f"MOSFET {name} has {len(nodes)} terminals")
            found.append((name, "mosfet", nodes))
        elif leaf[0] == "x" and MIM.match(words[-1]):
            if len(nodes) != 2:
                raise coherent.RecordError(f"MIM {name} has {len(nodes)} terminals")
            found.append((name, "mim", nodes))

    netlist.walk(subcircuits, top, visit)
    if not any(kind == "mosfet" for _, kind, _ in found):
        raise coherent.RecordError("the netlist holds no MOSFET")
    return found


# ---------------------------------------------------------------------------
# ngspice binary raw file
# ---------------------------------------------------------------------------

def read_raw(path):
    """Time and node voltages of a real, binary ngspice raw file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise coherent.RecordError(f"{path}: no such record")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise coherent.RecordError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    for number, line in enumerate(header):
        if line.startswith("\t"):
            parts = line.split()
            if len(parts) < 3:
                raise coherent.RecordError(f"{path}:{number + 1}: garbled variable line")
            names.append(parts[1].lower())
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise coherent.RecordError(f"{path}: no variable or point count") from None
    if fields.get("Flags", "").split() != ["real"]:
        raise coherent.RecordError(f"{path}: flags {fields.get('Flags')!r}, real expected")
    if len(names) != count or count < 2 or names[0] != "time":
        raise coherent.RecordError(f"{path}: {len(names)} variables listed, {count} stated")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise coherent.RecordError(f"{path}: {len(body)} bytes, {8 * count * points} expected")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise coherent.RecordError(f"{path}: non-finite value")
    time = values[:, 0]
    if np.any(np.diff(time) < 0):
        raise coherent.RecordError(f"{path}: time runs backwards")
    voltages = {}
    for column, name in enumerate(names[1:], start=1):
        match = re.fullmatch(r"v\((.+)\)", name)
        if match:
            voltages[match.group(1)] = values[:, column]
    return time, voltages


# ---------------------------------------------------------------------------
# Figure
# ---------------------------------------------------------------------------

def worst_device(found, time, voltages, start):
    """(volts, instance, kind, terminals) of the most stressed device."""
    inside = time >= start
    if inside.sum() < 2:
        raise coherent.RecordError(f"fewer than two points after {start:g} s")
    zero = np.zeros(int(inside.sum()))
    worst = None
    for name, kind, nodes in found:
        waves = []
        for node in nodes:
            if node in netlist.GROUND:
                waves.append(zero)
            elif node in voltages:
                waves.append(voltages[node][inside])
            else:
                raise coherent.RecordError(f"{name}: node {node} is not in the record")
        stack = np.vstack(waves)
        spread = stack.max(axis=0) - stack.min(axis=0)
        index = int(np.argmax(spread))
        high = int(np.argmax(stack[:, index]))
        low = int(np.argmin(stack[:, index]))
        candidate = (float(spread[index]), name, kind, (nodes[high], nodes[low]))
        if worst is None or candidate[0] > worst[0]:
            worst = candidate
    return worst


def figures(folder, start):
    folder = pathlib.Path(folder)
    subcircuits, top = netlist.parse(netlist.logical_lines(folder / "run.sp"))
    found = devices(subcircuits, top)
    time, voltages = read_raw(folder / "stress.raw")
    volts, name, kind, (high, low) = worst_device(found, time, voltages, start)
    print(f"stress: worst {kind} {name}, {high} against {low}, of {len(found)} devices")
    return {"max_terminal_v": volts}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="stress")
    parser.add_argument("--folder")
    parser.add_argument("--start", type=float, required=True)
    options = parser.parse_args(argv)
    folder = options.folder
    if folder is None:
        folder = post.record_path(None, ".", "stress")
    return post.report("stress", lambda: figures(folder, options.start))


if __name__ == "__main__":
    sys.exit(main())
