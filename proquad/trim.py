"""LO leakage trim: the leakage phasor of a record, its slope in the two DAC codes, and the
Newton search that a radio's calibration runs on the measured leakage."""

import math
from dataclasses import dataclass, field

import numpy as np

from proquad.record import RecordError, window_phasors

CODE_LIMIT = 63
PROBE = 16
RUN_LIMIT = 8
# a radio stops once the leakage is well under its aim of -60 dBc
TARGET_DBC = -65.0


def leakage_phasor(time, signal, flo, start, length):
    """Complex peak amplitude at the LO over [start, start + length], whole LO periods."""
    if start < time[0] - 1e-3 * length or start + length > time[-1] + 1e-3 * length:
        raise RecordError(f"the record from {time[0]:.4g} s to {time[-1]:.4g} s does not hold "
                          f"the window from {start:.4g} s to {start + length:.4g} s")
    return window_phasors(time, signal, {"lo": flo}, start, length)["lo"]


def dbc(phasor, usb):
    """Leakage phasor against the wanted sideband's amplitude, in dB."""
    if usb <= 0:
        raise RecordError("the upper sideband is zero")
    return 20 * math.log10(max(abs(phasor), 1e-30) / usb)


def clamp(code):
    return max(-CODE_LIMIT, min(CODE_LIMIT, int(code)))


def probes(start, probe=PROBE):
    """The start codes and one step in each code, away from the end of the range."""
    start_i, start_q = start
    step_i = probe if start_i + probe <= CODE_LIMIT else -probe
    step_q = probe if start_q + probe <= CODE_LIMIT else -probe
    return [(start_i, start_q), (start_i + step_i, start_q), (start_i, start_q + step_q)]


def slopes(schedule, phasors):
    """Leakage change for one code step in I and in Q, from the three probe records."""
    (start_i, start_q), (moved_i, _), (_, moved_q) = schedule
    base, after_i, after_q = phasors
    if moved_i == start_i or moved_q == start_q:
        raise RecordError("a probe does not move its code")
    return (after_i - base) / (moved_i - start_i), (after_q - base) / (moved_q - start_q)


def newton_step(leakage, slope_i, slope_q):
    """Real code changes that cancel a leakage phasor, with leakage linear in both codes."""
    jacobian = np.array([[slope_i.real, slope_q.real], [slope_i.imag, slope_q.imag]])
    if abs(np.linalg.det(jacobian)) < 1e-12 * (abs(slope_i) * abs(slope_q) + 1e-300):
        raise RecordError("the I and Q codes move the leakage along one line, so it cannot be nulled")
    return np.linalg.solve(jacobian, -np.array([leakage.real, leakage.imag]))


def next_codes(codes, leakage, slope_i, slope_q):
    delta = newton_step(leakage, slope_i, slope_q)
    return clamp(round(codes[0] + delta[0])), clamp(round(codes[1] + delta[1]))


def broyden(slope_i, slope_q, delta_codes, delta_leakage):
    """Slopes corrected so that they reproduce the last measured change of the leakage."""
    delta_i, delta_q = delta_codes
    norm = delta_i**2 + delta_q**2
    if norm == 0:
        return slope_i, slope_q
    miss = delta_leakage - (slope_i * delta_i + slope_q * delta_q)
    return slope_i + miss * delta_i / norm, slope_q + miss * delta_q / norm


@dataclass
class Search:
    """One trim search: its probe record, the sideband records it judged, and its result."""
    start: tuple
    base: complex = 0j
    usb: float = 0.0
    runs: int = 0
    trials: list = field(default_factory=list)

    @property
    def best(self):
        return min(self.trials, key=lambda trial: abs(trial[1]))

    @property
    def codes(self):
        return self.best[0]

    def before_dbc(self):
        return dbc(self.base, self.usb)

    def after_dbc(self):
        return dbc(self.best[1], self.usb)


def search(probe_run, judge_run, start=(0, 0), probe=PROBE, run_limit=RUN_LIMIT, target_dbc=TARGET_DBC):
    """Trim both codes. probe_run(schedule) returns the leakage phasor at each code pair of the
    schedule, the wanted sideband's amplitude and the number of simulator runs it took, and
    judge_run(codes) the leakage phasor at one code pair from one more run. The search stops
    when the leakage is at or under target_dbc, when a Newton step leads to codes already
    judged, or at run_limit runs."""
    result = Search(start=tuple(start))
    schedule = probes(result.start, probe)
    phasors, result.usb, runs = probe_run(schedule)
    result.runs += runs
    result.base = phasors[0]
    slope_i, slope_q = slopes(schedule, phasors)

    codes = next_codes(result.start, result.base, slope_i, slope_q)
    while True:
        leakage = judge_run(codes)
        result.runs += 1
        if result.trials:
            last_codes, last_leakage = result.trials[-1]
            slope_i, slope_q = broyden(slope_i, slope_q,
                                       (codes[0] - last_codes[0], codes[1] - last_codes[1]),
                                       leakage - last_leakage)
        result.trials.append((codes, leakage))
        if dbc(leakage, result.usb) <= target_dbc or result.runs >= run_limit:
            return result
        following = next_codes(codes, leakage, slope_i, slope_q)
        # A step back to codes already judged means the DAC's own steps are coarser than the
        # leakage left, so the best of them stands.
        if any(following == tried for tried, _ in result.trials):
            return result
        codes = following
