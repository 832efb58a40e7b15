"""The sideband bench over the LO drive level at every corner, into doc/lo_range.rst."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from proquad import runs, sideband
from proquad.record import RecordError

CONFIG = "signoff/proquad.toml"
OUT = Path("build/lo_range")
REVISION = OUT / "revision.json"
DOC = Path("doc/lo_range.rst")

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
FLOS = (0.6e9, 1.8e9)
LEVELS_DBM = (-6, -4, -2, 0, 2, 4, 6)
FBB = 20e6

# open-circuit peak of a 50 ohm source at 0 dBm available, as the bench's lo_open
LO_OPEN_0DBM = 0.632


@dataclass(frozen=True)
class Figure:
    name: str
    unit: str
    maximum: float | None = None
    minimum: float | None = None
    corners: tuple = CORNERS

    @property
    def judged(self):
        return self.maximum is not None or self.minimum is not None

    @property
    def limit(self):
        if self.maximum is not None:
            return f"at most {self.maximum:g} {self.unit}"
        if self.minimum is not None:
            return f"at least {self.minimum:g} {self.unit}"
        return "printed only"

    def misses(self, value):
        return ((self.maximum is not None and value > self.maximum)
                or (self.minimum is not None and value < self.minimum))

    def worst(self, values):
        return min(values) if self.minimum is not None else max(values)


FIGURES = (
    Figure("irr_dbc", "dBc", maximum=-30),
    Figure("cim3_dbc", "dBc", maximum=-35),
    Figure("usb_dbm", "dBm", minimum=-10),
    Figure("power_mw", "mW", maximum=80, corners=("tt",)),
    Figure("lo_leakage_dbc", "dBc"),
)


@dataclass
class Point:
    corner: str
    flo: float
    level_dbm: int
    figures: dict | None = None
    failure: str | None = None

    @property
    def place(self):
        return f"{self.corner} at {self.flo / 1e9:g} GHz"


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


# one point

def simulate(corner, flo, level_dbm):
    folder = folder_of(corner, flo, level_dbm)
    runs.simulate(CONFIG, "sideband", folder, corner, at=[("flo", flo), ("lo_open", deck_value(level_dbm))])
    return collect(corner, flo, level_dbm, folder)


def collect(corner, flo, level_dbm, folder):
    point = Point(corner, flo, level_dbm)
    try:
        point.figures = read_figures(folder, flo, level_dbm)
    except RecordError as error:
        point.failure = str(error)
    return point


def read_figures(folder, flo, level_dbm):
    """Sideband figures measured from the run's own record, and the power that the deck printed."""
    runs = sorted((folder / "spec" / "sideband").glob("*/"))
    if len(runs) != 1:
        raise RecordError(f"{folder} holds {len(runs)} sideband runs, not one")
    run = runs[0]

    # the level must have reached the deck, whose own default comes earlier in run.sp
    try:
        deck = (run / "run.sp").read_text()
        log = (run / "run.log").read_text()
        qgen = (folder / "netlists" / "qgen.spice").read_text()
    except OSError as error:
        raise RecordError(f"cannot read {error.filename}: {error.strerror}") from error
    given = re.findall(r"^\.param lo_open=(\S+)$", deck, re.MULTILINE)
    if not given or not math.isclose(float(given[-1]), float(deck_value(level_dbm)), rel_tol=1e-9):
        raise RecordError(f"{run / 'run.sp'} does not set lo_open={deck_value(level_dbm)}")
    if "extracted" not in qgen.partition("\n")[0]:
        raise RecordError(f"{folder} did not simulate the extracted quadrature generator")

    figures = sideband.measure(*sideband.read_record(run / "sideband.txt"), flo, FBB)
    power = re.findall(r"^power_mw\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if len(power) != 1:
        raise RecordError(f"{run / 'run.log'} prints power_mw {len(power)} times")
    try:
        figures["power_mw"] = float(power[0])
    except ValueError as error:
        raise RecordError(f"{run / 'run.log'} prints power_mw = {power[0]}") from error
    if not all(math.isfinite(value) for value in figures.values()):
        raise RecordError(f"{run} gives a figure that is not finite")
    return figures


# verdicts and ranges

def judge(point):
    """Verdict of one point on the rows that apply at its corner. A point not run or failed is undecided."""
    if point is None:
        return Verdict("failed", ["not run"])
    if point.failure:
        return Verdict("failed", [f"{point.place}: {point.failure}"])
    missed = [f"{figure.name} {point.figures[figure.name]:.2f}" for figure in FIGURES
              if figure.judged and point.corner in figure.corners
              and figure.misses(point.figures[figure.name])]
    return Verdict("misses", missed) if missed else Verdict("holds")


def combine(points, level):
    """Verdict of every corner and LO at one level. A miss anywhere decides, a failure leaves it open."""
    verdicts = []
    for corner in CORNERS:
        for flo in FLOS:
            verdict = judge(points.get((corner, flo, level)))
            place = f"{corner} at {flo / 1e9:g} GHz"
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
    measured = [point for point in points.values()
                if point.level_dbm == level and point.figures and point.corner in figure.corners]
    if not measured:
        return None, None
    value = figure.worst([point.figures[figure.name] for point in measured])
    return value, next(point for point in measured if point.figures[figure.name] == value)


# table

def list_table(header, lines):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header, *lines]:
        text += [f"   * - {line[0]}", *(f"     - {cell}".rstrip() for cell in line[1:])]
    return text + [""]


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
    state = "with uncommitted changes" if dirty else "with no uncommitted changes"
    text = [
        f".. Generated by {command}, from runs started at commit {commit} {state}.",
        ".. Figures from the schematic with the extracted quadrature generator (signoff sim, sideband bench).",
        ".. Edit proquad/lo_range.py and regenerate, never this file.",
        "",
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
                line = [f"{flo / 1e9:g}", dbm(level), deck_value(level)]
                if point is None or point.failure:
                    line += ["failed"] * len(FIGURES)
                else:
                    line += [figure_cell(figure, point) for figure in FIGURES]
                lines.append(line)
        text += list_table(["LO (GHz)", "LO (dBm)", "lo_open (V)", *(figure.name for figure in FIGURES)], lines)

    failures = [point for point in points.values() if point.failure]
    absent = [(corner, flo, level) for corner in CORNERS for flo in FLOS for level in LEVELS_DBM
              if (corner, flo, level) not in points]
    text += ["Failed runs", "-----------", ""]
    text += [f"- {point.place}, {dbm(point.level_dbm)} dBm: {point.failure}" for point in failures]
    text += [f"- {corner} at {flo / 1e9:g} GHz, {dbm(level)} dBm: not run" for corner, flo, level in absent]
    if not failures and not absent:
        text.append("None.")
    return "\n".join(text) + "\n"


def figure_cell(figure, point):
    value = f"{point.figures[figure.name]:.2f}"
    missed = figure.judged and point.corner in figure.corners and figure.misses(point.figures[figure.name])
    return f"**{value}**" if missed else value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reuse", action="store_true", help="read the runs already in build/lo_range")
    parser.add_argument("--jobs", type=runs.job_count, default=2, help="simulations at once")
    args = parser.parse_args(argv)

    jobs = [(corner, flo, level) for corner in CORNERS for flo in FLOS for level in LEVELS_DBM]
    if args.reuse:
        try:
            commit, dirty = runs.stamped(REVISION)
        except runs.RunError as error:
            parser.error(str(error))
        found = [collect(*job, folder_of(*job)) for job in jobs]
        command = "python3 -m proquad.lo_range --reuse"
    else:
        # the table's own earlier copy does not count as a change
        commit, dirty = runs.revision(DOC)
        runs.stamp(REVISION, commit, dirty)
        found = runs.pool(simulate, jobs, args.jobs)
        command = "python3 -m proquad.lo_range"

    points = {(point.corner, point.flo, point.level_dbm): point for point in found}
    DOC.write_text(render(points, command, commit, dirty))
    failed = [point for point in found if point.failure]
    for point in failed:
        print(f"{point.place}, {dbm(point.level_dbm)} dBm: failed, {point.failure}", file=sys.stderr)
    print(f"{DOC}: {len(found) - len(failed)} of {len(found)} points measured")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
