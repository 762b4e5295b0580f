# ---------------------------------------------------------------------------
# test_trim.py  trim loop figures with known answers
# ---------------------------------------------------------------------------
import cmath
import math

import numpy as np
import pytest

from dapix import coherent, trim

CODES = np.arange(256)


def ideal_output(unit=1e-7, msb_error=0.0, offset=0.0):
    """Differential current of an ideal steering DAC, 2 units per code, with
    an error on the MSB's weight in units."""
    bits = (CODES[:, None] >> np.arange(8)) & 1
    weights = 2.0 ** np.arange(8)
    weights[7] += msb_error
    steered = bits @ weights
    return unit * (2 * steered - 256) + offset


def test_dac_transfer_of_an_ideal_dac():
    weights, zero, step = trim.dac_transfer(CODES, ideal_output())
    assert weights == pytest.approx([1, 2, 4, 8, 16, 32, 64, 128])
    assert zero == pytest.approx(128)
    assert step == pytest.approx(2e-7)
    assert trim.dac_value(128, weights, zero) == pytest.approx(0)
    assert trim.dac_value(0, weights, zero) == pytest.approx(-128)


def test_dac_transfer_sees_an_msb_error():
    weights, zero, _ = trim.dac_transfer(CODES, ideal_output(msb_error=0.5))
    # the end-to-end step grows by 0.5/255, so the weights are read against it
    assert weights[7] == pytest.approx(128.5 / (1 + 0.5 / 255))
    assert weights[0] == pytest.approx(1 / (1 + 0.5 / 255))


def test_dac_figures_known_answer():
    # 0.2 uA per code into 2 mS is 0.1 mV per code, 12.7 mV up and 12.8 down
    figures = trim.dac_figures(CODES, ideal_output(), unit_per_volt=2e-3)
    assert figures["lsb_mv"] == pytest.approx(0.1)
    assert figures["range_mv"] == pytest.approx(12.7)
    assert figures["step_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["mid_error_lsb"] == pytest.approx(0, abs=1e-9)


def test_dac_figures_msb_step_and_mid_errors():
    figures = trim.dac_figures(CODES, ideal_output(msb_error=0.3, offset=0.1e-7), unit_per_volt=2e-3)
    # the carry 127 to 128 steps 1.3 codes and mid-scale sits 0.3 codes
    # plus the offset above zero, both against the end-to-end step
    step = 2e-7 * (1 + 0.3 / 255)
    assert figures["step_error_lsb"] == pytest.approx(2e-7 * 1.3 / step - 1, rel=1e-6)
    assert figures["mid_error_lsb"] == pytest.approx((0.3 * 2e-7 + 0.1e-7) / step, rel=1e-6)


def test_dac_record_missing_or_garbled_fails():
    with pytest.raises(coherent.RecordError):
        trim.dac_figures(CODES[:-1], ideal_output()[:-1], 2e-3)
    with pytest.raises(coherent.RecordError):
        trim.dac_transfer(CODES, -ideal_output())
    output = ideal_output()
    output[5] = np.nan
    with pytest.raises(coherent.RecordError):
        trim.dac_transfer(CODES, output)


def test_detector_axis_recovers_a_known_axis():
    axis = 0.02 * cmath.exp(1j * math.radians(-25))
    carriers = [0.3 + 0.1j, 2.3 + 0.2j, 0.4 + 2.1j, -1.0 - 0.5j]
    readings = [(carrier * axis.conjugate()).real + 4e-3 for carrier in carriers]
    found, offset = trim.detector_axis(carriers, readings)
    assert found == pytest.approx(axis)
    assert offset == pytest.approx(4e-3)
    assert trim.axis_angle_deg(1.0, found) == pytest.approx(25)
    assert trim.axis_angle_deg(1j, found * 1j) == pytest.approx(25)


def test_detector_axis_needs_a_plane():
    with pytest.raises(coherent.RecordError):
        trim.detector_axis([1, 2, 3], [0.1, 0.2, 0.3])
    with pytest.raises(coherent.RecordError):
        trim.detector_axis([1, 1j], [0.1, 0.2])


def test_reversed_detector_reads_180_degrees():
    assert abs(trim.axis_angle_deg(1.0, -0.01)) == pytest.approx(180)


def test_decision_error_refers_to_the_undoubled_carrier():
    # the comparator sees 2 x 0.01 V per step, so 4.5 mV is 0.225 steps
    assert trim.decision_error_lsb(1e-3, 1e-3, 1.0, 0.01) == pytest.approx(0.225)
    # at 60 degrees the projection halves and the error doubles
    axis = 0.01 * cmath.exp(1j * math.radians(60))
    assert trim.decision_error_lsb(-1e-3, 1e-3, 1.0, axis) == pytest.approx(0.45)


def test_trimmed_carrier_by_superposition():
    weights, zero, _ = trim.dac_transfer(CODES, ideal_output())
    transfer = (weights, zero)
    leak = -5 - 3j
    carrier = trim.trimmed_carrier(leak, (1.0, 1j), (transfer, transfer), (133, 131))
    assert carrier == pytest.approx(0)
    carrier = trim.trimmed_carrier(leak, (1.0, 1j), (transfer, transfer), (131, 133))
    assert carrier == pytest.approx(-2 + 2j)


def test_rejection_db():
    assert trim.rejection_db(0.5, 0.5e-3) == pytest.approx(60)
    with pytest.raises(coherent.RecordError):
        trim.rejection_db(0.0, 1e-3)
