"""Quadrature generator figure: image rejection allowed by the I/Q phase error alone."""

import cmath
import math
import sys

from proquad.errors import image_rejection_dbc
from proquad.record import RecordError, period_main, tone_phasors

COLUMNS = ("li_d", "lq_d")


def phase_error_deg(time, i_signal, q_signal, flo, period):
    """How far the Q fundamental leads the I fundamental beyond 90 degrees."""
    tones = {"fundamental": flo}
    i_phasor = tone_phasors(time, i_signal, tones, period)["fundamental"]
    q_phasor = tone_phasors(time, q_signal, tones, period)["fundamental"]
    if abs(i_phasor) <= 0 or abs(q_phasor) <= 0:
        raise RecordError("no LO at the generator outputs")
    lead = math.degrees(cmath.phase(q_phasor / i_phasor))
    return (lead - 90 + 180) % 360 - 180


def measure(time, columns, flo, period):
    """Figures over the last period of the record, a whole number of LO periods."""
    error = phase_error_deg(time, columns["li_d"], columns["lq_d"], flo, period)
    if abs(error) >= 180 - 1e-9:
        raise RecordError("I and Q are in opposite sequence")
    return {
        "phase_irr_dbc": image_rejection_dbc(1.0, error),
        "phase_error_deg": error,
    }


def main(argv=None):
    return period_main("qgen", __doc__, "qgen.txt", COLUMNS, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
