# ---------------------------------------------------------------------------
# post.py  shared frame of the bench post scripts
# ---------------------------------------------------------------------------
"""Find a bench's record and print its figures as ``name = value`` lines.

A record that cannot be read, or that gives no coherent figure, prints the
reason on standard error and returns 1, so that signoff voids the run.
"""

import os
import pathlib
import sys

from dapix import coherent


def record_path(given, default_name, tool):
    """The record named on the command line, else the one in $SIGNOFF_DIR."""
    if given is not None:
        return pathlib.Path(given)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit(f"{tool}: neither a record nor SIGNOFF_DIR is given")
    return pathlib.Path(folder) / default_name


def report(tool, compute):
    """Run compute() and print what it returns, or the reason it failed."""
    try:
        figures = compute()
    except coherent.RecordError as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def record_main(tool, default_name, figures, argv=None):
    """Command line of a post whose only input is its record."""
    import argparse
    parser = argparse.ArgumentParser(prog=tool)
    parser.add_argument("record", nargs="?")
    options = parser.parse_args(argv)
    record = record_path(options.record, default_name, tool)
    return report(tool, lambda: figures(record))
