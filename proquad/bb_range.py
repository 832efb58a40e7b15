"""The sideband bench over the baseband common mode and amplitude at every corner, into doc/bb_range.rst."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from proquad import runs, sideband
from proquad.record import RecordError

CONFIG = "signoff/proquad.toml"
BENCH = "sideband"
OUT = Path("build/bb_range")
REVISION = OUT / "revision.json"
DOC = Path("doc/bb_range.rst")

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
FLOS = (0.6e9, 1.8e9)
FBB = 20e6

# the deck's own defaults, which the other sweep keeps
BB_CM = 1.13
BB_PEAK = 0.15
DEFAULTS = {"bb_cm": BB_CM, "bb_peak": BB_PEAK}

# bb_peak is the peak of each side, so the peak differential is twice it
SWEEPS = {
    "bb_cm": tuple(round(BB_CM + step, 3) for step in (-0.1, -0.05, 0.0, 0.05, 0.1)),
    "bb_peak": (0.1, 0.15, 0.2, 0.25),
}
TITLES = {"bb_cm": "Common mode", "bb_peak": "Amplitude"}


@dataclass(frozen=True)
class Figure:
    name: str
    unit: str
    maximum: float | None = None
    minimum: float | None = None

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
    Figure("lo_leakage_dbc", "dBc"),
)


@dataclass
class Point:
    corner: str
    flo: float
    name: str
    value: float
    figures: dict | None = None
    failure: str | None = None

    @property
    def key(self):
        return self.corner, self.flo, self.name, self.value

    @property
    def place(self):
        return f"{self.corner} at {self.flo / 1e9:g} GHz"


def deck_value(value):
    return f"{value:g}"


def setting(name, value):
    if name == "bb_peak":
        return f"bb_peak {value:g} V ({differential_mv(value)} mV peak differential)"
    return f"{name} {value:g} V"


def differential_mv(peak):
    return f"{2000 * peak:.0f}"


def folder_of(corner, flo, name, value):
    return OUT / f"{corner}_{flo / 1e9:g}GHz_{name}_{deck_value(value)}"


def every_job():
    return [(corner, flo, name, value)
            for name, values in SWEEPS.items() for value in values for corner in CORNERS for flo in FLOS]


# one point

def simulate(corner, flo, name, value):
    folder = folder_of(corner, flo, name, value)
    runs.simulate(CONFIG, BENCH, folder, corner, at=[("flo", flo), (name, deck_value(value))])
    return collect(corner, flo, name, value, folder)


def collect(corner, flo, name, value, folder):
    """A point measured from its folder. A call that signoff did not finish fails, even with a record."""
    point = Point(corner, flo, name, value)
    try:
        runs.recorded(folder).check()
        point.figures = read_figures(folder, flo, name, value)
    except RecordError as error:
        point.failure = str(error)
    return point


def read_figures(folder, flo, name, value):
    """Sideband figures measured from the run's own record, once the deck is seen to hold the point."""
    found = sorted((folder / "spec" / BENCH).glob("*/"))
    if len(found) != 1:
        raise RecordError(f"{folder} holds {len(found)} sideband runs, not one")
    run = found[0]

    try:
        deck = (run / "run.sp").read_text()
        qgen = (folder / "netlists" / "qgen.spice").read_text()
    except OSError as error:
        raise RecordError(f"cannot read {error.filename}: {error.strerror}") from error

    # The deck's own defaults come earlier in run.sp than the values signoff sets, and the last one wins.
    wanted = {name: value, "flo": flo, **{other: default for other, default in DEFAULTS.items() if other != name}}
    for parameter, expected in wanted.items():
        given = re.findall(rf"^\.param {parameter}=(\S+)$", deck, re.MULTILINE)
        try:
            received = float(given[-1]) if given else math.nan
        except ValueError:
            received = math.nan
        if not math.isclose(received, expected, rel_tol=1e-9):
            raise RecordError(f"{run / 'run.sp'} does not set {parameter}={expected:g}")
    if "extracted" not in qgen.partition("\n")[0]:
        raise RecordError(f"{folder} did not simulate the extracted quadrature generator")

    figures = sideband.measure(*sideband.read_record(run / "sideband.txt"), flo, FBB)
    if not all(math.isfinite(number) for number in figures.values()):
        raise RecordError(f"{run} gives a figure that is not finite")
    return figures


# verdicts

def missed(point):
    """The judged figures that a measured point misses."""
    return [figure for figure in FIGURES if figure.judged and figure.misses(point.figures[figure.name])]


def state(point):
    if point is None or point.failure:
        return "failed"
    return "misses" if missed(point) else "holds"


def worst(points, figure, name, value):
    """The worst measured value of a figure at one setting over the corners and LOs, and its point."""
    measured = [point for point in points.values()
                if (point.name, point.value) == (name, value) and point.figures]
    if not measured:
        return None, None
    number = figure.worst([point.figures[figure.name] for point in measured])
    return number, next(point for point in measured if point.figures[figure.name] == number)


# table

def list_table(header, lines):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header, *lines]:
        text += [f"   * - {line[0]}", *(f"     - {cell}".rstrip() for cell in line[1:])]
    return text + [""]


def figure_cell(figure, point):
    if point is None or point.failure:
        return "failed"
    number = f"{point.figures[figure.name]:.2f}"
    return f"**{number}**" if figure.judged and figure.misses(point.figures[figure.name]) else number


def column(name, value):
    return f"{differential_mv(value)} mV" if name == "bb_peak" else f"{value:g} V"


def render(points, command, commit, dirty):
    tree = "with uncommitted changes" if dirty else "with no uncommitted changes"
    cm, peak = SWEEPS["bb_cm"], SWEEPS["bb_peak"]
    text = [
        f".. Generated by {command}, from runs started at commit {commit} {tree}.",
        ".. Figures from the schematic with the extracted quadrature generator (signoff sim, sideband bench).",
        ".. Edit proquad/bb_range.py and regenerate, never this file.",
        "",
        "Baseband range",
        "==============",
        "",
        f"The specification's rows are signed off with each baseband pair at a {BB_CM:g} V common mode",
        f"and {differential_mv(BB_PEAK)} mV peak differential. Here the sideband testbench, unchanged, runs at the",
        "five locked corners at LO 0.6 and 1.8 GHz, once with the common mode moved and once with the",
        f"amplitude moved. The common mode goes from {cm[0]:g} to {cm[-1]:g} V in 50 mV steps at "
        f"{differential_mv(BB_PEAK)} mV peak",
        f"differential, and the amplitude from {differential_mv(peak[0])} to {differential_mv(peak[-1])} mV "
        f"peak differential at {BB_CM:g} V. The deck's",
        "``bb_cm`` and ``bb_peak`` are set with ``--at``. Note that ``bb_peak`` is the peak of each side,",
        "half the peak differential. The LO is 0 dBm and mismatch is off.",
        "",
        "The figures are measured by ``proquad.sideband`` from each run's own ``sideband.txt``. A run",
        "counts only when signoff measured every row of it and its deck holds the swept value. A failed",
        "run is listed as failed and is never counted as a pass. The output limit is applied at every",
        "corner and both LOs, which is stricter than the sign-off rows. LO leakage is the nominal",
        "figure without mismatch and is printed, not judged.",
        "",
    ]
    text += list_table(["figure", "limit"], [[f"``{figure.name}``", figure.limit] for figure in FIGURES])

    text += ["Summary", "-------", "",
             "Each line covers the five corners at both LOs, ten runs. The worst value is given with",
             "its corner and LO.", ""]
    lines = []
    for name, values in SWEEPS.items():
        for value in values:
            states = [state(points.get((corner, flo, name, value))) for corner in CORNERS for flo in FLOS]
            line = [setting(name, value), *(str(states.count(word)) for word in ("holds", "misses", "failed"))]
            for figure in FIGURES:
                number, point = worst(points, figure, name, value)
                line.append("failed" if number is None else f"{number:.2f} ({point.place})")
            lines.append(line)
    text += list_table(["setting", "holds", "misses", "failed",
                        *(f"worst {figure.name} ({figure.unit})" for figure in FIGURES)], lines)

    for name, values in SWEEPS.items():
        title = TITLES[name]
        kept = "bb_peak" if name == "bb_cm" else "bb_cm"
        text += [title, "-" * len(title), "",
                 f"``{name}`` swept with {setting(kept, DEFAULTS[kept])}. Missed figures are in bold.", ""]
        for figure in FIGURES:
            heading = f"{figure.name} ({figure.unit})"
            lines = [[corner, f"{flo / 1e9:g}",
                      *(figure_cell(figure, points.get((corner, flo, name, value))) for value in values)]
                     for corner in CORNERS for flo in FLOS]
            text += [heading, "~" * len(heading), ""]
            text += list_table(["corner", "LO (GHz)", *(column(name, value) for value in values)], lines)

    ordered = [points.get(job, Point(*job, failure="not run")) for job in every_job()]
    text += ["Missed points", "-------------", ""]
    misses = [(point, figure) for point in ordered if not point.failure for figure in missed(point)]
    lines = [f"- {point.place}, {setting(point.name, point.value)}: ``{figure.name}`` "
             f"{point.figures[figure.name]:.2f} {figure.unit}, {figure.limit}" for point, figure in misses]
    text += (lines or ["None."]) + [""]

    text += ["Failed points", "-------------", ""]
    failures = [point for point in ordered if point.failure]
    text += [f"- {point.place}, {setting(point.name, point.value)}: {point.failure}" for point in failures]
    if not failures:
        text.append("None.")
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reuse", action="store_true", help="read the runs already in build/bb_range")
    parser.add_argument("--jobs", type=runs.job_count, default=2, help="simulations at once")
    args = parser.parse_args(argv)

    jobs = every_job()
    if args.reuse:
        try:
            commit, dirty = runs.stamped(REVISION)
        except runs.RunError as error:
            parser.error(str(error))
        found = [collect(*job, folder_of(*job)) for job in jobs]
        command = "python3 -m proquad.bb_range --reuse"
    else:
        # the table's own earlier copy does not count as a change
        commit, dirty = runs.revision(DOC)
        runs.stamp(REVISION, commit, dirty)
        found = runs.pool(simulate, jobs, args.jobs)
        command = "python3 -m proquad.bb_range"

    DOC.write_text(render({point.key: point for point in found}, command, commit, dirty))
    failed = [point for point in found if point.failure]
    for point in failed:
        print(f"{point.place}, {setting(point.name, point.value)}: failed, {point.failure}", file=sys.stderr)
    print(f"{DOC}: {len(found) - len(failed)} of {len(found)} points measured")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
