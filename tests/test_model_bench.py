# ---------------------------------------------------------------------------
# test_model_bench.py  deck composition and block records of the model bench
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from dapix import coherent, model_bench, spicerun

CELL = """* a cell
.subckt amp IN OUT VDD
r1 IN OUT 1k
+ tc1=0
.ends amp
.subckt helper A B
r2 A B 2k
.ends helper
"""

HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.option seed=1 reltol=1e-4
.temp 27
"""


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------
# Composition
# ---------------------------------------------------------------------------

def test_listed_cells_are_dropped_and_the_rest_kept(tmp_path):
    write(tmp_path / "circuit" / "amp.spice", CELL)
    deck = write(tmp_path / "benches" / "bench.sp",
                 "bench title\n.include ../circuit/amp.spice\n.include params.spice\nx1 a b vdd amp\n.end\n")
    netlist = write(tmp_path / "cells.spice", ".subckt amp IN OUT VDD\nr9 IN OUT 5k\n.ends amp\n")
    header = write(tmp_path / "header.spice", HEADER)
    composed = spicerun.compose(deck, header, netlist, tmp_path / "run", {"fbb": 1e6})
    text = composed.read_text()
    assert text.splitlines()[0] == "bench title"
    assert "r1 IN OUT 1k" not in text and "tc1" not in text
    assert ".subckt helper" in text and ".include params.spice" in text
    assert "fbb = 1000000.0" in (tmp_path / "run" / "params.spice").read_text()


def test_a_netlist_with_no_cell_fails(tmp_path):
    deck = write(tmp_path / "bench.sp", "title\n.end\n")
    netlist = write(tmp_path / "cells.spice", "* nothing\n")
    header = write(tmp_path / "header.spice", HEADER)
    with pytest.raises(coherent.RecordError, match="no subcircuit"):
        spicerun.compose(deck, header, netlist, tmp_path / "run", {})


def test_a_cell_with_no_end_fails():
    with pytest.raises(coherent.RecordError, match="no .ends"):
        spicerun.drop_cells([".subckt amp a b", "r1 a b 1k"], {"amp"})


def test_an_ngspice_error_voids_the_run(tmp_path):
    deck = write(tmp_path / "run.sp",
                 "title\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nlet x = nosuch\n.endc\n.end\n")
    with pytest.raises(coherent.RecordError):
        spicerun.run(deck, tmp_path)


# ---------------------------------------------------------------------------
# Mismatch header
# ---------------------------------------------------------------------------

def test_mismatch_header_sets_switch_and_seed(tmp_path):
    header = write(tmp_path / "header.spice", HEADER)
    text = model_bench.mismatch_header(header, 7, tmp_path).read_text()
    assert ".param MC_MM_SWITCH=1" in text and "seed=7 reltol" in text
    assert "MC_MM_SWITCH=0" not in text


def test_a_header_without_a_seed_fails(tmp_path):
    header = write(tmp_path / "header.spice", HEADER.replace("seed=1 ", ""))
    with pytest.raises(coherent.RecordError, match="seed"):
        model_bench.mismatch_header(header, 7, tmp_path)


# ---------------------------------------------------------------------------
# Held-path record
# ---------------------------------------------------------------------------

def held_files(folder, gain):
    level = np.linspace(-0.3, 0.3, 5)
    write(folder / "held" / "transfer.txt",
          " level coil_i coil_q\n" + "".join(f" {v:e} {v * 3e-3:e} {v * 3e-3:e}\n" for v in level))
    write(folder / "held" / "noise.txt",
          " frequency density gain\n" + "".join(f" {f:e} 1.5e-08 {gain:e}\n"
                                                for f in (2.43e9, 2.44e9, 2.45e9)))


def test_held_record_reads_transfer_and_noise(tmp_path):
    held_files(tmp_path, 2.0)
    transfer, noise = model_bench.held_record(tmp_path)
    assert transfer["mixer_i"][-1] == pytest.approx(0.9e-3)
    assert noise["density"] == pytest.approx([1.5e-8] * 3)


def test_held_record_refuses_a_dead_path(tmp_path):
    held_files(tmp_path, 1e-3)
    with pytest.raises(coherent.RecordError, match="noise not used"):
        model_bench.held_record(tmp_path)
