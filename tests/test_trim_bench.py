# ---------------------------------------------------------------------------
# test_trim_bench.py  trim bench records, pins and part files
# ---------------------------------------------------------------------------
import cmath
import math

import numpy as np
import pytest

from dapix import coherent, trim, trim_bench

F_LO = trim_bench.F_LO


def write_record(path, time, columns):
    names = list(columns)
    lines = ["time " + " ".join(names)]
    for index, value in enumerate(time):
        lines.append(f"{value:.15e} " + " ".join(f"{columns[name][index]:.15e}" for name in names))
    path.write_text("\n".join(lines) + "\n")


def synthetic_leak(carriers, axes, offsets, ripple=0.0):
    """Records of the leak runs: RF carrier per setting and detector readings
    per window, each run starting from its first window's setting."""
    records = []
    for windows in trim_bench.leak_runs():
        stop = trim_bench.window_span(len(windows) - 1)[1]
        time = np.linspace(0, stop, int(stop * F_LO * 64) + 1)
        rf = np.zeros_like(time)
        det = np.zeros_like(time)
        for slot, (name, _, _, sel_q, chop) in enumerate(windows):
            start, end = trim_bench.window_span(slot)
            if slot == 0:
                start = 0.0
            inside = (time >= start) & (time <= end)
            carrier = carriers[name]
            rf[inside] = np.real(carrier * np.exp(2j * math.pi * F_LO * time[inside]))
            axis = axes["iq"[sel_q]]
            sign = 1 if chop else -1
            level = sign * (carrier * np.conj(axis)).real + offsets["iq"[sel_q]]
            det[inside] = level + ripple * np.cos(4 * math.pi * F_LO * time[inside])
        records.append((time, {"rf": rf, "tank": 2 * rf, "det": det}))
    return records


def write_records(folder, records):
    paths = []
    for index, (time, columns) in enumerate(records):
        path = folder / f"leak{index}.txt"
        write_record(path, time, columns)
        paths.append(path)
    return paths


def test_leak_record_gives_back_known_axes(tmp_path):
    carriers = {"mid": 1e-4 + 2e-4j, "step_i": 9e-4 + 2.5e-4j, "step_q": 1.2e-4 + 9e-4j}
    axes = {"i": 20 * cmath.exp(1j * math.radians(-20)), "q": 20j * cmath.exp(1j * math.radians(12))}
    offsets = {"i": 3e-3, "q": -2e-3}
    paths = write_records(tmp_path, synthetic_leak(carriers, axes, offsets, ripple=1e-3))
    found_carriers, readings = trim_bench.leak_figures(paths)
    for name, value in carriers.items():
        assert found_carriers[name] == pytest.approx(value, rel=5e-3)
        assert found_carriers[f"tank_{name}"] == pytest.approx(2 * value, rel=5e-3)
    found_axes, found_offsets = trim_bench.detector_figures(found_carriers, readings)
    for axis in "iq":
        assert found_axes[axis] == pytest.approx(axes[axis], rel=2e-3)
        assert found_offsets[axis] == pytest.approx(offsets[axis], abs=2e-5)
        assert found_offsets[f"{axis}_mirror"] == pytest.approx(offsets[axis], abs=2e-5)
    ideal = ([2.0 ** bit for bit in range(8)], 128.0)
    loop = trim_bench.carrier_steps(found_carriers, (ideal, ideal))
    step_i = (carriers["step_i"] - carriers["mid"]) / trim_bench.CODE_STEP
    assert loop["step_i"] == pytest.approx(step_i, rel=2e-3)
    assert trim.axis_angle_deg(loop["step_i"], found_axes["i"]) == pytest.approx(
        math.degrees(cmath.phase(step_i)) + 20, abs=0.2)


def test_short_or_missing_leak_record_fails(tmp_path):
    carriers = {"mid": 1e-4, "step_i": 1e-3, "step_q": 1e-3j}
    axes = {"i": 1.0, "q": 1j}
    records = synthetic_leak(carriers, axes, {"i": 0, "q": 0})
    time, columns = records[2]
    keep = time < time[-1] / 2
    records[2] = (time[keep], {name: value[keep] for name, value in columns.items()})
    paths = write_records(tmp_path, records)
    with pytest.raises(coherent.RecordError):
        trim_bench.leak_figures(paths)
    with pytest.raises(coherent.RecordError):
        trim_bench.leak_figures(paths[:-1] + [tmp_path / "none.txt"])
    with pytest.raises(coherent.RecordError):
        trim_bench.leak_figures(paths[:-1])


def test_pins_follow_the_schedule():
    runs = trim_bench.leak_runs()
    assert sum(len(windows) for windows in runs) == len(trim_bench.leak_schedule())
    text, stop = trim_bench.leak_pins(1.8, runs[2])
    assert stop == pytest.approx(trim_bench.window_span(1)[1])
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("v")}
    # the third run holds the I step of 16 codes from time 0, code_i7 stays high
    assert "pwl(0 1.8)" in lines["vcode_i4"]
    assert "pwl(0 1.8)" in lines["vcode_i7"]
    assert lines["vsel_q"].count("1.8") == 1 and lines["vsel_q"].startswith("vsel_q sel_q_s 0 pwl(0 0 ")
    assert "ccmp cmp 0 5f" in text
    held = trim_bench.code_pins(150, 100, 1.8)
    assert "ccmp" not in held and "vchop" not in held
    codes = {line.split()[0]: line.split("pwl(")[1].split()[1].rstrip(")")
             for line in held.splitlines() if line.startswith("vcode")}
    value = lambda axis: sum(int(float(codes[f"vcode_{axis}{bit}"]) > 0.9) << bit for bit in range(8))
    assert (value("i"), value("q")) == (150, 100)


def test_dac_transfers_from_cell_currents():
    lines = []
    for dac, error in (("daci", 0.0), ("dacq", 0.02)):
        for bit in range(8):
            current = -74e-9 * 2 ** bit * (1 + (error if bit == 7 else 0))
            lines.append(f"{dac}.c{bit}t = {current}")
        lines.append(f"{dac}.cpt = -74e-9")
        lines.append(f"{dac}.cnt = -148e-9")
    (weights_i, zero_i), (weights_q, zero_q) = trim_bench.dac_transfers("\n".join(lines))
    assert weights_i == pytest.approx([2.0 ** bit for bit in range(8)])
    assert trim.dac_value(128, weights_i, zero_i) == pytest.approx(0, abs=1e-9)
    assert weights_q[7] > 128.5
    with pytest.raises(coherent.RecordError):
        trim_bench.dac_transfers("\n".join(lines[:-1]))


def test_part_file_counts_the_leak_from_the_dac_zero():
    ideal = ([2.0 ** bit for bit in range(8)], 128.0)
    loop = {"leak": 3e-4 - 1e-4j, "step_i": 1e-5 + 0j, "step_q": 1e-5j}
    text = trim_bench.part_text(loop, (ideal, ideal), {"i": 2.0, "q": 2j}, {"i": 1e-3, "q": 0},
                                1e-4, 5e-5, seed=3)
    values = dict(line.split() for line in text.splitlines())
    assert float(values["leak_re"]) == pytest.approx(30)
    assert float(values["leak_im"]) == pytest.approx(-10)
    assert float(values["ui_re"]) == pytest.approx(1)
    assert float(values["uq_im"]) == pytest.approx(1)
    assert float(values["ai_re"]) == pytest.approx(2e-5)
    assert values["seed"] == "3"
