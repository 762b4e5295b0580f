# ---------------------------------------------------------------------------
# startup.py  bias settling time from the start-up record
# ---------------------------------------------------------------------------
"""Settling time of the bias under test against a bias held on.

The record holds the reference current of the bias whose supply ramps, and
the current of an identical bias held on by .nodeset from a steady supply
(the design current). The settling time runs from the start of the record to
the last moment that the current under test lies outside 2 % of the design
current. A bias that never gets within the band, or leaves it again at the
end, settles at the end of the record, which fails the row.
"""

import sys

import numpy as np

from dapix import coherent, post

BAND = 0.02
COLUMNS = ("iunder", "iheld")


def settle_time(time, under_test, held, band=BAND):
    """Seconds from the record's start until under_test stays within band."""
    time = np.asarray(time, float)
    under_test = np.asarray(under_test, float)
    held = np.asarray(held, float)
    if np.any(held <= 0):
        raise coherent.RecordError("the held bias carries no current")
    outside = np.abs(under_test - held) > band * held
    if not outside.any():
        raise coherent.RecordError("the current under test never leaves the band: no start-up in the record")
    if outside[-1]:
        return float(time[-1] - time[0]), False
    last = int(np.nonzero(outside)[0][-1])
    # Crossing into the band, interpolated between the last point outside and the next
    error_a = abs(under_test[last] - held[last]) - band * held[last]
    error_b = abs(under_test[last + 1] - held[last + 1]) - band * held[last + 1]
    fraction = error_a / (error_a - error_b)
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return float(crossing - time[0]), True


def figures(record):
    time, waves = coherent.read_wrdata(record, COLUMNS)
    seconds, settled = settle_time(time, waves["iunder"], waves["iheld"])
    if not settled:
        print("startup: the bias under test is outside the 2 % band at the end of the record")
    return {"settle_us": seconds * 1e6}


def main(argv=None):
    return post.record_main("startup", "startup.txt", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
