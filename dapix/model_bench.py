# ---------------------------------------------------------------------------
# model_bench.py  block runs of the model bench, then the model
# ---------------------------------------------------------------------------
"""Simulate the model's blocks at signoff's corner, then print its figures.

Run by signoff as the command of the model bench, from the project's root,
with $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR set. Every run has
a folder of its own under $SIGNOFF_DIR/runs, the block figures go to
$SIGNOFF_DIR/blocks.json, and the model reads them back from there.
"""

import json
import os
import pathlib
import re
import sys
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from dapix import coherent, model, post, spicerun

F_LO = 2.44e9
T_LO = 1 / F_LO
BASEBAND_PEAK = 0.25
SETTLE_CYCLES = 12        # AC coupling settled well under 0.01 degree
TONE_CYCLES = 64          # gain tone fBB = fLO/64, 38.125 MHz
SEED_CYCLES = 16          # mismatch tone fBB = fLO/16, 152.5 MHz
SEEDS = 20
WORKERS = 4
TRANSFER_STEPS = 10       # each side of the common mode
DRIVER_LEVELS = [50e-6 * 2 ** (step / 2) for step in range(14)]
DRIVER_CYCLES = 8

DECKS = pathlib.Path("benches/model")


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def mismatch_header(header, seed, folder):
    """The corner's header with mismatch on and the given seed."""
    text = pathlib.Path(header).read_text()
    text, switched = re.subn(r"^\.param MC_MM_SWITCH=0$", ".param MC_MM_SWITCH=1", text,
                             flags=re.MULTILINE)
    text, seeded = re.subn(r"^(\.option .*\bseed=)\d+", rf"\g<1>{seed}", text,
                           flags=re.MULTILINE)
    if switched != 1 or seeded != 1:
        raise coherent.RecordError(f"{header}: no single mismatch switch and seed to set")
    path = pathlib.Path(folder) / f"header_seed{seed:02d}.spice"
    path.write_text(text)
    return path


def tone_window(cycles):
    start = SETTLE_CYCLES * T_LO
    return start, (SETTLE_CYCLES + cycles + 0.5) * T_LO


def plan(header, netlist, folder):
    """Every block run of one corner: (name, deck, header, parameters)."""
    runs = []
    start, stop = tone_window(TONE_CYCLES)
    for name, amplitudes in (("tone_i", (BASEBAND_PEAK, 0.0)), ("tone_q", (0.0, BASEBAND_PEAK))):
        runs.append((name, DECKS / "upconverter.sp", header,
                     dict(fbb=F_LO / TONE_CYCLES, ampi=amplitudes[0], ampq=amplitudes[1],
                          tstart=start, tstop=stop)))

    start, stop = tone_window(SEED_CYCLES)
    single = dict(fbb=F_LO / SEED_CYCLES, ampi=BASEBAND_PEAK, ampq=BASEBAND_PEAK,
                  tstart=start, tstop=stop)
    runs.append(("nominal", DECKS / "upconverter.sp", header, single))
    for seed in range(1, SEEDS + 1):
        runs.append((f"seed{seed:02d}", DECKS / "upconverter.sp",
                     mismatch_header(header, seed, folder), single))

    runs.append(("held", DECKS / "held.sp", header,
                 dict(flo=F_LO, halfband=26 * model.SPACING,
                      bbstep=model.TRANSFER_SPAN * BASEBAND_PEAK / TRANSFER_STEPS,
                      nsteps=TRANSFER_STEPS)))

    start = SETTLE_CYCLES * T_LO
    for index, level in enumerate(DRIVER_LEVELS):
        runs.append((f"driver{index:02d}", DECKS / "driver.sp", header,
                     dict(flo=F_LO, idrive=level, tstart=start,
                          tstop=start + (DRIVER_CYCLES + 0.5) * T_LO)))
    return runs


def simulate(job):
    name, deck, header, netlist, folder, params = job
    run_folder = pathlib.Path(folder) / "runs" / name
    composed = spicerun.compose(deck, header, netlist, run_folder, params)
    spicerun.run(composed, run_folder)
    return name


# ---------------------------------------------------------------------------
# Block figures from the records
# ---------------------------------------------------------------------------

def pair(value):
    return [float(np.real(value)), float(np.imag(value))]


def tone_record(folder, name, cycles):
    time, waves = coherent.read_wrdata(folder / name / "record.txt", ("loi", "loq", "tank"))
    f_bb = F_LO / cycles
    start, stop = coherent.window(time, F_LO, f_bb, SETTLE_CYCLES * T_LO, 1)
    phasor = lambda wave, frequency: coherent.phasor(time, waves[wave], frequency, start, stop)
    return {
        "upper": phasor("tank", F_LO + f_bb),
        "lower": phasor("tank", F_LO - f_bb),
        "lo_i": phasor("loi", F_LO),
        "lo_q": phasor("loq", F_LO),
    }


def single_record(folder, name):
    time, waves = coherent.read_wrdata(folder / name / "record.txt", ("loi", "loq", "tank"))
    f_bb = F_LO / SEED_CYCLES
    tones = coherent.sideband_tones(time, waves["tank"], F_LO, f_bb, SETTLE_CYCLES * T_LO, 1)
    start, stop = coherent.window(time, F_LO, f_bb, SETTLE_CYCLES * T_LO, 1)
    result = {name: pair(tones[name]) for name in ("wanted", "image", "carrier")}
    result["lo_i"] = pair(coherent.phasor(time, waves["loi"], F_LO, start, stop))
    result["lo_q"] = pair(coherent.phasor(time, waves["loq"], F_LO, start, stop))
    return result


def held_record(folder):
    level, transfer = coherent.read_wrdata(folder / "held" / "transfer.txt",
                                           ("coil_i", "coil_q"), scale="level")
    frequency, noise = coherent.read_wrdata(folder / "held" / "noise.txt",
                                            ("density", "gain"), scale="frequency")
    # A dead path is quiet, so its noise is refused rather than used.
    if np.min(noise["gain"]) < 10 ** (-10 / 20):
        raise coherent.RecordError("held path: gain from BBI_P under -10 dB, noise not used")
    return (
        {"level": level.tolist(), "mixer_i": transfer["coil_i"].tolist(),
         "mixer_q": transfer["coil_q"].tolist()},
        {"frequency": frequency.tolist(), "density": noise["density"].tolist()},
    )


def driver_record(folder):
    tank, gain = [], []
    start = SETTLE_CYCLES * T_LO
    stop = start + DRIVER_CYCLES * T_LO
    for index in range(len(DRIVER_LEVELS)):
        time, waves = coherent.read_wrdata(folder / f"driver{index:02d}" / "record.txt",
                                           ("tank", "rf"))
        if time[-1] < stop:
            raise coherent.RecordError(f"driver{index:02d}: record ends before {stop:g} s")
        at_tank = coherent.phasor(time, waves["tank"], F_LO, start, stop)
        at_output = coherent.phasor(time, waves["rf"], F_LO, start, stop)
        tank.append(abs(at_tank))
        gain.append(pair(at_output / at_tank))
    return {"tank": tank, "gain": gain}


def block_record(folder, corner):
    runs = pathlib.Path(folder) / "runs"
    tone_i = tone_record(runs, "tone_i", TONE_CYCLES)
    tone_q = tone_record(runs, "tone_q", TONE_CYCLES)
    transfer, noise = held_record(runs)
    return {
        "corner": corner,
        "f_lo": F_LO,
        "baseband_peak": BASEBAND_PEAK,
        "tone": {
            "f_bb": F_LO / TONE_CYCLES,
            "mixer_i": {side: pair(tone_i[side]) for side in ("upper", "lower")},
            "mixer_q": {side: pair(tone_q[side]) for side in ("upper", "lower")},
            "lo_i": pair((tone_i["lo_i"] + tone_q["lo_i"]) / 2),
            "lo_q": pair((tone_i["lo_q"] + tone_q["lo_q"]) / 2),
        },
        "transfer": transfer,
        "noise": noise,
        "driver": driver_record(runs),
        "mismatch": {
            "f_bb": F_LO / SEED_CYCLES,
            "nominal": single_record(runs, "nominal"),
            "seeds": [dict(single_record(runs, f"seed{seed:02d}"), seed=seed)
                      for seed in range(1, SEEDS + 1)],
        },
    }


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise coherent.RecordError(f"not set: {', '.join(missing)}")
    return [os.environ[name] for name in names]


def run_corner():
    """Every block run of the corner, the block record, and the model's figures."""
    header, netlist, folder = environment()
    folder = pathlib.Path(folder)
    jobs = [(name, deck, run_header, netlist, folder, params)
            for name, deck, run_header, params in plan(header, netlist, folder)]
    with ProcessPoolExecutor(WORKERS) as pool:
        list(pool.map(simulate, jobs))
    record = block_record(folder, os.environ.get("SIGNOFF_CORNER", ""))
    record_path = folder / "blocks.json"
    record_path.write_text(json.dumps(record, indent=1) + "\n")
    return model.figures(model.load(record_path))


def main():
    return post.report("model_bench", run_corner)


if __name__ == "__main__":
    sys.exit(main())
