# ---------------------------------------------------------------------------
# path_post.py  figures of the path and mismatch benches
# ---------------------------------------------------------------------------
"""Read the record that a path or mismatch deck wrote and print its figures.

Run after the deck, from the project's root, as
``python3 -m dapix.path_post --f-bb 10e6 --start 40e-9 --periods 1``.
The record is $SIGNOFF_DIR/path.txt (or --record).
"""

import argparse
import sys

from dapix import coherent, post

F_LO = 2.44e9
BASEBAND_PEAK = 0.25
COLUMNS = ("rf", "isupply", "drain_p", "drain_n")


def figures(record, f_lo, f_bb, start, periods, baseband_peak):
    time, waves = coherent.read_wrdata(record, COLUMNS)
    result = coherent.upconverter_figures(
        time, waves["rf"], f_lo, f_bb, start, periods, baseband_peak)
    start, stop = coherent.window(time, f_lo, f_bb, start, periods)
    result["supply_current_ma"] = 1e3 * coherent.mean(time, waves["isupply"], start, stop)
    result["drain_swing_share"] = coherent.worst(
        coherent.swing_share(time, waves[side], start, stop) for side in ("drain_p", "drain_n"))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--record")
    parser.add_argument("--f-lo", type=float, default=F_LO)
    parser.add_argument("--f-bb", type=float, required=True)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--periods", type=float, required=True)
    parser.add_argument("--baseband-peak", type=float, default=BASEBAND_PEAK)
    options = parser.parse_args(argv)

    record = post.record_path(options.record, "path.txt", "path_post")
    return post.report("path_post", lambda: figures(
        record, options.f_lo, options.f_bb, options.start, options.periods,
        options.baseband_peak))


if __name__ == "__main__":
    sys.exit(main())
