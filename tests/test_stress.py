# ---------------------------------------------------------------------------
# test_stress.py  device stress from a flattened netlist and raw file
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from dapix import coherent, netlist, stress

NETLIST = """title line
.include cells.spice
* top level
xdut vdd 0 a b top
vsup vdd 0 1.8
.end
"""

CELLS = """.subckt inner D G S
xm1 D G S 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends inner
.subckt top VDD VSS A B
xc1 A n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ inline comment
xi1 VDD A VSS inner
xi2 B B VSS inner
r1 n1 VSS 1k
.ends top
"""


def write_raw(path, time, columns):
    names = ["time"] + list(columns)
    header = ["Title: test", "Date: now", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if index == 0 else "voltage"
        label = name if index == 0 else f"v({name})"
        header.append(f"\t{index}\t{label}\t{kind}")
    data = np.column_stack([time] + [columns[name] for name in columns]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())


def make_run(folder, a_peak=1.0, b_level=0.5, extra_mim_peak=None):
    (folder / "run.sp").write_text(NETLIST)
    (folder / "cells.spice").write_text(CELLS)
    time = np.linspace(0, 10e-9, 401)
    columns = {
        "vdd": np.full_like(time, 1.8),
        "a": a_peak * np.sin(2 * np.pi * 1e9 * time),
        "b": np.full_like(time, b_level),
        "xdut.n1": np.zeros_like(time) if extra_mim_peak is None
        else -extra_mim_peak * np.sin(2 * np.pi * 1e9 * time),
    }
    write_raw(folder / "stress.raw", time, columns)


def test_flattening_finds_every_device(tmp_path):
    make_run(tmp_path)
    subcircuits, top = netlist.parse(netlist.logical_lines(tmp_path / "run.sp"))
    found = {name: (kind, nodes) for name, kind, nodes in stress.devices(subcircuits, top)}
    assert found == {
        "xdut.xc1": ("mim", ["a", "xdut.n1"]),
        "xdut.xi1.xm1": ("mosfet", ["vdd", "a", "0", "0"]),
        "xdut.xi2.xm1": ("mosfet", ["b", "b", "0", "0"]),
    }


def test_known_worst_is_vdd_against_negative_gate(tmp_path):
    # xi1 holds VDD on its drain and a 1 V sine on its gate: 1.8 + 1.0 at the trough
    make_run(tmp_path)
    figures = stress.figures(tmp_path, start=0)
    assert figures["max_terminal_v"] == pytest.approx(2.8, abs=0.01)


def test_window_start_is_respected(tmp_path):
    make_run(tmp_path)
    time, voltages = stress.read_raw(tmp_path / "stress.raw")
    found = stress.devices(*netlist.parse(netlist.logical_lines(tmp_path / "run.sp")))
    # From 9.8 ns on the sine rises from -0.95 V, so its trough is missed
    early = stress.worst_device(found, time, voltages, 0)[0]
    late = stress.worst_device(found, time, voltages, 9.8e-9)[0]
    assert early == pytest.approx(2.8, abs=1e-3)
    assert late == pytest.approx(1.8 + np.sin(2 * np.pi * 0.8) * -1, abs=1e-3)


@pytest.mark.parametrize("b_level, mim_peak, expected_name", [
    (3.0, None, "xdut.xi2.xm1"),    # the static pair dominates
    (0.1, 3.0, "xdut.xc1"),          # the MIM dominates
])
def test_worst_is_picked_in_both_orders(tmp_path, b_level, mim_peak, expected_name):
    make_run(tmp_path, a_peak=0.2, b_level=b_level, extra_mim_peak=mim_peak)
    time, voltages = stress.read_raw(tmp_path / "stress.raw")
    found = stress.devices(*netlist.parse(netlist.logical_lines(tmp_path / "run.sp")))
    volts, name, _, _ = stress.worst_device(found, time, voltages, 0)
    assert name == expected_name
    assert volts == pytest.approx(b_level if mim_peak is None else 0.2 + mim_peak, rel=0.02)


def test_missing_node_fails(tmp_path):
    make_run(tmp_path)
    time, voltages = stress.read_raw(tmp_path / "stress.raw")
    del voltages["xdut.n1"]
    found = stress.devices(*netlist.parse(netlist.logical_lines(tmp_path / "run.sp")))
    with pytest.raises(coherent.RecordError, match="not in the record"):
        stress.worst_device(found, time, voltages, 0)


def test_truncated_raw_fails(tmp_path):
    make_run(tmp_path)
    raw = tmp_path / "stress.raw"
    raw.write_bytes(raw.read_bytes()[:-16])
    with pytest.raises(coherent.RecordError, match="bytes"):
        stress.read_raw(raw)


def test_garbled_raw_fails(tmp_path):
    make_run(tmp_path)
    (tmp_path / "stress.raw").write_text("Title: nothing here\n")
    with pytest.raises(coherent.RecordError):
        stress.figures(tmp_path, start=0)


def test_missing_include_fails(tmp_path):
    make_run(tmp_path)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(coherent.RecordError, match="no such netlist"):
        stress.figures(tmp_path, start=0)


def test_undefined_subcircuit_fails(tmp_path):
    make_run(tmp_path)
    (tmp_path / "cells.spice").write_text(CELLS.replace(".subckt inner", ".subckt other"))
    with pytest.raises(coherent.RecordError, match="not defined"):
        stress.figures(tmp_path, start=0)
