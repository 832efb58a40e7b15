"""Each block's shortest bench at the crossings of the specification's ranges, into doc/crossings.rst."""

import argparse
import csv
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from proquad import runs

LIMITS = "signoff/crossings/crossings.limits.toml"
OUT = Path("build/crossings")
DOC = Path("doc/crossings.rst")

# configuration, bench, LO frequencies (none for a bench without an LO)
BAND_ENDS = (0.6e9, 1.8e9)
BENCHES = [
    ("signoff/crossings/proquad.toml", "lo_chain", BAND_ENDS),
    ("signoff/crossings/proquad.toml", "mixer", BAND_ENDS),
    ("signoff/crossings/proquad.toml", "sideband", BAND_ENDS),
    ("signoff/crossings/proquad.toml", "bias", ()),
    ("signoff/crossings/proquad.toml", "startup", ()),
    ("signoff/crossings/proquad.toml", "bias_loop", ()),
    ("signoff/crossings/qgen.toml", "qgen", BAND_ENDS),
]

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class ResultError(Exception):
    """The values.csv and table.md of a run cannot be read."""


@dataclass
class Row:
    name: str
    value: float | None
    unit: str
    limit: str
    status: str
    stretch: bool = False
    netlist: str = ""


@dataclass
class Run:
    bench: str
    corner: str
    flo: float | None
    rows: list = field(default_factory=list)
    failure: str | None = None
    note: str = ""

    @property
    def title(self):
        return self.bench if self.flo is None else f"{self.bench} at {self.flo / 1e9:g} GHz"


def benches_of(config):
    """Bench names of a configuration and its includes, none where a file is missing."""
    path = Path(config)
    if not path.exists():
        return set()
    data = tomllib.loads(path.read_text())
    includes = data.get("include", [])
    names = {bench["name"] for bench in data.get("bench", [])}
    for include in [includes] if isinstance(includes, str) else includes:
        names |= benches_of(include)
    return names


def read_rows(folder, corner, flo):
    """Rows of one run from the values.csv and table.md that signoff sim leaves in folder."""
    try:
        with open(folder / "values.csv", newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, [])
            values = list(reader)
        table = (folder / "table.md").read_text().splitlines()
    except OSError as error:
        raise ResultError(f"cannot read {error.filename}: {error.strerror}") from error
    if header != VALUES_HEADER or any(len(line) != len(VALUES_HEADER) for line in values):
        raise ResultError(f"{folder / 'values.csv'} is not a table of {', '.join(VALUES_HEADER)}")
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in table if line.strip()]
    if len(cells) < 3 or cells[0] != TABLE_HEADER or any(len(line) != len(TABLE_HEADER) for line in cells):
        raise ResultError(f"{folder / 'table.md'} is not a table of rows")

    # table.md lists every row and values.csv only those measured, both in the same order
    measured = iter(values)
    rows = []
    for about, limit, _, unit, where, _, _, status in cells[2:]:
        if status == "not measured":
            rows.append(Row(about, None, unit, limit, status))
            continue
        line = next(measured, None)
        if line is None or line[1] != where or line[3] != unit:
            raise ResultError(f"table.md and values.csv disagree at {about!r}")
        name, where, value, unit, netlist = line
        place, *settings = where.split() or [""]
        at = dict(setting.split("=", 1) for setting in settings if "=" in setting)
        if place != corner or (flo is not None and at.get("flo") != repr(flo)):
            raise ResultError(f"row {name} is from {where!r}, not from {corner}")
        state = status.split()[0] if status else ""
        if state not in ("met", "missed"):
            raise ResultError(f"row {name} has the status {status!r}")
        try:
            number = float(value)
        except ValueError as error:
            raise ResultError(f"row {name} has the value {value!r}") from error
        rows.append(Row(name, number, unit, limit, state, "(stretch)" in status, netlist))
    if next(measured, None) is not None:
        raise ResultError("values.csv holds rows that table.md does not")
    return rows


def simulate(config, bench, corner, flo):
    """One run in its own folder, so any two runs can go at once."""
    folder = OUT / bench / (corner if flo is None else f"{corner}_{flo / 1e9:g}GHz")
    call = runs.simulate(config, bench, folder, corner, at=[] if flo is None else [("flo", flo)])
    return collect(Run(bench, corner, flo), folder / "spec", call.lines)


def collect(run, folder, output):
    """Rows of a finished run. A crash, an unreadable result or a row not measured fails the run."""
    try:
        run.rows = read_rows(folder, run.corner, run.flo)
    except ResultError as error:
        run.failure = str(error)
    if run.failure is None and (not run.rows or any(row.value is None for row in run.rows)):
        run.failure = "a row was not measured"
    if run.failure:
        reasons = [line for line in output if "not measured" in line] or output[-1:] or ["no output"]
        run.note = reasons[0]
    return run


def list_table(header, lines):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header, *lines]:
        text += [f"   * - {line[0]}", *(f"     - {cell}" for cell in line[1:])]
    return text + [""]


def summary(run):
    missed = sum(row.status == "missed" for row in run.rows)
    words = (["failed"] if run.failure else []) + ([f"{missed} missed"] if missed else [])
    return ", ".join(words) or "met"


def render(corners, runs, absent, commit, dirty):
    titles = list(dict.fromkeys(run.title for run in runs))
    by_place = {(run.corner, run.title): run for run in runs}
    state = "with uncommitted changes" if dirty else "with no uncommitted changes"
    text = [
        f".. Generated by make crossings (python3 -m proquad.crossings) at commit {commit}, {state}.",
        ".. Edit proquad/crossings.py or signoff/crossings/ and regenerate, never this file.",
        "",
        "Crossings",
        "=========",
        "",
        "The five locked corners take the ends of the specification's ranges in only a few",
        "combinations. Here each block's shortest bench runs once at six more crossings of those",
        "ranges, with ``signoff sim`` and the configurations in ``signoff/crossings/``, which CI",
        "does not run. Every figure and verdict is signoff's own.",
        "",
        "Note that ``signoff sim`` holds every row of a bench to the run's figure, including rows",
        "that the sign-off applies only at other corners or LOs (``ssb_output`` at ss_hot, ``power``",
        "at tt, ``lo_h3`` at 0.6 and 1.05 GHz).",
        "",
    ]
    text += list_table(["crossing", "process", "vdd (V)", "temp (C)", "resistors and capacitors"],
                       [[c["name"], c["process"], c["vdd"], c["temp"], c.get("res", "typical")] for c in corners])

    text += ["Summary", "-------", ""]
    text += list_table(["crossing", *titles],
                       [[c["name"], *(summary(by_place[c["name"], title]) for title in titles)] for c in corners])
    if absent:
        text += [f"Not run, because no configuration defines them yet: {', '.join(absent)}.", ""]

    text += ["Figures", "-------", "", "Missed figures are in bold.", ""]
    for title in titles:
        columns, netlists = {}, set()
        for run in runs:
            if run.title == title:
                columns.update({row.name: row.unit for row in run.rows if row.value is not None})
                netlists |= {row.netlist for row in run.rows if row.netlist}
        lines = []
        for corner in corners:
            rows = {row.name: row for row in by_place[corner["name"], title].rows if row.value is not None}
            lines.append([corner["name"], *(cell(rows.get(name)) for name in columns)])
        header = ["crossing", *(f"{name} ({unit})" if unit else name for name, unit in columns.items())]
        if not columns:
            header, lines = ["crossing", "figures"], [[corner["name"], "failed"] for corner in corners]
        text += [title, "~" * len(title), "", f"Netlist: {', '.join(sorted(netlists)) or 'none'}.", ""]
        text += list_table(header, lines)

    text += ["Missed and failed", "-----------------", ""]
    for run in runs:
        if run.failure:
            text.append(f"- {run.corner}, {run.title}: failed, {run.failure}: {run.note}")
        for row in run.rows:
            if row.status == "missed":
                kind = " (stretch)" if row.stretch else ""
                text.append(f"- {run.corner}, {run.title}: ``{row.name}``{kind} {row.value:.5g} {row.unit} "
                            f"against {row.limit}")
            elif row.value is None:
                text.append(f"- {run.corner}, {run.title}: not measured, {row.name}")
    if not any(run.failure or any(row.status == "missed" for row in run.rows) for run in runs):
        text.append("None.")
    return "\n".join(text) + "\n"


def cell(row):
    if row is None:
        return "failed"
    value = f"{row.value:.5g}"
    return f"**{value}**" if row.status == "missed" else value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=runs.job_count, default=2, help="simulations at once")
    args = parser.parse_args(argv)

    # the table's own earlier copy does not count as a change
    commit, dirty = runs.revision(DOC)
    corners = tomllib.loads(Path(LIMITS).read_text())["corner"]
    benches = [(config, bench, flos) for config, bench, flos in BENCHES if bench in benches_of(config)]
    absent = [f"{bench} ({config})" for config, bench, _ in BENCHES if bench not in benches_of(config)]

    jobs = [(config, bench, corner["name"], flo)
            for config, bench, flos in benches for corner in corners for flo in flos or (None,)]
    done = runs.pool(simulate, jobs, args.jobs)
    DOC.write_text(render(corners, done, absent, commit, dirty))
    failed = sum(run.failure is not None for run in done)
    print(f"{len(done)} runs, {failed} failed, written to {DOC}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
