"""Mixer figures: modulation index, baseband pair saturation margin and conversion gain."""

import argparse
import math
import sys

from proquad.record import RecordError, last_period, lo_frequency, read_columns, record_path, report, tone_phasors

PAIRS = ("i_p", "i_n", "q_p", "q_n")


def columns_of(pair):
    return (f"id_{pair}", f"vds_{pair}", f"vdsat_{pair}")


def measure(time, columns, flo, fbb, baseband_peak):
    """Worst modulation index and least saturation margin of the four pair devices, and the
    upper sideband at the output over the differential baseband amplitude."""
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
    output = columns["v(out_p)"] - columns["v(out_n)"]
    usb = abs(tone_phasors(time, output, {"usb": flo + fbb}, period)["usb"])
    return {
        "mod_index": max(indices),
        "sat_margin_v": min(margins),
        "conversion_gain_db": 20 * math.log10(max(usb, 1e-30) / baseband_peak),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", default="mixer.txt",
                        help="wrdata file, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("--flo", type=float, default=None, help="LO frequency, default $SIGNOFF_FLO")
    parser.add_argument("--fbb", type=float, default=20e6, help="baseband frequency")
    parser.add_argument("--baseband", type=float, default=0.3, help="baseband peak differential voltage")
    args = parser.parse_args(argv)
    flo = lo_frequency(parser, args.flo)
    names = ["v(out_p)", "v(out_n)"] + [name for pair in PAIRS for name in columns_of(pair)]

    def figures():
        time, columns = read_columns(record_path(args.record), names)
        return measure(time, columns, flo, args.fbb, args.baseband)

    return report("mixer", figures)


if __name__ == "__main__":
    sys.exit(main())
