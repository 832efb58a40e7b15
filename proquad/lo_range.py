"""The sideband bench over the LO drive level at every corner, into doc/lo_range.rst."""

import sys
from dataclasses import dataclass, field
from pathlib import Path

from proquad import ranges, runs
from proquad.ranges import BENCH, CONFIG, CORNERS, FLOS, Figure, list_table

OUT = Path("build/lo_range")
DOC = Path("doc/lo_range.rst")

LEVELS_DBM = (-6, -4, -2, 0, 2, 4, 6)

# open-circuit peak of a 50 ohm source at 0 dBm available, as the bench's lo_open
LO_OPEN_0DBM = 0.632

FIGURES = (
    Figure("irr_dbc", "dBc", maximum=-30),
    Figure("cim3_dbc", "dBc", maximum=-35),
    Figure("usb_dbm", "dBm", minimum=-10),
    Figure("power_mw", "mW", maximum=80, corners=("tt",)),
    Figure("lo_leakage_dbc", "dBc"),
)


@dataclass
class Point(ranges.Point):
    level_dbm: int

    @property
    def label(self):
        return f"{self.place}, {dbm(self.level_dbm)} dBm"


@dataclass
class Verdict:
    """State of one level: "holds", "misses" or "failed", and what missed or failed."""
    state: str
    reasons: list = field(default_factory=list)


@dataclass
class Span:
    """Consecutive levels at which every row holds, and the verdicts just outside (None at a sweep end)."""
    low: int
    high: int
    below: Verdict | None
    above: Verdict | None

    @property
    def decided(self):
        return all(side is None or side.state == "misses" for side in (self.below, self.above))


def lo_open(level_dbm):
    """Open-circuit peak of the 50 ohm LO source for a level in dBm available."""
    return LO_OPEN_0DBM * 10 ** (level_dbm / 20)


def deck_value(level_dbm):
    return f"{lo_open(level_dbm):.5g}"


def dbm(level):
    return f"{level:+d}" if level else "0"


def folder_of(corner, flo, level_dbm):
    return OUT / f"{corner}_{flo / 1e9:g}GHz_{dbm(level_dbm)}dBm"


def every_job():
    return [(corner, flo, level) for corner in CORNERS for flo in FLOS for level in LEVELS_DBM]


# one point

def simulate(corner, flo, level_dbm):
    folder = folder_of(corner, flo, level_dbm)
    runs.simulate(CONFIG, BENCH, folder, corner, at=[("flo", flo), ("lo_open", deck_value(level_dbm))])
    return collect(corner, flo, level_dbm, folder)


def collect(corner, flo, level_dbm, folder):
    """A point measured from its folder, with the power that the deck prints in its log."""
    wanted = {"lo_open": float(deck_value(level_dbm))}
    return ranges.collect(Point(corner, flo, level_dbm), folder, wanted, printed=("power_mw",))


# verdicts and ranges

def judge(point):
    """Verdict of one point on the rows that apply at its corner. A point not run or failed is undecided."""
    if point is None:
        return Verdict("failed", ["not run"])
    if point.failure:
        return Verdict("failed", [f"{point.place}: {point.failure}"])
    missed = [f"{figure.name} {point.figures[figure.name]:.2f}" for figure in FIGURES if figure.missed_by(point)]
    return Verdict("misses", missed) if missed else Verdict("holds")


def combine(points, level):
    """Verdict of every corner and LO at one level. A miss anywhere decides, a failure leaves it open."""
    verdicts = []
    for corner in CORNERS:
        for flo in FLOS:
            verdict = judge(points.get((corner, flo, level)))
            place = ranges.place(corner, flo)
            verdicts.append(Verdict(verdict.state, [f"{place}: {reason}" for reason in verdict.reasons]))
    for state in ("misses", "failed"):
        chosen = [verdict for verdict in verdicts if verdict.state == state]
        if chosen:
            return Verdict(state, [reason for verdict in chosen for reason in verdict.reasons])
    return Verdict("holds")


def spans(verdicts, levels=LEVELS_DBM):
    """Runs of consecutive levels that hold. A level missing from verdicts counts as failed."""
    found = []
    states = [verdicts.get(level, Verdict("failed", ["not run"])) for level in levels]
    start = None
    for index, verdict in enumerate(states + [None]):
        holds = verdict is not None and verdict.state == "holds"
        if holds and start is None:
            start = index
        elif not holds and start is not None:
            below = states[start - 1] if start > 0 else None
            found.append(Span(levels[start], levels[index - 1], below, verdict))
            start = None
    return found


def corner_range(points, corner, flo):
    return spans({level: judge(points.get((corner, flo, level))) for level in LEVELS_DBM})


def overall_range(points):
    return spans({level: combine(points, level) for level in LEVELS_DBM})


def worst(points, figure, level):
    """The worst measured value of a figure at one level over the corners it applies to, and its point."""
    return ranges.worst(figure, [point for point in points.values() if point.level_dbm == level])


# table

def side(verdict):
    if verdict is None:
        return "not measured, end of the sweep"
    if verdict.state == "failed":
        return "undecided, " + "; ".join(verdict.reasons)
    return "; ".join(verdict.reasons)


def span_text(found, verdicts):
    if not found:
        failed = sum(verdict.state == "failed" for verdict in verdicts)
        return f"undecided at {failed} of {len(verdicts)} levels" if failed else "none"
    return ", ".join(f"{dbm(span.low)} to {dbm(span.high)}" + ("" if span.decided else " (undecided)")
                     for span in found)


def render(points, command, commit, dirty):
    text = ranges.preamble("proquad/lo_range.py", command, commit, dirty) + [
        "LO drive range",
        "==============",
        "",
        "The specification's rows are signed off with 0 dBm of LO available from 50 ohm. Here the",
        "sideband testbench, unchanged, runs at the five locked corners at LO 0.6 and 1.8 GHz, with the",
        f"LO from {dbm(LEVELS_DBM[0])} to {dbm(LEVELS_DBM[-1])} dBm in 2 dB steps. The bench's ``lo_open`` is set to",
        f"{LO_OPEN_0DBM} V times 10^(dBm/20), and the third harmonic stays at -50 dBc of the LO. Mismatch is off.",
        "",
        "The sideband figures are measured by ``proquad.sideband`` from each run's own ``sideband.txt``,",
        "and the power is the ``power_mw`` that the deck prints in its ``run.log``. A level holds where",
        "every row below is met. Power is judged at tt only and printed elsewhere, and the output is",
        "judged at every corner and both LOs. LO leakage is the nominal figure without mismatch and is",
        "printed, not judged. A failed run is never taken as a pass, so it leaves the range next to it",
        "undecided.",
        "",
    ]
    text += list_table(["figure", "limit", "corners"],
                       [[f"``{figure.name}``", figure.limit,
                         "every corner" if figure.corners == CORNERS else ", ".join(figure.corners)]
                        for figure in FIGURES])

    overall = overall_range(points)
    text += ["Range", "-----", ""]
    if len(overall) == 1 and overall[0].decided:
        text += [f"Every row holds at every corner and both LOs from {dbm(overall[0].low)} to "
                 f"{dbm(overall[0].high)} dBm of LO.", ""]
    else:
        verdicts = [combine(points, level) for level in LEVELS_DBM]
        text += [f"Levels at which every row holds at every corner and both LOs (dBm): {span_text(overall, verdicts)}.",
                 ""]
    for span in overall:
        text += [f"- Below {dbm(span.low)} dBm: {side(span.below)}.", f"- Above {dbm(span.high)} dBm: {side(span.above)}."]
    text += [""]

    lines = []
    for corner in CORNERS:
        for flo in FLOS:
            found = corner_range(points, corner, flo)
            verdicts = [judge(points.get((corner, flo, level))) for level in LEVELS_DBM]
            lines.append([corner, f"{flo / 1e9:g}", span_text(found, verdicts),
                          "; ".join(side(span.below) for span in found) or "",
                          "; ".join(side(span.above) for span in found) or ""])
    text += list_table(["corner", "LO (GHz)", "holds (dBm)", "below the range", "above the range"], lines)

    text += ["Worst over the corners", "----------------------", ""]
    lines = []
    for level in LEVELS_DBM:
        line = [dbm(level)]
        for figure in FIGURES:
            value, point = worst(points, figure, level)
            line.append("failed" if value is None else f"{value:.2f} ({point.place})")
        failed = sum(bool(judge(points.get((corner, flo, level))).state == "failed")
                     for corner in CORNERS for flo in FLOS)
        lines.append(line + [str(failed)])
    text += list_table(["LO (dBm)", *(f"{figure.name} ({figure.unit})" for figure in FIGURES), "failed runs"], lines)

    text += ["Figures", "-------", "", "Missed figures are in bold.", ""]
    for corner in CORNERS:
        text += [corner, "~" * len(corner), ""]
        lines = []
        for flo in FLOS:
            for level in LEVELS_DBM:
                point = points.get((corner, flo, level))
                lines.append([f"{flo / 1e9:g}", dbm(level), deck_value(level),
                              *(ranges.figure_cell(figure, point) for figure in FIGURES)])
        text += list_table(["LO (GHz)", "LO (dBm)", "lo_open (V)", *(figure.name for figure in FIGURES)], lines)

    # failed runs, then the ones never run
    failures = [point for point in points.values() if point.failure]
    failures += [Point(*job, failure="not run") for job in every_job() if job not in points]
    text += ["Failed runs", "-----------", ""]
    text += [f"- {point.label}: {point.failure}" for point in failures] or ["None."]
    return "\n".join(text) + "\n"


def main(argv=None):
    return ranges.main(sys.modules[__name__], argv)


if __name__ == "__main__":
    sys.exit(main())
