# ---------------------------------------------------------------------------
# test_crossings.py  reading the crossing runs' logs
# ---------------------------------------------------------------------------

import pytest

from dapix import crossings

LOG = """signoff sim signoff/crossings/dapix_crossings.toml core --corner ss_cold_hv --out build/x
core ss_cold_hv: quad_error_deg=1.0011, loi_amp_v=0.79222, iq_ratio_db=0.10738
row core_quadrature_error, met on the schematic: 1.00113 deg (at least -2.5, at most 2.5) at ss_cold_hv
row lo_balance, missed on the schematic: 0.107383 dB (at least -0.1, at most 0.1) at ss_cold_hv
Not a sign-off. Schematic of bias, mixer; runs in build/x/spec
exit 1
"""


def test_finished_log(tmp_path):
    path = tmp_path / "core.log"
    path.write_text(LOG)
    record = crossings.read_log(path)
    assert record["figures"] == {"quad_error_deg": "1.0011", "loi_amp_v": "0.79222",
                                 "iq_ratio_db": "0.10738"}
    assert record["rows"]["lo_balance"] == ("missed", "0.107383")
    assert record["rows"]["core_quadrature_error"][0] == "met"
    assert record["status"] == 1
    assert record["command"].startswith("signoff sim")


def test_variant_line(tmp_path):
    path = tmp_path / "path.log"
    path.write_text("signoff sim x path\n"
                    "path tt losine=1.0: conversion_gain_db=5.9, supply_current_ma=25.6\n"
                    "exit 0\n")
    assert crossings.read_log(path)["figures"] == {"conversion_gain_db": "5.9",
                                                   "supply_current_ma": "25.6"}


def test_unfinished_log_fails(tmp_path):
    path = tmp_path / "core.log"
    path.write_text(LOG.rsplit("exit", 1)[0])
    with pytest.raises(ValueError, match="did not finish"):
        crossings.read_log(path)


def test_row_confined_to_typical(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "rows", lambda: {
        "supply_current": ("supply_current_ma", ["tt"]),
        "conversion_gain": ("conversion_gain_db", None)})
    assert crossings.outside_corners("supply_current", "tt_hot_hv")
    assert not crossings.outside_corners("supply_current", "tt losine=1")
    assert not crossings.outside_corners("conversion_gain", "tt_hot_hv")


@pytest.mark.parametrize("text, seconds", [("10n", 1e-8), ("1m", 1e-3), ("1u", 1e-6), ("2e-3", 2e-3)])
def test_ramp_times(text, seconds):
    assert crossings._seconds(text) == pytest.approx(seconds)


def test_case_names_are_distinct():
    names = [crossings.case_name(*case) for case in crossings.cases()]
    assert len(names) == len(set(names))
