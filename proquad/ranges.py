"""The sideband bench over one parameter at the locked corners and both LOs, as lo_range and bb_range run it."""

import argparse
import math
import re
import sys
from dataclasses import KW_ONLY, dataclass, fields
from pathlib import Path

from proquad import runs, sideband
from proquad.record import RecordError

CONFIG = "signoff/proquad.toml"
BENCH = "sideband"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
FLOS = (0.6e9, 1.8e9)
FBB = 20e6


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

    def missed_by(self, point):
        """Whether a measured point misses this figure at a corner where it is judged."""
        return self.judged and point.corner in self.corners and self.misses(point.figures[self.name])

    def worst(self, values):
        return min(values) if self.minimum is not None else max(values)


@dataclass
class Point:
    """One run. Each range adds its swept values as fields after the corner and LO."""
    corner: str
    flo: float
    _: KW_ONLY
    figures: dict | None = None
    failure: str | None = None

    @property
    def key(self):
        """The job of the point: corner, LO and the swept values."""
        return tuple(getattr(self, field.name) for field in fields(self) if not field.kw_only)

    @property
    def place(self):
        return place(self.corner, self.flo)


def place(corner, flo):
    return f"{corner} at {flo / 1e9:g} GHz"


# reading a run

def collect(point, folder, wanted, printed=(), finished=False):
    """point with the figures of the run in folder, or with the reason they cannot be had."""
    try:
        point.figures = read_figures(folder, point.flo, wanted, printed, finished)
    except RecordError as error:
        point.failure = str(error)
    return point


def read_figures(folder, flo, wanted, printed=(), finished=False):
    """Sideband figures measured from the one run in folder, once its deck is seen to hold the
    wanted parameters, and the figures named in printed as the deck prints them in run.log.
    With finished, a call that signoff did not finish fails even with a record."""
    folder = Path(folder)
    if finished:
        runs.recorded(folder).check()
    found = sorted((folder / "spec" / BENCH).glob("*/"))
    if len(found) != 1:
        raise RecordError(f"{folder} holds {len(found)} sideband runs, not one")
    run = found[0]

    try:
        deck = (run / "run.sp").read_text()
        log = (run / "run.log").read_text() if printed else ""
        qgen = (folder / "netlists" / "qgen.spice").read_text()
    except OSError as error:
        raise RecordError(f"cannot read {error.filename}: {error.strerror}") from error

    # The deck's own defaults come earlier in run.sp than the values signoff sets, and the last one wins.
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
    for name in printed:
        values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if len(values) != 1:
            raise RecordError(f"{run / 'run.log'} prints {name} {len(values)} times")
        try:
            figures[name] = float(values[0])
        except ValueError as error:
            raise RecordError(f"{run / 'run.log'} prints {name} = {values[0]}") from error
    if not all(math.isfinite(number) for number in figures.values()):
        raise RecordError(f"{run} gives a figure that is not finite")
    return figures


def worst(figure, points):
    """The worst measured value of a figure over points, at the corners where it applies, and its point."""
    measured = [point for point in points if point.figures and point.corner in figure.corners]
    if not measured:
        return None, None
    number = figure.worst([point.figures[figure.name] for point in measured])
    return number, next(point for point in measured if point.figures[figure.name] == number)


# document

def preamble(source, command, commit, dirty):
    tree = "with uncommitted changes" if dirty else "with no uncommitted changes"
    return [
        f".. Generated by {command}, from runs started at commit {commit} {tree}.",
        ".. Figures from the schematic with the extracted quadrature generator (signoff sim, sideband bench).",
        f".. Edit {source} and regenerate, never this file.",
        "",
    ]


def list_table(header, lines):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header, *lines]:
        text += [f"   * - {line[0]}", *(f"     - {cell}".rstrip() for cell in line[1:])]
    return text + [""]


def figure_cell(figure, point):
    if point is None or point.failure:
        return "failed"
    number = f"{point.figures[figure.name]:.2f}"
    return f"**{number}**" if figure.missed_by(point) else number


# command line

def main(module, argv=None):
    """Run every point of a range module, or read its runs back with --reuse, and write its document.

    The module gives OUT, DOC, every_job, folder_of, simulate, collect and render, and its
    points give key, label and failure.
    """
    parser = argparse.ArgumentParser(description=module.__doc__)
    parser.add_argument("--reuse", action="store_true", help=f"read the runs already in {module.OUT}")
    parser.add_argument("--jobs", type=runs.job_count, default=2, help="simulations at once")
    args = parser.parse_args(argv)

    revision = module.OUT / "revision.json"
    jobs = module.every_job()
    command = f"python3 -m {module.__spec__.name}"
    if args.reuse:
        try:
            commit, dirty = runs.stamped(revision)
        except runs.RunError as error:
            parser.error(str(error))
        found = [module.collect(*job, module.folder_of(*job)) for job in jobs]
        command += " --reuse"
    else:
        # the table's own earlier copy does not count as a change
        commit, dirty = runs.revision(module.DOC)
        runs.stamp(revision, commit, dirty)
        found = runs.pool(module.simulate, jobs, args.jobs)

    module.DOC.write_text(module.render({point.key: point for point in found}, command, commit, dirty))
    failed = [point for point in found if point.failure]
    for point in failed:
        print(f"{point.label}: failed, {point.failure}", file=sys.stderr)
    print(f"{module.DOC}: {len(found) - len(failed)} of {len(found)} points measured")
    return 1 if failed else 0
