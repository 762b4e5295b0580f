# ---------------------------------------------------------------------------
# test_startup.py  known answers for the bias settling time
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from dapix import coherent, startup

DESIGN = 50e-6


def ramp_record(tau=0.2e-6, delay=1.0e-6, stop=10e-6):
    time = np.linspace(0.0, stop, 20001)
    under = np.where(time < delay, 0.0, DESIGN * (1 - np.exp(-(time - delay) / tau)))
    return time, under, np.full_like(time, DESIGN)


def test_exponential_settles_at_the_known_time():
    time, under, held = ramp_record()
    seconds, settled = startup.settle_time(time, under, held)
    assert settled
    assert seconds == pytest.approx(1.0e-6 + 0.2e-6 * np.log(50), rel=1e-3)


def test_overshoot_counts_until_it_returns():
    time, under, held = ramp_record()
    under = under + DESIGN * 0.05 * ((time > 3e-6) & (time < 3.5e-6))
    seconds, settled = startup.settle_time(time, under, held)
    assert settled
    assert seconds == pytest.approx(3.5e-6, abs=1e-8)


def test_dead_bias_never_settles():
    time, _, held = ramp_record()
    seconds, settled = startup.settle_time(time, np.full_like(time, 1e-12), held)
    assert not settled
    assert seconds == pytest.approx(10e-6)


def test_bias_that_starts_and_dies_never_settles():
    time, under, held = ramp_record()
    under[time > 8e-6] = 0.0
    seconds, settled = startup.settle_time(time, under, held)
    assert not settled


def test_held_bias_without_current_fails():
    time, under, _ = ramp_record()
    with pytest.raises(coherent.RecordError, match="held bias"):
        startup.settle_time(time, under, np.zeros_like(time))


def test_missing_record_fails(tmp_path):
    assert startup.main([str(tmp_path / "absent.txt")]) == 1


def test_record_is_read_by_name(tmp_path, capsys):
    time, under, held = ramp_record()
    record = tmp_path / "startup.txt"
    np.savetxt(record, np.column_stack([time, held, under]), header="time iheld iunder",
               comments="", fmt="%.9e")
    assert startup.main([str(record)]) == 0
    printed = capsys.readouterr().out
    value = float(printed.split("settle_us =")[1])
    assert value == pytest.approx(1.0 + 0.2 * np.log(50), rel=1e-3)
