"""The sideband bench over the baseband common mode and amplitude at every corner, into doc/bb_range.rst."""

import sys
from dataclasses import dataclass
from pathlib import Path

from proquad import ranges, runs
from proquad.ranges import BENCH, CONFIG, CORNERS, FLOS, Figure, list_table

OUT = Path("build/bb_range")
DOC = Path("doc/bb_range.rst")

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

FIGURES = (
    Figure("irr_dbc", "dBc", maximum=-30),
    Figure("cim3_dbc", "dBc", maximum=-35),
    Figure("usb_dbm", "dBm", minimum=-10),
    Figure("lo_leakage_dbc", "dBc"),
)


@dataclass
class Point(ranges.Point):
    name: str
    value: float

    @property
    def label(self):
        return f"{self.place}, {setting(self.name, self.value)}"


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
    """A point measured from its folder, once signoff finished the call and the deck holds the point."""
    wanted = {name: value, "flo": flo, **{other: default for other, default in DEFAULTS.items() if other != name}}
    return ranges.collect(Point(corner, flo, name, value), folder, wanted, finished=True)


# verdicts

def missed(point):
    """The judged figures that a measured point misses."""
    return [figure for figure in FIGURES if figure.missed_by(point)]


def state(point):
    if point is None or point.failure:
        return "failed"
    return "misses" if missed(point) else "holds"


def worst(points, figure, name, value):
    """The worst measured value of a figure at one setting over the corners and LOs, and its point."""
    return ranges.worst(figure, [point for point in points.values() if (point.name, point.value) == (name, value)])


# table

def column(name, value):
    return f"{differential_mv(value)} mV" if name == "bb_peak" else f"{value:g} V"


def render(points, command, commit, dirty):
    cm, peak = SWEEPS["bb_cm"], SWEEPS["bb_peak"]
    text = ranges.preamble("proquad/bb_range.py", command, commit, dirty) + [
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
                      *(ranges.figure_cell(figure, points.get((corner, flo, name, value))) for value in values)]
                     for corner in CORNERS for flo in FLOS]
            text += [heading, "~" * len(heading), ""]
            text += list_table(["corner", "LO (GHz)", *(column(name, value) for value in values)], lines)

    ordered = [points.get(job, Point(*job, failure="not run")) for job in every_job()]
    text += ["Missed points", "-------------", ""]
    misses = [(point, figure) for point in ordered if not point.failure for figure in missed(point)]
    lines = [f"- {point.label}: ``{figure.name}`` "
             f"{point.figures[figure.name]:.2f} {figure.unit}, {figure.limit}" for point, figure in misses]
    text += (lines or ["None."]) + [""]

    text += ["Failed points", "-------------", ""]
    failures = [point for point in ordered if point.failure]
    text += [f"- {point.label}: {point.failure}" for point in failures]
    if not failures:
        text.append("None.")
    return "\n".join(text) + "\n"


def main(argv=None):
    return ranges.main(sys.modules[__name__], argv)


if __name__ == "__main__":
    sys.exit(main())
