# ---------------------------------------------------------------------------
# core_post.py  quadrature figures of the LO core bench
# ---------------------------------------------------------------------------
"""Quadrature error and I/Q amplitude ratio at the limiter-2 outputs.

The fundamentals come from the exact single-bin integral of dapix.coherent
over whole LO cycles. The crossing figure takes the phase of every zero
crossing, rising and falling, as a unit vector and averages those, so that
a swapped pair reads 180 degrees and never cancels to zero.
"""

import cmath
import math
import pathlib
import sys

import numpy as np

from dapix import coherent, netlist, post

F_LO = 2.44e9
COLUMNS = ("loi", "loq", "icore")
NETWORK_OUTPUTS = ("ilim_p", "qlim_p", "ilim_n", "qlim_n")


def wrap_deg(angle):
    """Angle in degrees folded into (-180, 180]."""
    folded = math.fmod(angle + 180.0, 360.0)
    if folded <= 0:
        folded += 360.0
    return folded - 180.0


def crossing_phase(time, value, f_lo, start, stop):
    """Mean phase of the fundamental implied by the zero crossings, radians."""
    inside = (time >= start) & (time <= stop)
    t = time[inside]
    v = value[inside]
    now, later = v[:-1], v[1:]
    rising = (now < 0) & (later >= 0)
    falling = (now >= 0) & (later < 0)
    edges = rising | falling
    if rising.sum() < 2 or falling.sum() < 2:
        raise coherent.RecordError("fewer than two rising and two falling crossings")
    fraction = now[edges] / (now[edges] - later[edges])
    when = t[:-1][edges] + fraction * (t[1:][edges] - t[:-1][edges])
    # cos(w t + theta) rises through zero at w t + theta = -pi/2, falls at +pi/2
    offset = np.where(rising[edges], -math.pi / 2, math.pi / 2)
    theta = offset - 2 * math.pi * f_lo * when
    return cmath.phase(np.mean(np.exp(1j * theta)))


def figures(record, f_lo=F_LO, start_cycles=12, cycles=20):
    time, waves = coherent.read_wrdata(record, COLUMNS)
    start = start_cycles / f_lo
    start, stop = coherent.window(time, f_lo, f_lo, start, cycles)
    loi = coherent.phasor(time, waves["loi"], f_lo, start, stop)
    loq = coherent.phasor(time, waves["loq"], f_lo, start, stop)
    if abs(loi) == 0 or abs(loq) == 0:
        raise coherent.RecordError("an LO output carries no fundamental")
    crossing_i = crossing_phase(time, waves["loi"], f_lo, start, stop)
    crossing_q = crossing_phase(time, waves["loq"], f_lo, start, stop)
    return {
        "quad_error_deg": wrap_deg(math.degrees(cmath.phase(loq / loi)) - 90),
        "quad_error_crossing_deg": wrap_deg(math.degrees(crossing_q - crossing_i) - 90),
        "iq_ratio_db": coherent.db(abs(loq) / abs(loi)),
        "loi_amp_v": abs(loi),
        "loq_amp_v": abs(loq),
        "core_current_ma": 1e3 * coherent.mean(time, waves["icore"], start, stop),
    }


def network_capacitance(cells):
    """Plain capacitance on the network's low-pass and high-pass outputs, fF.

    cells is the cell netlist that the bench ran (cells.spice in its run
    folder): the schematic's wire estimates, or the extracted core's
    parasitics. The differences are high-pass less low-pass, per side.
    """
    subcircuits, _ = netlist.parse(netlist.logical_lines(cells))
    totals = netlist.capacitance(subcircuits, "lo_core", NETWORK_OUTPUTS)
    femto = {net: 1e15 * farads for net, farads in totals.items()}
    result = {f"cap_{net}_ff": femto[net] for net in NETWORK_OUTPUTS}
    result["cap_diff_p_ff"] = femto["qlim_p"] - femto["ilim_p"]
    result["cap_diff_n_ff"] = femto["qlim_n"] - femto["ilim_n"]
    return result


def bench_figures(record):
    """The record's figures and the network capacitance of the cells run."""
    result = figures(record)
    result.update(network_capacitance(pathlib.Path(record).parent / "cells.spice"))
    return result


def main(argv=None):
    return post.record_main("core_post", "core.txt", bench_figures, argv)


if __name__ == "__main__":
    sys.exit(main())
