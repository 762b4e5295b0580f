# ---------------------------------------------------------------------------
# test_gmid.py  known answers for the gm/ID tables
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from dapix import gmid


def write_raw(path, rows):
    lines = [" v-sweep v(g) id gm gds cgg"]
    for vgs, drain, gm, gds, cgg in rows:
        lines.append(f" {vgs:.6e} {vgs:.6e} {drain:.6e} {gm:.6e} {gds:.6e} {cgg:.6e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_table_columns(tmp_path):
    rows = [(0.2 + 0.1 * k, 1e-4 * (k + 1), 1e-3, 1e-5, 10e-15) for k in range(12)]
    columns = gmid.table(gmid.read_raw(write_raw(tmp_path / "n.raw", rows)))
    assert columns["id_per_um"][0] == pytest.approx(1e-5)
    assert columns["gm_id"][0] == pytest.approx(10.0)
    assert columns["gm_id"][1] == pytest.approx(5.0)
    assert columns["gm_gds"][0] == pytest.approx(100.0)
    assert columns["ft_ghz"][0] == pytest.approx(1e-3 / (2 * math.pi * 10e-15) / 1e9)


def test_pfet_signs_are_folded(tmp_path):
    rows = [(-0.2 - 0.1 * k, -1e-4, -1e-3, 1e-5, 10e-15) for k in range(12)]
    columns = gmid.table(gmid.read_raw(write_raw(tmp_path / "p.raw", rows)))
    assert np.all(columns["vgs"] > 0)
    assert columns["gm_id"][0] == pytest.approx(10.0)


def test_garbled_sweep_fails(tmp_path):
    path = write_raw(tmp_path / "n.raw", [(0.2 + 0.1 * k, 1e-4, 1e-3, 1e-5, 1e-14) for k in range(12)])
    lines = path.read_text().splitlines()
    lines[5] = lines[5].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="columns"):
        gmid.read_raw(path)


def test_short_sweep_fails(tmp_path):
    path = write_raw(tmp_path / "n.raw", [(0.2, 1e-4, 1e-3, 1e-5, 1e-14)])
    with pytest.raises(ValueError, match="rows"):
        gmid.read_raw(path)
