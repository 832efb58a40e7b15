"""Mixer figures: modulation index, saturation margins, LO compression and conversion gain."""

import argparse
import math
import sys

import numpy as np

from proquad.record import RecordError, last_period, lo_frequency, read_columns, record_path, report, tone_phasors

PAIRS = ("i_p", "i_n", "q_p", "q_n")
PATHS = ("i", "q")
QUADS = (1, 2, 3, 4)


def column_names():
    names = ["v(out_p)", "v(out_n)", "gate_i", "gate_q"]
    names += [f"id_{pair}" for pair in PAIRS] + [f"pair_{pair}" for pair in PAIRS]
    names += [f"quad_{path}_{quad}" for path in PATHS for quad in QUADS]
    names += [f"sink_{pair}" for pair in PAIRS]
    return names


def zero_crossings(time, signal):
    """Times where the signal changes sign, by linear interpolation."""
    index = np.nonzero(np.signbit(signal[:-1]) != np.signbit(signal[1:]))[0]
    if len(index) < 2:
        raise RecordError("fewer than two LO zero crossings at the quad gates")
    fraction = signal[index] / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def quad_margin(time, columns, path, period):
    """Least Vds - Vdsat of a mixer's four quad devices at the LO zero crossings."""
    window = time >= time[-1] - period
    crossings = zero_crossings(time[window], columns[f"gate_{path}"][window])
    return min(np.interp(crossings, time, columns[f"quad_{path}_{quad}"]).min() for quad in QUADS)


def measure(time, columns, flo, fbb, baseband_peak):
    """Worst modulation index and least margins over the baseband period, the I/Q
    balance at the quad gates, and the upper sideband over the baseband amplitude."""
    period = 1.0 / fbb
    indices, pair_margins, sink_margins = [], [], []
    for pair in PAIRS:
        current = columns[f"id_{pair}"]
        _, window = last_period(time, current, period)
        mean = window.mean()
        if mean <= 0:
            raise RecordError(f"pair {pair} carries no current")
        swing = abs(tone_phasors(time, current, {"baseband": fbb}, period)["baseband"])
        indices.append(swing / mean)
        pair_margins.append(last_period(time, columns[f"pair_{pair}"], period)[1].min())
        sink_margins.append(last_period(time, columns[f"sink_{pair}"], period)[1].min())

    gates = {path: abs(tone_phasors(time, columns[f"gate_{path}"], {"lo": flo}, period)["lo"]) for path in PATHS}
    if min(gates.values()) <= 0:
        raise RecordError("no LO at the quad gates")

    output = columns["v(out_p)"] - columns["v(out_n)"]
    usb = abs(tone_phasors(time, output, {"usb": flo + fbb}, period)["usb"])
    return {
        "mod_index": max(indices),
        "sat_margin_v": min(pair_margins),
        "quad_margin_v": min(quad_margin(time, columns, path, period) for path in PATHS),
        "sink_margin_v": min(sink_margins),
        "quad_swing_v": min(gates.values()),
        "compression_db": 20 * math.log10(gates["q"] / gates["i"]),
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

    def figures():
        time, columns = read_columns(record_path(args.record), column_names())
        return measure(time, columns, flo, args.fbb, args.baseband)

    return report("mixer", figures)


if __name__ == "__main__":
    sys.exit(main())
