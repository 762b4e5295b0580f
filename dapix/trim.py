# ---------------------------------------------------------------------------
# trim.py  carrier and detector figures of the trim loop
# ---------------------------------------------------------------------------
"""The carrier-leak trim as a linear loop, from transistor records.

The carrier at the RF port is a phasor c. With the codes at mid-scale it is
the leak L, and each DAC adds its own step per code, so

    c = L + (D_I(code_I) - D_I(128)) u_I + (D_Q(code_Q) - D_Q(128)) u_Q

where D(code) is the DAC's output in steps, from its DC run, and u_I, u_Q
are the carrier per step, from a code step in the leak run. The detector's
output with CHOP high on axis s is Re(c conj(a_s)) + k_s, and with CHOP low
it is -Re(c conj(a_s)) + k_s, so the comparator sees twice the projection.
Three code settings give three readings on each axis, and so a_s and k_s.
The axis angle is the angle between u_s and a_s.
"""

import math

import numpy as np

from dapix import coherent

AXES = ("i", "q")


# ---------------------------------------------------------------------------
# DAC transfer
# ---------------------------------------------------------------------------

def dac_transfer(codes, output):
    """Bit weights and zero of a DAC, in nominal steps, from its DC run.

    output is the differential output at each code (any unit). The nominal
    step is the end-to-end output over 255. Returns (weights[8], zero,
    step) with D(code) = sum of weights over the set bits - zero.
    """
    codes = np.asarray(codes, dtype=int)
    output = np.asarray(output, dtype=float)
    if codes.shape != output.shape or not np.all(np.isfinite(output)):
        raise coherent.RecordError("DAC record: codes and outputs differ in length or are not finite")
    table = dict(zip(codes.tolist(), output.tolist()))
    needed = [0, 255] + [1 << bit for bit in range(8)]
    missing = [code for code in needed if code not in table]
    if missing:
        raise coherent.RecordError(f"DAC record: no output at codes {missing}")
    step = (table[255] - table[0]) / 255
    if not step > 0:
        raise coherent.RecordError("DAC record: output does not rise from code 0 to 255")
    weights = [(table[1 << bit] - table[0]) / step for bit in range(8)]
    zero = -table[0] / step
    return weights, zero, step


def dac_value(code, weights, zero):
    """D(code) in nominal steps."""
    if not 0 <= code <= 255:
        raise ValueError(f"code {code} out of range")
    return sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) - zero


def dac_figures(codes, output, unit_per_volt):
    """LSB (mV at the baseband input), range (mV, the smaller end), largest
    step error and mid-scale error (both in LSB) of a DAC's DC run.

    unit_per_volt converts the output into volts at the baseband input.
    """
    codes = np.asarray(codes, dtype=int)
    output = np.asarray(output, dtype=float)
    order = np.argsort(codes)
    codes, output = codes[order], output[order]
    if codes.tolist() != list(range(256)):
        raise coherent.RecordError("DAC record: every code 0 to 255 is needed once")
    if not unit_per_volt > 0:
        raise coherent.RecordError("DAC record: no baseband transconductance")
    step = (output[255] - output[0]) / 255
    if not step > 0:
        raise coherent.RecordError("DAC record: output does not rise from code 0 to 255")
    mid = output[128]
    lsb_mv = 1e3 * step / unit_per_volt
    range_mv = 1e3 * min(mid - output[0], output[255] - mid) / unit_per_volt
    steps = np.diff(output) / step
    return {
        "lsb_mv": lsb_mv,
        "range_mv": range_mv,
        "step_error_lsb": float(np.max(np.abs(steps - 1))),
        "mid_error_lsb": float(abs(mid) / step),
    }


# ---------------------------------------------------------------------------
# Detector axes
# ---------------------------------------------------------------------------

def detector_axis(carriers, readings):
    """a_s and k_s from readings Re(c conj(a_s)) + k_s at three carriers or more."""
    carriers = np.asarray(carriers, dtype=complex)
    readings = np.asarray(readings, dtype=float)
    if carriers.shape != readings.shape or carriers.size < 3:
        raise coherent.RecordError("detector axis: three carriers and readings are needed")
    # Re(c conj(a)) = Re(c) Re(a) + Im(c) Im(a)
    matrix = np.column_stack([carriers.real, carriers.imag, np.ones(carriers.size)])
    if np.linalg.matrix_rank(matrix) < 3:
        raise coherent.RecordError("detector axis: the carriers do not span the plane")
    (real, imag, offset), *_ = np.linalg.lstsq(matrix, readings, rcond=None)
    return complex(real, imag), float(offset)


def axis_angle_deg(step, axis):
    """Angle between a DAC's carrier step and its detection axis, -180 to 180."""
    if step == 0 or axis == 0:
        raise coherent.RecordError("axis angle: a DAC step or detector axis is zero")
    return math.degrees(np.angle(step / axis))


def decision_error_lsb(offset, sigma, step, axis):
    """Residual offset plus 3.5 sigma of one decision (volts at the
    comparator, which sees twice the projection), in steps of the carrier
    along the axis."""
    gain = 2 * abs((step * np.conj(axis)).real)
    if gain == 0:
        raise coherent.RecordError("decision error: the detector does not see the DAC step")
    return (abs(offset) + 3.5 * sigma) / gain


def trimmed_carrier(leak, steps, transfers, codes):
    """Carrier phasor at the held codes, by superposition from mid-scale."""
    carrier = complex(leak)
    for step, (weights, zero), code in zip(steps, transfers, codes):
        carrier += (dac_value(code, weights, zero) - dac_value(128, weights, zero)) * step
    return carrier


def rejection_db(wanted, carrier):
    """Carrier rejection (dB) of a carrier phasor against a wanted amplitude."""
    if not wanted > 0:
        raise coherent.RecordError("carrier rejection: no wanted sideband")
    if carrier == 0:
        raise coherent.RecordError("carrier rejection: carrier exactly zero")
    return 20 * math.log10(wanted / abs(carrier))
