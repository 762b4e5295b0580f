# ---------------------------------------------------------------------------
# test_coherent.py  known answers for the coherent extraction
# ---------------------------------------------------------------------------
import math
import pathlib

import numpy as np
import pytest

from dapix import coherent, path_post

F_LO = 2.44e9
F_BB = 10e6
CASES = pathlib.Path(__file__).parent / "cases"


def time_points(stop, step=2e-12, uneven=False, seed=7):
    if not uneven:
        return np.linspace(0.0, stop, int(round(stop / step)) + 1)
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3 * step, 1.7 * step, int(1.2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def upconverted(time, gain_db=0.0, phase_deg=0.0, swap=False, amplitude=0.5):
    """I cos(wLO t) + Q cos(wLO t + 90 + p) with Q scaled by the gain error."""
    wb = 2 * math.pi * F_BB * time
    wl = 2 * math.pi * F_LO * time
    i, q = np.cos(wb), np.sin(wb)
    if swap:
        i, q = q, i
    g = 10 ** (gain_db / 20)
    return amplitude * (i * np.cos(wl) - g * q * np.sin(wl + math.radians(phase_deg)))


def write_record(path, time, columns):
    names = ["time"] + list(columns)
    data = np.column_stack([time] + [columns[name] for name in columns])
    np.savetxt(path, data, header=" ".join(names), comments="", fmt="%.12e")


# ---------------------------------------------------------------------------
# Sideband rejection
# ---------------------------------------------------------------------------

def test_imbalance_gives_formula_rejection():
    time = time_points(100e-9)
    output = upconverted(time, gain_db=1.0, phase_deg=2.0)
    figures = coherent.upconverter_figures(time, output, F_LO, F_BB, 0.0, 1, 0.25)
    expected = coherent.rejection_formula_db(10 ** (1 / 20), 2.0)
    assert expected == pytest.approx(24.42, abs=0.01)
    assert figures["sideband_rejection_db"] == pytest.approx(expected, abs=0.01)


def test_swapped_iq_flips_the_wanted_sideband():
    time = time_points(100e-9)
    straight = coherent.upconverter_figures(
        time, upconverted(time, 1.0, 2.0), F_LO, F_BB, 0.0, 1, 0.25)
    swapped = coherent.upconverter_figures(
        time, upconverted(time, 1.0, 2.0, swap=True), F_LO, F_BB, 0.0, 1, 0.25)
    assert straight["sideband_rejection_db"] > 20
    assert swapped["sideband_rejection_db"] < -20


def test_uneven_steps_give_the_even_answer():
    even = time_points(100e-9)
    uneven = time_points(100e-9, uneven=True)
    a = coherent.upconverter_figures(even, upconverted(even, 0.3, 1.0), F_LO, F_BB, 0.0, 1, 0.25)
    b = coherent.upconverter_figures(uneven, upconverted(uneven, 0.3, 1.0), F_LO, F_BB, 0.0, 1, 0.25)
    assert len(even) != len(uneven)
    for name in ("sideband_rejection_db", "conversion_gain_db"):
        assert b[name] == pytest.approx(a[name], abs=0.02)


def test_window_after_settling():
    time = time_points(140e-9)
    output = upconverted(time, 1.0, 2.0)
    output[time < 40e-9] *= 3.0
    figures = coherent.upconverter_figures(time, output, F_LO, F_BB, 40e-9, 1, 0.25)
    assert figures["sideband_rejection_db"] == pytest.approx(
        coherent.rejection_formula_db(10 ** (1 / 20), 2.0), abs=0.01)


# ---------------------------------------------------------------------------
# Amplitudes and bins
# ---------------------------------------------------------------------------

def test_amplitude_is_the_peak_not_twice_or_half():
    time = time_points(100e-9)
    output = upconverted(time, amplitude=0.5)
    figures = coherent.upconverter_figures(time, output, F_LO, F_BB, 0.0, 1, 0.25)
    assert figures["wanted_peak_v"] == pytest.approx(0.5, rel=1e-3)
    assert figures["conversion_gain_db"] == pytest.approx(20 * math.log10(2), abs=0.01)


def test_carrier_and_cim3_land_in_their_bins():
    time = time_points(100e-9)
    wl = 2 * math.pi * F_LO * time
    wanted = 0.4 * np.cos(wl + 2 * math.pi * F_BB * time)
    carrier = 0.004 * np.cos(wl + 0.3)
    cim3 = 0.008 * np.cos(wl - 2 * math.pi * 3 * F_BB * time)
    figures = coherent.upconverter_figures(
        time, wanted + carrier + cim3, F_LO, F_BB, 0.0, 1, 0.25)
    assert figures["carrier_rejection_db"] == pytest.approx(40.0, abs=0.02)
    assert figures["cim3_dbc"] == pytest.approx(-33.98, abs=0.02)
    assert figures["sideband_rejection_db"] > 100


def test_tone_in_the_next_bin_stays_out():
    time = time_points(100e-9)
    stray = np.cos(2 * math.pi * (F_LO + 2 * F_BB) * time)
    amplitude = coherent.phasor(time, stray, F_LO + F_BB, 0.0, 100e-9)
    assert abs(amplitude) < 1e-4


# ---------------------------------------------------------------------------
# Refused records
# ---------------------------------------------------------------------------

def test_truncated_record_fails():
    time = time_points(90e-9)
    output = upconverted(time)
    with pytest.raises(coherent.RecordError, match="before the window's end"):
        coherent.upconverter_figures(time, output, F_LO, F_BB, 0.0, 1, 0.25)


def test_fractional_periods_fail():
    time = time_points(100e-9)
    with pytest.raises(coherent.RecordError, match="whole number"):
        coherent.window(time, F_LO, F_BB, 0.0, 0.5)


def test_incoherent_lo_fails():
    time = time_points(100e-9)
    with pytest.raises(coherent.RecordError, match="whole multiple"):
        coherent.window(time, 2.4405e9, F_BB, 0.0, 1)


def test_missing_record_fails(tmp_path):
    with pytest.raises(coherent.RecordError, match="no such record"):
        coherent.read_wrdata(tmp_path / "absent.txt", ("rf",))


def test_garbled_record_fails():
    with pytest.raises(coherent.RecordError):
        coherent.read_wrdata(CASES / "garbled_path.txt", path_post.COLUMNS)


def test_missing_column_fails(tmp_path):
    time = time_points(1e-9)
    write_record(tmp_path / "path.txt", time, {"rf": np.zeros_like(time)})
    with pytest.raises(coherent.RecordError, match="no column"):
        coherent.read_wrdata(tmp_path / "path.txt", path_post.COLUMNS)


def test_short_row_fails(tmp_path):
    record = tmp_path / "path.txt"
    record.write_text("time rf\n0 0.1\n1e-12\n2e-12 0.3\n")
    with pytest.raises(coherent.RecordError, match="fields"):
        coherent.read_wrdata(record, ("rf",))


# ---------------------------------------------------------------------------
# Worst of several
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("values", [(0.31, 0.47), (0.47, 0.31)])
def test_worst_share_is_the_larger_in_either_order(values):
    assert coherent.worst(values) == 0.47


@pytest.mark.parametrize("values", [(31.0, 28.5), (28.5, 31.0)])
def test_worst_rejection_is_the_smaller_in_either_order(values):
    assert coherent.worst(values, largest=False) == 28.5


def test_drain_share_takes_the_worse_side_in_either_order(tmp_path):
    time = time_points(100e-9)
    wl = 2 * math.pi * F_LO * time
    base = {"rf": upconverted(time), "isupply": np.full_like(time, 0.02)}
    for small, large in (("drain_p", "drain_n"), ("drain_n", "drain_p")):
        columns = dict(base)
        columns[small] = 4e-3 * (1 + 0.2 * np.cos(wl))
        columns[large] = 4e-3 * (1 + 0.5 * np.cos(wl))
        record = tmp_path / f"{small}.txt"
        write_record(record, time, columns)
        result = path_post.figures(record, F_LO, F_BB, 0.0, 1, 0.25)
        assert result["drain_swing_share"] == pytest.approx(0.5, rel=1e-3)
        assert result["supply_current_ma"] == pytest.approx(20.0, rel=1e-6)
