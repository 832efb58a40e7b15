"""LO chain figures: third harmonic and swing at the filter input, buffer input, quad gate swing,
I/Q skew, duty cycle, switch drop."""

import math
import sys

import numpy as np

from proquad.polyphase import band_of
from proquad.record import RecordError, last_period, period_main, tone_phasors

COLUMNS = ("lo_d", "buffer_i", "buffer_q", "quad_i", "quad_q", "sw_low", "in_low", "sw_high", "in_high")


def crossing_phase(time, signal, flo):
    """Circular mean phase (radians) of the zero crossings, referred to t = 0 and to a
    rising crossing. Falling crossings count half a period back, so a duty-cycle error,
    which moves the two edges apart, leaves the mean where it was."""
    below = signal[:-1] < 0
    above = signal[1:] >= 0
    phasors = []
    for index, turn in ((np.nonzero(below & above)[0], 1.0), (np.nonzero(~below & ~above)[0], -1.0)):
        if len(index) < 2:
            raise RecordError("fewer than two rising and two falling zero crossings in the record")
        fraction = -signal[index] / (signal[index + 1] - signal[index])
        crossings = time[index] + fraction * (time[index + 1] - time[index])
        phasors.append(turn * np.mean(np.exp(2j * np.pi * flo * crossings)))
    return np.angle(phasors[0] + phasors[1])


def skew_deg(time, i_signal, q_signal, flo):
    """How far Q leads I beyond 90 degrees, at the zero crossings."""
    lead = math.degrees(crossing_phase(time, i_signal, flo) - crossing_phase(time, q_signal, flo))
    return (lead - 90 + 180) % 360 - 180


def duty_error_deg(samples):
    """Time above the mean over the window, minus half, in degrees of the LO.

    The samples must be uniform over whole LO periods, so the window wraps onto itself.
    """
    level = samples - samples.mean()
    following = np.roll(level, -1)
    crossing = (level >= 0) != (following >= 0)
    if not crossing.any():
        raise RecordError("a quad gate signal never crosses its mean")
    high = ((level >= 0) & (following >= 0)).astype(float)
    # linear between samples, so a crossing segment is high for its part above the mean
    high[crossing] = np.maximum(level, following)[crossing] / np.abs(level - following)[crossing]
    return 360 * (high.mean() - 0.5)


def worst_duty_error_deg(i_samples, q_samples):
    return max(duty_error_deg(i_samples), duty_error_deg(q_samples), key=abs)


def measure(time, columns, flo, period):
    """Figures over the last period of the record (a whole number of LO periods)."""
    tones = {"fundamental": flo, "third": 3 * flo}
    filter_input = tone_phasors(time, columns["lo_d"], tones, period)
    buffer_input = min(abs(tone_phasors(time, columns[name], {"fundamental": flo}, period)["fundamental"])
                       for name in ("buffer_i", "buffer_q"))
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
        "buffer_in_v": buffer_input,
        "quad_swing_v": min(abs(i_gate["fundamental"]), abs(q_gate["fundamental"])),
        "quad_balance_db": 20 * math.log10(abs(q_gate["fundamental"]) / abs(i_gate["fundamental"])),
        "skew_deg": skew_deg(window_time, i_window - i_window.mean(), q_window - q_window.mean(), flo),
        "duty_error_deg": worst_duty_error_deg(i_window, q_window),
        "switch_drop_pct": 100 * np.max(np.abs(switch_window)) / abs(switch_input),
    }


def main(argv=None):
    return period_main("lo_chain", __doc__, "lo_chain.txt", COLUMNS, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
