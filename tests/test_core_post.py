# ---------------------------------------------------------------------------
# test_core_post.py  known answers for the LO core figures
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from dapix import coherent, core_post

F_LO = 2.44e9


def limited(phase):
    """A limiter-like output, flat-topped with finite edges."""
    return 0.4 * np.tanh(3 * np.cos(phase))


def write_core(path, error_deg=0.0, gain_db=0.0, stop_cycles=32.2, swap=False, uneven=False):
    count = int(stop_cycles * 400)
    if uneven:
        rng = np.random.default_rng(3)
        time = np.sort(rng.uniform(0, stop_cycles / F_LO, count))
        time[0] = 0.0
    else:
        time = np.linspace(0, stop_cycles / F_LO, count)
    w = 2 * math.pi * F_LO * time
    loi = limited(w)
    loq = 10 ** (gain_db / 20) * limited(w + math.radians(90 + error_deg))
    if swap:
        loi, loq = loq, loi
    icore = np.full_like(time, 5.2e-3)
    data = np.column_stack([time, loi, loq, icore])
    np.savetxt(path, data, header="time loi loq icore", comments="", fmt="%.12e")
    return path


def test_known_error_and_ratio(tmp_path):
    result = core_post.figures(write_core(tmp_path / "core.txt", error_deg=2.0, gain_db=0.83))
    assert result["quad_error_deg"] == pytest.approx(2.0, abs=0.01)
    assert result["quad_error_crossing_deg"] == pytest.approx(2.0, abs=0.02)
    assert result["iq_ratio_db"] == pytest.approx(0.83, abs=0.005)
    assert result["core_current_ma"] == pytest.approx(5.2, rel=1e-9)


def test_negative_error_keeps_its_sign(tmp_path):
    result = core_post.figures(write_core(tmp_path / "core.txt", error_deg=-1.5))
    assert result["quad_error_deg"] == pytest.approx(-1.5, abs=0.01)
    assert result["quad_error_crossing_deg"] == pytest.approx(-1.5, abs=0.02)


def test_factor_of_two_in_amplitude(tmp_path):
    result = core_post.figures(write_core(tmp_path / "core.txt", gain_db=20 * math.log10(2)))
    assert result["iq_ratio_db"] == pytest.approx(6.02, abs=0.01)
    assert result["loq_amp_v"] == pytest.approx(2 * result["loi_amp_v"], rel=1e-4)


def test_swapped_pair_reads_half_a_turn(tmp_path):
    result = core_post.figures(write_core(tmp_path / "core.txt", swap=True))
    assert abs(result["quad_error_deg"]) == pytest.approx(180.0, abs=0.01)
    assert abs(result["quad_error_crossing_deg"]) == pytest.approx(180.0, abs=0.02)


def test_uneven_steps_agree(tmp_path):
    even = core_post.figures(write_core(tmp_path / "even.txt", error_deg=0.7))
    uneven = core_post.figures(write_core(tmp_path / "uneven.txt", error_deg=0.7, uneven=True))
    assert uneven["quad_error_deg"] == pytest.approx(even["quad_error_deg"], abs=0.02)


def test_truncated_record_fails(tmp_path):
    with pytest.raises(coherent.RecordError, match="before the window's end"):
        core_post.figures(write_core(tmp_path / "core.txt", stop_cycles=25))


def test_garbled_record_fails(tmp_path):
    record = write_core(tmp_path / "core.txt")
    lines = record.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    record.write_text("\n".join(lines) + "\n")
    assert core_post.main([str(record)]) == 1


@pytest.mark.parametrize("angle, folded", [(190.0, -170.0), (-190.0, 170.0), (180.0, 180.0), (-180.0, 180.0), (45.0, 45.0)])
def test_wrap(angle, folded):
    assert core_post.wrap_deg(angle) == pytest.approx(folded)
