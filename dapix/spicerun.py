# ---------------------------------------------------------------------------
# spicerun.py  block decks composed and run for a command bench
# ---------------------------------------------------------------------------
"""Compose a block deck around the cells that signoff gives, and run it.

A command bench gets the corner's models in $SIGNOFF_HEADER and the listed
cells, schematic or extracted, in $SIGNOFF_NETLIST. The bench's own deck
includes the circuit files as the plain decks do, so here every relative
include is written out in place and the deck's own copy of each listed cell
is dropped, leaving the one from the netlist.
"""

import pathlib
import re
import subprocess

from dapix import coherent

INCLUDE = re.compile(r"^\s*\.include\s+['\"]?([^'\"\s]+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)

# Lines of an ngspice log that void a run
FAILURES = re.compile(
    r"^(error|.*\berror:|.*timestep too small|.*simulation\(s\) aborted|.*no such vector)",
    re.IGNORECASE)

SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
"""


def cell_names(netlist):
    """Names of the subcircuits that a cell netlist defines, lower case."""
    path = pathlib.Path(netlist)
    if not path.is_file():
        raise coherent.RecordError(f"{path}: no cell netlist")
    names = {match.group(1).lower() for match in map(SUBCKT.match, path.read_text().splitlines())
             if match}
    if not names:
        raise coherent.RecordError(f"{path}: defines no subcircuit")
    return names


def inline(path, seen=()):
    """The lines of a deck with every relative include that exists written out."""
    path = pathlib.Path(path)
    if path.resolve() in seen:
        raise coherent.RecordError(f"{path}: included twice")
    seen = seen + (path.resolve(),)
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match and not pathlib.Path(match.group(1)).is_absolute():
            target = path.parent / match.group(1)
            if target.is_file():
                lines.append(f"* ---- {match.group(1)}")
                lines.extend(inline(target, seen))
                continue
        lines.append(line)
    return lines


def drop_cells(lines, cells):
    """The lines without the subcircuits named in cells."""
    kept = []
    dropping = None
    for line in lines:
        if dropping is None:
            match = SUBCKT.match(line)
            if match and match.group(1).lower() in cells:
                dropping = match.group(1).lower()
                continue
            if dropping is None:
                kept.append(line)
        elif ENDS.match(line):
            dropping = None
    if dropping is not None:
        raise coherent.RecordError(f"subcircuit {dropping} has no .ends")
    return kept


def compose(deck, header, netlist, folder, params):
    """Write run.sp, params.spice and .spiceinit into folder; return run.sp."""
    deck = pathlib.Path(deck)
    header = pathlib.Path(header)
    if not header.is_file():
        raise coherent.RecordError(f"{header}: no model header")
    cells = cell_names(netlist)
    lines = inline(deck)
    title, body = lines[0], drop_cells(lines[1:], cells)

    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "params.spice").write_text(
        "".join(f".param {name} = {value!r}\n" for name, value in params.items()))
    text = [title, f".include {header.resolve()}", f".include {pathlib.Path(netlist).resolve()}"]
    (folder / "run.sp").write_text("\n".join(text + body) + "\n")
    return folder / "run.sp"


def run(deck, folder):
    """Run ngspice on deck in folder; raise RecordError on any failure."""
    folder = pathlib.Path(folder)
    log = folder / "run.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", str(pathlib.Path(deck).name)], cwd=folder,
                                stdout=stream, stderr=subprocess.STDOUT, check=False)
    text = log.read_text()
    bad = [line for line in text.splitlines() if FAILURES.match(line.strip())]
    if result.returncode != 0 or bad:
        reason = bad[0] if bad else f"exit status {result.returncode}"
        raise coherent.RecordError(f"{log}: {reason}")
    return text
