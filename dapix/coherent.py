# ---------------------------------------------------------------------------
# coherent.py  single-bin extraction from transient records
# ---------------------------------------------------------------------------
"""Coherent single-bin extraction on ngspice's own time points.

ngspice steps unevenly, so the waveform is taken as piecewise linear between
its points and multiplied by exp(-j w t) exactly, segment by segment. No
window is applied. The record must hold a whole number of baseband periods,
and the LO must be a whole multiple of the baseband, so that every tone at
fLO + k fBB falls on its own bin and nothing leaks into a neighbour.
"""

import math
import pathlib

import numpy as np

# Relative tolerance on whole periods and on the end of the record
PERIOD_TOLERANCE = 1e-6


class RecordError(ValueError):
    """A record that cannot give a coherent figure."""


# ---------------------------------------------------------------------------
# Reading ngspice wrdata files
# ---------------------------------------------------------------------------

def read_wrdata(path, names, scale="time"):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale (time unless named) and one array for each requested
    vector name. A missing file, header or column, a non-numeric or
    non-finite value, a short row or a scale that runs backwards raises
    RecordError.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise RecordError(f"{path}: fewer than two samples")
    header = lines[0].split()
    if not header or header[0] != scale:
        raise RecordError(f"{path}: first column is not {scale} (wr_singlescale and wr_vecnames)")
    index = {}
    for name in names:
        if name not in header:
            raise RecordError(f"{path}: no column {name!r} in {header}")
        index[name] = header.index(name)

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise RecordError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: non-finite value")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise RecordError(f"{path}: {scale} runs backwards")
    return time, {name: data[:, column] for name, column in index.items()}


# ---------------------------------------------------------------------------
# Exact integral of a piecewise-linear waveform against exp(-j w t)
# ---------------------------------------------------------------------------

def _kernels(u):
    """E1 = (e^u - 1)/u and E2 = integral of x e^(u x) over [0, 1]."""
    e1 = np.empty_like(u)
    e2 = np.empty_like(u)
    small = np.abs(u) < 1e-3
    us = u[small]
    e1[small] = 1 + us / 2 + us**2 / 6 + us**3 / 24
    e2[small] = 0.5 + us / 3 + us**2 / 8 + us**3 / 30
    ul = u[~small]
    exp = np.exp(ul)
    e1[~small] = (exp - 1) / ul
    e2[~small] = (exp * (ul - 1) + 1) / ul**2
    return e1, e2


def _cut(time, value, start, stop):
    """The waveform between start and stop, with end points interpolated."""
    inside = (time > start) & (time < stop)
    cut_time = np.concatenate(([start], time[inside], [stop]))
    cut_value = np.interp(cut_time, time, value)
    return cut_time, cut_value


def phasor(time, value, frequency, start, stop):
    """Complex peak amplitude A of the tone at frequency in [start, stop].

    value ~ Re(A exp(j 2 pi f t)). The span must be a whole number of periods
    of frequency, which the caller checks for the baseband.
    """
    t, v = _cut(np.asarray(time, float), np.asarray(value, float), start, stop)
    step = np.diff(t)
    keep = step > 0
    t0 = t[:-1][keep]
    va = v[:-1][keep]
    vb = v[1:][keep]
    step = step[keep]
    s = -2j * math.pi * frequency
    e1, e2 = _kernels(s * step)
    integral = np.sum(np.exp(s * t0) * step * (va * e1 + (vb - va) * e2))
    return 2 * integral / (stop - start)


def mean(time, value, start, stop):
    """Time average of the piecewise-linear waveform over [start, stop]."""
    t, v = _cut(np.asarray(time, float), np.asarray(value, float), start, stop)
    return float(np.sum(np.diff(t) * (v[1:] + v[:-1]) / 2) / (stop - start))


# ---------------------------------------------------------------------------
# The coherent window
# ---------------------------------------------------------------------------

def window(time, f_lo, f_bb, start, periods):
    """Start and stop of a record of whole baseband periods.

    Refuses an LO that is not a whole multiple of the baseband, a count of
    periods that is not a positive whole number, and a record that ends before
    the window does (a truncated run).
    """
    ratio = f_lo / f_bb
    if abs(ratio - round(ratio)) > PERIOD_TOLERANCE * ratio:
        raise RecordError(f"LO {f_lo:g} Hz is not a whole multiple of the baseband {f_bb:g} Hz")
    if periods < 1 or abs(periods - round(periods)) > PERIOD_TOLERANCE:
        raise RecordError(f"{periods} is not a whole number of baseband periods")
    stop = start + round(periods) / f_bb
    span = stop - start
    if time[0] > start + PERIOD_TOLERANCE * span:
        raise RecordError(f"record starts at {time[0]:g} s, after the window's start {start:g} s")
    if time[-1] < stop - PERIOD_TOLERANCE * span:
        raise RecordError(
            f"record ends at {time[-1]:g} s, before the window's end {stop:g} s: "
            f"{(time[-1] - start) * f_bb:.4f} baseband periods, {round(periods)} needed")
    return start, stop


# ---------------------------------------------------------------------------
# Up-converter figures
# ---------------------------------------------------------------------------

def db(ratio):
    return 20 * math.log10(ratio)


def sideband_tones(time, output, f_lo, f_bb, start, periods):
    """Phasors of the wanted (fLO + fBB), image, carrier and fLO - 3 fBB tones.

    The wanted sideband is the upper one: I = A cos and Q = A sin with LOQ
    leading LOI by 90 degrees. A swapped I/Q pair puts the larger tone in the
    image bin, and the rejection then comes out negative.
    """
    start, stop = window(time, f_lo, f_bb, start, periods)
    tones = {
        "wanted": f_lo + f_bb,
        "image": f_lo - f_bb,
        "carrier": f_lo,
        "cim3": f_lo - 3 * f_bb,
    }
    return {name: phasor(time, output, frequency, start, stop)
            for name, frequency in tones.items()}


def upconverter_figures(time, output, f_lo, f_bb, start, periods, baseband_peak):
    """Sideband and carrier rejection, CIM3 and conversion gain in dB."""
    tones = sideband_tones(time, output, f_lo, f_bb, start, periods)
    wanted = abs(tones["wanted"])
    if wanted == 0 or baseband_peak <= 0:
        raise RecordError("no wanted tone, or no baseband amplitude")
    floor = 1e-30
    return {
        "sideband_rejection_db": db(wanted / max(abs(tones["image"]), floor)),
        "carrier_rejection_db": db(wanted / max(abs(tones["carrier"]), floor)),
        "cim3_dbc": db(max(abs(tones["cim3"]), floor) / wanted),
        "conversion_gain_db": db(wanted / baseband_peak),
        "wanted_peak_v": wanted,
    }


def rejection_formula_db(gain_ratio, phase_error_deg):
    """Sideband rejection for gain ratio g and phase error p."""
    g = gain_ratio
    c = math.cos(math.radians(phase_error_deg))
    return 10 * math.log10((1 + 2 * g * c + g * g) / (1 - 2 * g * c + g * g))


def swing_share(time, current, start, stop):
    """Peak swing of a drain current about its mean, over its mean."""
    average = mean(time, current, start, stop)
    if average <= 0:
        raise RecordError("drain current has no positive mean")
    inside = (time >= start) & (time <= stop)
    return float(np.max(np.abs(current[inside] - average)) / average)


def worst(values, largest=True):
    """The worst of several figures: the largest, or the smallest."""
    values = list(values)
    if not values:
        raise RecordError("no figures to choose from")
    return max(values) if largest else min(values)
