# ---------------------------------------------------------------------------
# crossings.py  crossing runs of the specification's ranges
# ---------------------------------------------------------------------------
"""Run each block's shortest bench at the crossings, and write the record.

``python3 -m dapix.crossings run`` runs every case below through
``signoff sim``, each in its own folder under build/crossings, and keeps
what each run printed. ``python3 -m dapix.crossings report FILE`` turns
those logs into the generated record doc/crossings.rst.
"""

import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys
import tomllib

CONFIG = "signoff/crossings/dapix_crossings.toml"
OUT = pathlib.Path("build/crossings")

# Blocks and their shortest benches
BENCHES = {
    "startup": "bias",
    "bias_loop": "bias",
    "core": "lo_core",
    "path": "mixer, tank, driver",
    "stress": "every block",
    "model": "every block, through the error and noise model",
}

# Corners of the crossing configuration, in the order of the record
CROSSINGS = [
    "tt_cold_lv", "tt_hot_hv", "ss_cold_hv", "ff_hot_lv", "ff_cold_hv",
    "ss_rlow_cold_lv", "ss_rlow_cold_hv", "ss_rlow_hot_lv", "ss_rlow_hot_hv",
    "ff_rhigh_cold_lv", "ff_rhigh_cold_hv", "ff_rhigh_hot_lv", "ff_rhigh_hot_hv",
]

# Stimulus variants at the sign-off corners. 50 ps from 0 to 100 % is 40 ps
# from 10 to 90 %.
SIGNOFF_CORNERS = ["tt", "ss_cold", "ff_hot"]
VARIANTS = [
    ("core", "losine=1"),
    ("core", "tedge=50p"),
    ("path", "losine=1"),
    ("path", "edge=50p"),
    ("startup", "tramp=10n"),
    ("startup", "tramp=1m"),
]


def cases():
    """(bench, corner, variant) of every crossing run."""
    result = [(bench, corner, "") for corner in CROSSINGS for bench in BENCHES]
    result += [(bench, corner, variant)
               for bench, variant in VARIANTS for corner in SIGNOFF_CORNERS]
    return result


def case_name(bench, corner, variant):
    tag = re.sub(r"[^a-z0-9]+", "_", variant.lower()).strip("_")
    return "_".join(part for part in (bench, corner, tag) if part)


def command(bench, corner, variant):
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner,
             "--out", str(OUT / case_name(bench, corner, variant))]
    if variant:
        words += ["--at", variant]
    return words


def finished(case):
    """True where the case's log holds a whole run."""
    log = OUT / "logs" / f"{case_name(*case)}.log"
    return log.is_file() and log.read_text().rstrip().splitlines()[-1].startswith("exit ")


def run_one(case):
    bench, corner, variant = case
    log = OUT / "logs" / f"{case_name(*case)}.log"
    words = command(*case)
    completed = subprocess.run(words, capture_output=True, text=True)
    log.write_text(" ".join(words) + "\n" + completed.stdout + completed.stderr
                   + f"exit {completed.returncode}\n")
    return case, completed.returncode


# ---------------------------------------------------------------------------
# Reading the logs
# ---------------------------------------------------------------------------

FIGURES = re.compile(r"^(\w+) (\S+)(?: [^:]*)?: (.+)$")
ROW = re.compile(r"^row (\w+), (met|missed)[^:]*: (\S+)")


def read_log(path):
    """Command, figures, rows and exit status of one crossing run's log."""
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines or not lines[-1].startswith("exit "):
        raise ValueError(f"{path}: the run did not finish")
    figures = {}
    rows = {}
    for line in lines[1:-1]:
        row = ROW.match(line)
        if row:
            rows[row.group(1)] = (row.group(2), row.group(3))
            continue
        match = FIGURES.match(line)
        if match and "=" in match.group(3) and not line.startswith("row "):
            for pair in match.group(3).split(", "):
                name, _, value = pair.partition("=")
                figures[name.strip()] = value.strip()
    return {"command": lines[0], "figures": figures, "rows": rows,
            "status": int(lines[-1].split()[1])}


def rows(paths=("signoff/dapix.limits.toml", "signoff/dapix.toml")):
    """{row name: (bench figure, corners or None)} of the sign-off rows."""
    result = {}
    for path in paths:
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                result[spec["name"]] = (spec["figure"].split(".", 1)[1], spec.get("corners"))
    return result


def outside_corners(row, label):
    """True where the row is stated at other corners than this case's."""
    corners = rows().get(row, (None, None))[1]
    return corners is not None and label.split()[0] not in corners


def table(title, columns, records):
    """An RST list-table with one line per case."""
    figure_of = {row: figure for row, (figure, _) in rows().items()}
    out = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    out.append("   * - Case")
    out += [f"     - {column}" for column in columns]
    for label, record in records:
        out.append(f"   * - {label}")
        for column in columns:
            if record is None:
                value = "no record"
            else:
                value = record["figures"].get(column, "none")
                missed = [row for row, (state, _) in record["rows"].items()
                          if state == "missed" and figure_of.get(row) == column
                          and not outside_corners(row, label)]
                if missed:
                    value += " (missed " + ", ".join(missed) + ")"
            out.append(f"     - {value}")
    return out


def report(path):
    lines = [
        ".. " + "-" * 75,
        ".. crossings.rst  crossing runs, generated by dapix.crossings",
        ".. " + "-" * 75,
        "",
        "=======================",
        "DAPIX crossing runs",
        "=======================",
        "",
        "This file is generated by ``make crossings`` (``python3 -m dapix.crossings",
        "run`` then ``report``) from the logs in build/crossings/logs. Each case is one",
        "``signoff sim`` run of the configuration " + f"``{CONFIG}``,",
        "whose corners add the crossings of the specification's ranges to the three",
        "sign-off corners, and whose cells are those of signoff/dapix.toml (the",
        "extracted LO core once it is drawn). A figure that misses a row of that",
        "configuration is marked with the row's name. The exact command of each case",
        "is listed in section 3.",
        "",
    ]
    missed = []
    commands = []
    section = 1
    lines += ["1 Corners", "=========", ""]
    for bench, block in BENCHES.items():
        records = []
        for corner in CROSSINGS:
            record = _load(bench, corner, "")
            records.append((corner, record))
            commands.append((case_name(bench, corner, ""), record))
        lines += _bench_section(f"1.{section}", bench, block, records, missed)
        section += 1
    lines += ["2 Stimulus variants", "===================", ""]
    section = 1
    for bench in dict.fromkeys(bench for bench, _ in VARIANTS):
        records = []
        for variant in [v for b, v in VARIANTS if b == bench]:
            for corner in SIGNOFF_CORNERS:
                record = _load(bench, corner, variant)
                records.append((f"{corner} {variant}", record))
                commands.append((case_name(bench, corner, variant), record))
        lines += _bench_section(f"2.{section}", bench, BENCHES[bench], records, missed)
        section += 1
    lines += ["3 Commands", "==========", "",
              "Every case ran as the command below, from the project's root.", "",
              ".. code-block:: text", ""]
    for name, record in commands:
        lines.append(f"   {name:34s} " + (record["command"] if record else "not run"))
    lines += ["", "4 Misses", "========", ""]
    if missed:
        lines.append("The cases below miss a row of signoff/dapix.toml.")
        lines.append("")
        lines += [f"- {entry}" for entry in missed]
    else:
        lines.append("No case misses a row of signoff/dapix.toml.")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
    return missed


def _load(bench, corner, variant):
    path = OUT / "logs" / f"{case_name(bench, corner, variant)}.log"
    if not path.is_file():
        return None
    return read_log(path)


def _bench_section(number, bench, block, records, missed):
    columns = []
    for _, record in records:
        if record:
            columns += [name for name in record["figures"] if name not in columns]
    title = f"{number} {bench} ({block})"
    out = [title, "-" * len(title), ""]
    out.append(f"The {bench} bench at each case gives the figures below.")
    out.append("")
    out += table(bench, columns or ["figures"], records)
    out.append("")
    for label, record in records:
        if record is None:
            missed.append(f"{bench} at {label}: no record")
            continue
        if not record["figures"]:
            missed.append(f"{bench} at {label}: the run printed no figure (exit {record['status']})")
        for row, (state, shown) in record["rows"].items():
            if state != "missed":
                continue
            ramp = re.search(r"tramp=(\S+)", label)
            if row == "bias_startup" and ramp:
                after = float(shown) - _seconds(ramp.group(1)) * 1e6
                when = (f"{after:.3g} us after the ramp's end" if after >= 0
                        else f"{-after:.3g} us before the ramp's end")
                out.append(f"At {label} the settling time counts from the start of the ramp, "
                           f"and the bias is within the band {when}. The row's limit holds "
                           "for the 1 us ramp alone.")
                out.append("")
                continue
            if outside_corners(row, label):
                out.append(f"At {label} the figure of {row} is {shown}. The specification states "
                           f"that row at {', '.join(rows()[row][1])} alone, so it is not a miss here.")
                out.append("")
                continue
            missed.append(f"{bench} at {label}: {row} {shown}")
    return out


def _seconds(text):
    """A SPICE time such as 10n or 1m in seconds."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)s?", text.strip().lower())
    if not match:
        raise ValueError(f"not a time: {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crossings")
    parser.add_argument("action", choices=["run", "report"])
    parser.add_argument("target", nargs="?", default="doc/crossings.rst")
    parser.add_argument("-j", "--jobs", type=int, default=6)
    parser.add_argument("--again", action="store_true", help="rerun cases that have a log")
    options = parser.parse_args(argv)
    if options.action == "run":
        (OUT / "logs").mkdir(parents=True, exist_ok=True)
        todo = [case for case in cases() if options.again or not finished(case)]
        failed = 0
        with concurrent.futures.ThreadPoolExecutor(options.jobs) as pool:
            for case, status in pool.map(run_one, todo):
                print(f"{case_name(*case)}: exit {status}", flush=True)
                failed += status != 0
        print(f"{len(todo)} crossing runs, {failed} with a non-zero exit")
        return 0
    missed = report(options.target)
    print(f"{options.target}: {len(missed)} misses")
    return 0


if __name__ == "__main__":
    sys.exit(main())
