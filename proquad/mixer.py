"""Mixer figures: modulation index and baseband pair saturation margin over a record."""

import argparse
import sys

import numpy as np

from proquad.record import RecordError, last_period, read_columns, record_path, report, tone_phasors

PAIRS = ("i_p", "i_n", "q_p", "q_n")


def columns_of(pair):
    return (f"id_{pair}", f"vds_{pair}", f"vdsat_{pair}")


def measure(time, columns, fbb):
    """Worst modulation index and least saturation margin of the four pair devices."""
    period = 1.0 / fbb
    indices, margins = [], []
    for pair in PAIRS:
        current, drain, saturation = (columns[name] for name in columns_of(pair))
        _, window = last_period(time, current, period)
        mean = window.mean()
        if mean <= 0:
            raise RecordError(f"pair {pair} carries no current")
        swing = abs(tone_phasors(time, current, {"baseband": fbb}, period)["baseband"])
        indices.append(swing / mean)
        _, margin = last_period(time, drain - saturation, period)
        margins.append(margin.min())
    return {"mod_index": max(indices), "sat_margin_v": min(margins)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", default="mixer.txt",
                        help="wrdata file, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("--fbb", type=float, default=20e6, help="baseband frequency")
    args = parser.parse_args(argv)
    names = [name for pair in PAIRS for name in columns_of(pair)]

    def figures():
        time, columns = read_columns(record_path(args.record), names)
        return measure(time, columns, args.fbb)

    return report("mixer", figures)


if __name__ == "__main__":
    sys.exit(main())
