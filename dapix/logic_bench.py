# ---------------------------------------------------------------------------
# logic_bench.py  trim logic bench: RTL and gate netlist in Icarus
# ---------------------------------------------------------------------------
"""Run the trim logic's testbench over fixed-seed cases, at RTL and on the
gate netlist of the stock flow's synthesis, and print the failures.

The bench works in $SIGNOFF_DIR when signoff runs it, else in
build/logic_bench. Anything that keeps a check from running (a missing tool
or file, a compile error, a time-out, a line that cannot be read) exits
non-zero, so a bench that did not run never prints zero failures.

A part file holds one line "name value" for each of the names below. The
carrier is c = leak + D_I(CODE_I) u_I + D_Q(CODE_Q) u_Q with D(code) the sum
of the weights of the set bits less the zero. Carrier figures are in LSB.

    leak_re, leak_im              carrier with both DAC outputs at zero
    ui_re, ui_im, uq_re, uq_im    carrier of a unit DAC step (magnitude near 1)
    wi0..wi7, wq0..wq7            bit weights (nominal 2^k)
    zero_i, zero_q                DAC output zero (nominal 128)
    ai_re, ai_im, aq_re, aq_im    detection axes: detector output per LSB of carrier,
                                  one chopper state (Re(c conj(a)))
    det_offset_i, det_offset_q    detector offset at the comparator input
    cmp_offset                    comparator residual offset at its input
    noise_sigma                   rms noise of one decision at the comparator input
    seed                          noise seed, a whole number

The comparator sees twice the chopped term, so CMP is 1 when
2 Re(c conj(a)) + cmp_offset + noise > 0, and the decision error in LSB is
(|cmp_offset| + 3.5 noise_sigma) / (2 |a|).
"""

import argparse
import cmath
import math
import os
import pathlib
import random
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "trim.sv"
TESTBENCH = ROOT / "benches" / "logic" / "trim_tb.sv"
FLOW_CONFIG = ROOT / "flow" / "config.mk"

KEYS = (["leak_re", "leak_im", "ui_re", "ui_im", "uq_re", "uq_im"]
        + [f"wi{k}" for k in range(8)] + [f"wq{k}" for k in range(8)]
        + ["zero_i", "zero_q", "ai_re", "ai_im", "aq_re", "aq_im",
           "det_offset_i", "det_offset_q", "cmp_offset", "noise_sigma", "seed"])
PART_LINES = ("code_i", "code_q", "done", "trim_fail", "clocks", "residual_lsb")

COMPILE_SECONDS = 900
RUN_SECONDS = 3000
PART_SECONDS = 600
SYNTH_SECONDS = 1800

# Decision error budget: offset plus 3.5 sigma is 1/4 LSB of carrier before
# the chopper doubles it, so 1/2 LSB times the detector gain at the comparator
DECISION_ERROR_LSB = 0.25
SIGMA_SPAN = 3.5

RESULT = re.compile(r"^RESULT (\S+) (PASS|FAIL) (.*)$")
SUMMARY = re.compile(r"^SUMMARY cases=(\d+)$")


class BenchError(Exception):
    """A check that cannot run."""


# ---------------------------------------------------------------------------
# Loop parts
# ---------------------------------------------------------------------------

def dac_weights(rng, step_error=0.5, extreme=False):
    """Binary weights whose every code step lies within step_error of 1 LSB,
    and the DAC's zero within half an LSB of the mid-scale code."""
    steps = [rng.choice((-step_error, step_error)) if extreme else rng.uniform(-step_error, step_error)
             for _ in range(8)]
    errors = []
    for bit in range(8):
        errors.append(steps[bit] + sum(errors))
    weights = [2.0 ** bit + errors[bit] for bit in range(8)]
    zero = weights[7] + rng.uniform(-0.5, 0.5)
    return weights, zero


def dac_value(weights, zero, code):
    """DAC output at a real code: linear between codes, 1 LSB a code beyond the rails."""
    def at(whole):
        return sum(w for bit, w in enumerate(weights) if (whole >> bit) & 1) - zero
    if code <= 0:
        return at(0) + code
    if code >= 255:
        return at(255) + (code - 255)
    low = math.floor(code)
    return at(low) + (code - low) * (at(low + 1) - at(low))


def make_part(rng, ideal_i, ideal_q, angle_deg, *, extreme_steps=False, gain=None,
              offset_share=None, det_offset=30.0, seed=None):
    """Figures of one part whose leak is cancelled at the real codes (ideal_i, ideal_q)."""
    rotation = rng.uniform(0.0, 2.0 * math.pi)
    skew = math.radians(rng.uniform(-5.0, 5.0))
    sign = rng.choice((-1.0, 1.0))
    angle = sign * math.radians(angle_deg)
    step_i = cmath.exp(1j * rotation)
    step_q = cmath.exp(1j * (rotation + math.pi / 2 + skew))
    gain_i = gain if gain is not None else rng.uniform(0.5, 2.0)
    gain_q = gain if gain is not None else rng.uniform(0.5, 2.0)
    axis_i = gain_i * step_i * cmath.exp(1j * angle)
    axis_q = gain_q * step_q * cmath.exp(1j * angle)

    weights_i, zero_i = dac_weights(rng, extreme=extreme_steps)
    weights_q, zero_q = dac_weights(rng, extreme=extreme_steps)
    leak = -(dac_value(weights_i, zero_i, ideal_i) * step_i + dac_value(weights_q, zero_q, ideal_q) * step_q)

    # Offset and noise at the budget of the weaker axis
    budget = 2.0 * DECISION_ERROR_LSB * min(gain_i, gain_q)
    share = rng.uniform(0.0, 1.0) if offset_share is None else offset_share
    part = {"leak_re": leak.real, "leak_im": leak.imag,
            "ui_re": step_i.real, "ui_im": step_i.imag, "uq_re": step_q.real, "uq_im": step_q.imag,
            "zero_i": zero_i, "zero_q": zero_q,
            "ai_re": axis_i.real, "ai_im": axis_i.imag, "aq_re": axis_q.real, "aq_im": axis_q.imag,
            "det_offset_i": rng.uniform(-det_offset, det_offset),
            "det_offset_q": rng.uniform(-det_offset, det_offset),
            "cmp_offset": rng.choice((-1.0, 1.0)) * share * budget,
            "noise_sigma": (1.0 - share) * budget / SIGMA_SPAN,
            "seed": seed if seed is not None else rng.randrange(1, 2 ** 30)}
    for bit in range(8):
        part[f"wi{bit}"] = weights_i[bit]
        part[f"wq{bit}"] = weights_q[bit]
    return part


# ---------------------------------------------------------------------------
# Case list
# ---------------------------------------------------------------------------

ANGLES = (0, 15, 30, 35)
IN_RANGE = (16.0, 239.0)


def generate_cases():
    """Fixed-seed cases: (name, expect, part figures, bench keys)."""
    rng = random.Random(20261221)
    cases = []

    def add(name, expect, part, **extra):
        cases.append((name, expect, part, extra))

    def near_rail():
        return rng.choice((rng.uniform(16.0, 24.0), rng.uniform(231.0, 239.0)))

    # Leaks in range at each axis angle
    for angle in ANGLES:
        for index in range(40):
            ideal = (rng.uniform(*IN_RANGE), rng.uniform(*IN_RANGE))
            add(f"range_{angle}deg_{index:02d}", "trim", make_part(rng, *ideal, angle))

    # Near the rails, at every angle, with steps at the error limit
    for angle in ANGLES:
        for index in range(10):
            ideal = (near_rail(), near_rail()) if index % 2 else (near_rail(), rng.uniform(*IN_RANGE))
            if rng.random() < 0.5:
                ideal = ideal[::-1]
            add(f"rail_{angle}deg_{index:02d}", "trim", make_part(rng, *ideal, angle, extreme_steps=True))

    # Largest leaks at the largest angles: the first passes leave I far off
    for angle in (30, 35):
        for index in range(10):
            ideal = (rng.choice((rng.uniform(16.0, 30.0), rng.uniform(225.0, 239.0))),
                     rng.choice((rng.uniform(16.0, 30.0), rng.uniform(225.0, 239.0))))
            add(f"large_{angle}deg_{index:02d}", "trim", make_part(rng, *ideal, angle))

    # Zero next to the mid-scale carry, steps at the error limit
    for index in range(12):
        ideal = (rng.uniform(126.0, 130.0), rng.uniform(126.0, 130.0))
        add(f"carry_{ANGLES[index % 4]}deg_{index:02d}", "trim",
            make_part(rng, *ideal, ANGLES[index % 4], extreme_steps=True))

    # Comparator error all offset, or all noise
    for index in range(8):
        ideal = (rng.uniform(*IN_RANGE), rng.uniform(*IN_RANGE))
        share = 1.0 if index % 2 else 0.0
        add(f"budget_{'offset' if share else 'noise'}_{index:02d}", "trim",
            make_part(rng, *ideal, ANGLES[index % 4], offset_share=share))

    # Leak beyond the range on one axis or both
    for index in range(10):
        beyond = rng.choice((rng.uniform(-150.0, -12.0), rng.uniform(267.0, 400.0)))
        other = rng.uniform(*IN_RANGE) if index % 2 else rng.choice((rng.uniform(-150.0, -12.0),
                                                                      rng.uniform(267.0, 400.0)))
        ideal = (beyond, other) if index % 4 < 2 else (other, beyond)
        add(f"beyond_{index:02d}", "fail", make_part(rng, *ideal, ANGLES[index % 4]))

    # No LO: the detector gives nothing
    for index in range(6):
        part = make_part(rng, rng.uniform(*IN_RANGE), rng.uniform(*IN_RANGE), ANGLES[index % 4])
        for key in ("ai_re", "ai_im", "aq_re", "aq_im"):
            part[key] = 0.0
        part["cmp_offset"] = rng.choice((-1.0, 1.0)) * rng.uniform(0.05, 0.5)
        part["noise_sigma"] = rng.uniform(0.0, 0.1)
        add(f"no_lo_{index:02d}", "fail", part)

    # No DAC current: the codes do not move the carrier
    for index in range(6):
        part = make_part(rng, rng.uniform(*IN_RANGE), rng.uniform(*IN_RANGE), ANGLES[index % 4])
        for key in ("ui_re", "ui_im", "uq_re", "uq_im"):
            part[key] = 0.0
        add(f"no_dac_{index:02d}", "fail", part)

    # Stuck comparator
    for level in (0, 1):
        for index in range(4):
            part = make_part(rng, rng.uniform(*IN_RANGE), rng.uniform(*IN_RANGE), ANGLES[index % 4])
            add(f"stuck{level}_{index:02d}", "fail", part, stuck=level)

    # Noise only: no carrier term, no offset, decisions by chance
    for index in range(8):
        part = make_part(rng, rng.uniform(*IN_RANGE), rng.uniform(*IN_RANGE), ANGLES[index % 4])
        for key in ("ai_re", "ai_im", "aq_re", "aq_im", "cmp_offset"):
            part[key] = 0.0
        part["noise_sigma"] = 1.0
        add(f"noise_only_{index:02d}", "fail", part)

    # Reset in the synchronizer, the wait, the search and the check
    for clock in (2, 40, 200, 500, 740):
        part = make_part(rng, rng.uniform(*IN_RANGE), rng.uniform(*IN_RANGE), rng.choice(ANGLES))
        add(f"reset_at_{clock}", "trim", part, reset_at=clock)

    return cases


def is_reset_test(name):
    return name.startswith("reset_")


def write_cases(cases, path):
    lines = []
    for name, expect, part, extra in cases:
        lines.append(f"case {name}")
        lines.append(f"expect {expect}")
        for key, number in extra.items():
            lines.append(f"{key} {number}")
        for key in KEYS:
            number = part[key]
            lines.append(f"seed {number}" if key == "seed" else f"{key} {number:.9g}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# Tools
# ---------------------------------------------------------------------------

def require_tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def require_file(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"missing file {path}")
    return path


def run(command, folder, seconds, what):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} timed out after {seconds} s")
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-20:])
        raise BenchError(f"{what} failed (exit {done.returncode}):\n{tail}")
    return done.stdout


def cell_library():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    folder = pathlib.Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    return [require_file(folder / "primitives.v"), require_file(folder / "sky130_fd_sc_hd.v")]


def compile_rtl(folder):
    require_tool("iverilog")
    image = folder / "trim_rtl.vvp"
    run(["iverilog", "-g2012", "-o", str(image), str(require_file(RTL)), str(require_file(TESTBENCH))],
        folder, COMPILE_SECONDS, "RTL compile")
    return image


def compile_gate(folder, netlist):
    require_tool("iverilog")
    probe = folder / "gate_probe.vh"
    probe.write_text(gate_probe(netlist))
    image = folder / "trim_gate.vvp"
    run(["iverilog", "-g2012", "-DGATE", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-I", str(folder),
         "-o", str(image), *map(str, cell_library()), str(require_file(netlist)), str(require_file(TESTBENCH))],
        folder, COMPILE_SECONDS, "gate-level compile")
    return image


SEQUENTIAL = re.compile(r"^sky130_fd_sc_hd__(df|dl|edf|sdf|sedf|sdl)\w*$")
CLOCK_GATE = re.compile(r"^sky130_fd_sc_hd__s?dlclkp\w*$")
INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", re.S | re.M)
PIN = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")


def verilog_reference(net):
    """Hierarchical reference to a net of the netlist under dut."""
    net = net.strip()
    if net.startswith("\\"):
        return f"dut.{net} "
    match = re.fullmatch(r"([A-Za-z_]\w*)(\[\d+\])?", net)
    if not match:
        raise BenchError(f"cannot probe net {net!r} of the gate netlist")
    return f"dut.{net}"


def gate_probe(netlist):
    """Verilog that gathers every register's outputs and clock pin, and
    the output of every clock gate (whose own clock input keeps running)."""
    text = require_file(netlist).read_text()
    states, clocks = [], []
    for cell, _, pins in INSTANCE.findall(text):
        if not SEQUENTIAL.match(cell):
            continue
        gate = CLOCK_GATE.match(cell)
        for pin, net in PIN.findall(pins):
            if not net:
                continue
            if gate:
                if pin == "GCLK":
                    clocks.append(verilog_reference(net))
            elif pin in ("Q", "Q_N"):
                states.append(verilog_reference(net))
            elif pin in ("CLK", "CLK_N", "GATE", "GATE_N"):
                clocks.append(verilog_reference(net))
    if not states or not clocks:
        raise BenchError(f"no registers found in {netlist}")
    return (f"wire [{len(states) - 1}:0] flop_state = {{{', '.join(states)}}};\n"
            f"wire [{len(clocks) - 1}:0] flop_clock = {{{', '.join(clocks)}}};\n")


def build_netlist(folder):
    """Gate netlist from the stock flow's synthesis step, with the flow's own
    settings, built in this bench's folder. Placement and routing add only
    buffers and sizing, and would cost the bench ten minutes or more."""
    require_tool("make")
    require_tool("yosys")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise BenchError("FLOW_HOME is not set")
    work = folder / "synth"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    environment = dict(os.environ, TRIM_ROOT=str(ROOT), TMPDIR="/tmp", NUM_CORES="2")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={require_file(FLOW_CONFIG)}",
               f"WORK_HOME={work}", "FLOW_VARIANT=base", "synth"]
    try:
        done = subprocess.run(command, cwd=work, env=environment, capture_output=True, text=True,
                              timeout=SYNTH_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"synthesis timed out after {SYNTH_SECONDS} s")
    (work / "synth.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"synthesis failed (exit {done.returncode}), log in {work / 'synth.log'}")
    return require_file(work / "results" / "sky130hd" / "trim" / "base" / "1_2_yosys.v")


# ---------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------

def parse_results(output, names, level):
    """{name: (passed, details)} for every case, or BenchError."""
    results, total = {}, None
    for line in output.splitlines():
        line = line.strip()
        if not line:
            continue
        match = RESULT.match(line)
        if match:
            name, verdict, details = match.groups()
            if name in results:
                raise BenchError(f"{level}: case {name} reported twice")
            results[name] = (verdict == "PASS", details)
            continue
        match = SUMMARY.match(line)
        if match:
            total = int(match.group(1))
            continue
        raise BenchError(f"{level}: unreadable line from the testbench: {line!r}")
    if total is None:
        raise BenchError(f"{level}: the testbench gave no summary")
    missing = [name for name in names if name not in results]
    extra = [name for name in results if name not in names]
    if missing or extra or total != len(names):
        raise BenchError(f"{level}: {len(results)} results for {len(names)} cases "
                         f"(missing {missing[:5]}, unexpected {extra[:5]})")
    return results


def run_cases(image, case_file, folder, names, level):
    output = run(["vvp", "-n", str(image), f"+cases={case_file}"], folder, RUN_SECONDS, f"{level} run")
    (folder / f"{level}.log").write_text(output)
    return parse_results(output, names, level)


def bench(folder, netlist=None):
    folder.mkdir(parents=True, exist_ok=True)
    require_tool("vvp")
    cases = generate_cases()
    names = [name for name, *_ in cases]
    case_file = folder / "cases.txt"
    write_cases(cases, case_file)

    levels = {"rtl": run_cases(compile_rtl(folder), case_file, folder, names, "rtl")}
    if netlist is None:
        netlist = build_netlist(folder)
    levels["gate"] = run_cases(compile_gate(folder, netlist), case_file, folder, names, "gate")

    failed = []
    for level, results in levels.items():
        for name in names:
            passed, details = results[name]
            if not passed:
                failed.append(f"{level}:{name} {details}")
    searches = sum(not is_reset_test(name) for name in names)
    resets = len(names) - searches
    print(f"cases = {searches * len(levels)}")
    print(f"reset_tests = {resets * len(levels)}")
    print(f"failures = {len(failed)}")
    for line in failed:
        print(f"failed {line}")
    return 0


def part(path, folder):
    """One part's search at RTL, printing its six figures."""
    path = require_file(pathlib.Path(path).resolve())
    folder.mkdir(parents=True, exist_ok=True)
    require_tool("vvp")
    image = compile_rtl(folder)
    output = run(["vvp", "-n", str(image), f"+part={path}"], folder, PART_SECONDS, "part run")
    figures = {}
    for line in output.splitlines():
        match = re.fullmatch(r"(\w+) = (-?[\d.]+)", line.strip())
        if not match or match.group(1) not in PART_LINES or match.group(1) in figures:
            raise BenchError(f"part run: unreadable line {line!r}")
        figures[match.group(1)] = match.group(2)
    if set(figures) != set(PART_LINES):
        raise BenchError("part run: the testbench did not print every figure")
    for name in PART_LINES:
        print(f"{name} = {figures[name]}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dapix.logic_bench")
    parser.add_argument("command", nargs="?", choices=("bench", "part", "cases"), default="bench",
                        help="bench: every case at RTL and gate level; part FILE: one part's search "
                             "at RTL; cases FILE: write the case list")
    parser.add_argument("file", nargs="?", help="part file, or the case list to write")
    parser.add_argument("--folder", help="work folder (default $SIGNOFF_DIR, else build/logic_bench)")
    parser.add_argument("--netlist", help="simulate this gate netlist (a routed one, say) in place of a fresh synthesis")
    options = parser.parse_args(argv)

    default = os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "logic_bench")
    folder = pathlib.Path(options.folder or default).resolve()
    try:
        if options.command == "cases":
            if not options.file:
                raise BenchError("give the file to write")
            write_cases(generate_cases(), options.file)
            return 0
        if options.command == "part":
            if not options.file:
                raise BenchError("give the part file")
            return part(options.file, folder / "part")
        return bench(folder, pathlib.Path(options.netlist).resolve() if options.netlist else None)
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
