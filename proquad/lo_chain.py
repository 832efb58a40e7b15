"""LO chain figures: third harmonic at the filter input, quad gate swing, I/Q skew, switch drop."""

import argparse
import math
import sys

import numpy as np

from proquad.polyphase import band_of
from proquad.record import RecordError, last_period, lo_frequency, read_columns, record_path, report, tone_phasors

COLUMNS = ("lo_d", "quad_i", "quad_q", "sw_low", "in_low", "sw_high", "in_high")


def rising_crossing_phase(time, signal, flo):
    """Circular mean phase (radians) of the rising zero crossings, referred to t = 0."""
    below = signal[:-1] < 0
    above = signal[1:] >= 0
    index = np.nonzero(below & above)[0]
    if len(index) < 2:
        raise RecordError("fewer than two rising zero crossings in the record")
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    crossings = time[index] + fraction * (time[index + 1] - time[index])
    return np.angle(np.mean(np.exp(2j * np.pi * flo * crossings)))


def skew_deg(time, i_signal, q_signal, flo):
    """How far Q leads I beyond 90 degrees, at the zero crossings."""
    lead = math.degrees(rising_crossing_phase(time, i_signal, flo) - rising_crossing_phase(time, q_signal, flo))
    return (lead - 90 + 180) % 360 - 180


def measure(time, columns, flo, period):
    """Figures over the last period of the record (a whole number of LO periods)."""
    tones = {"fundamental": flo, "third": 3 * flo}
    filter_input = tone_phasors(time, columns["lo_d"], tones, period)
    i_gate = tone_phasors(time, columns["quad_i"], tones, period)
    q_gate = tone_phasors(time, columns["quad_q"], tones, period)

    window_time, i_window = last_period(time, columns["quad_i"], period)
    _, q_window = last_period(time, columns["quad_q"], period)

    band = band_of(flo)
    switch = columns[f"sw_{band}"]
    _, switch_window = last_period(time, switch, period)
    switch_input = tone_phasors(time, columns[f"in_{band}"], {"fundamental": flo}, period)["fundamental"]

    fundamental = abs(filter_input["fundamental"])
    if fundamental <= 0 or abs(switch_input) <= 0:
        raise RecordError("no LO at the filter input")
    return {
        "h3_filter_dbc": 20 * math.log10(max(abs(filter_input["third"]), 1e-30) / fundamental),
        "filter_swing_v": fundamental,
        "quad_swing_v": min(abs(i_gate["fundamental"]), abs(q_gate["fundamental"])),
        "quad_balance_db": 20 * math.log10(abs(q_gate["fundamental"]) / abs(i_gate["fundamental"])),
        "skew_deg": skew_deg(window_time, i_window - i_window.mean(), q_window - q_window.mean(), flo),
        "switch_drop_pct": 100 * np.max(np.abs(switch_window)) / abs(switch_input),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", default="lo_chain.txt",
                        help="wrdata file, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("--flo", type=float, default=None, help="LO frequency, default $SIGNOFF_FLO")
    parser.add_argument("--period", type=float, default=20e-9, help="record length, whole LO periods")
    args = parser.parse_args(argv)

    flo = lo_frequency(parser, args.flo)

    def figures():
        time, columns = read_columns(record_path(args.record), COLUMNS)
        return measure(time, columns, flo, args.period)

    return report("lo_chain", figures)


if __name__ == "__main__":
    sys.exit(main())
