"""Datasheet plots from the recorded model sweep and draws and from a sideband run at the corners."""

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from proquad import runs, sideband  # noqa: E402
from proquad.record import RecordError, last_period  # noqa: E402

CONFIG = "signoff/proquad.toml"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}
OUT = Path("build/plots")
DOC = Path("doc")
DPI = 90


def read_csv(path, required):
    """Rows of a generated CSV (comment lines start with #), numbers where they parse."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from error
    rows = list(csv.DictReader(lines))
    if not rows or any(name not in rows[0] for name in required):
        raise RecordError(f"{path} has no rows of {', '.join(required)}")
    for row in rows:
        for name in required:
            try:
                row[name] = float(row[name]) if name not in ("corner",) else row[name]
            except ValueError as error:
                raise RecordError(f"{path}: {name} = {row[name]!r} is not a number") from error
    return rows


def transistor_points(folder):
    """irr_dbc and usb_dbm of every sideband run that signoff sim left in folder."""
    points = {}
    for run in sorted((folder / "spec" / "sideband").glob("*_flo_*")):
        corner, flo = run.name.split("_flo_")
        try:
            record = run / "sideband.txt"
            figures = sideband.measure(*sideband.read_record(record), float(flo), 20e6)
        except RecordError as error:
            raise RecordError(f"sideband run {run.name}: {error}") from error
        points[(corner, float(flo))] = figures
    if not points:
        raise RecordError(f"no sideband runs in {folder}")
    return points


def band_plot(sweep, points, path):
    figure, (irr_axis, usb_axis) = plt.subplots(2, 1, figsize=(7, 6.5), sharex=True)
    for corner in CORNERS:
        rows = sorted((row for row in sweep if row["corner"] == corner), key=lambda row: (row["band"], row["flo"]))
        for band in (0, 1):
            line = [row for row in rows if row["band"] == band]
            if not line:
                continue
            flos = [row["flo"] / 1e9 for row in line]
            label = f"{corner}, model" if band == 1 else None
            irr_axis.plot(flos, [row["irr_dbc"] for row in line], color=COLOURS[corner], label=label)
            usb_axis.plot(flos, [row["usb_dbm"] for row in line], color=COLOURS[corner], label=label)
        marks = sorted((flo, figures) for (name, flo), figures in points.items() if name == corner)
        label = f"{corner}, transistors"
        irr_axis.plot([flo / 1e9 for flo, _ in marks], [figures["irr_dbc"] for _, figures in marks], "o",
                      color=COLOURS[corner], markerfacecolor="none", label=label)
        usb_axis.plot([flo / 1e9 for flo, _ in marks], [figures["usb_dbm"] for _, figures in marks], "o",
                      color=COLOURS[corner], markerfacecolor="none")
    irr_axis.axhline(-30, color="grey", linestyle="--", linewidth=1)
    usb_axis.axhline(-10, color="grey", linestyle="--", linewidth=1)
    irr_axis.set_ylabel("image rejection (dBc)")
    usb_axis.set_ylabel("upper sideband (dBm, 100 ohm)")
    usb_axis.set_xlabel("LO (GHz)")
    irr_axis.legend(fontsize=6, ncol=2)
    irr_axis.grid(alpha=0.3)
    usb_axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def spectrum_plot(record, flo, path):
    """Bins of one coherent 50 ns record, so every tone falls on a bin and no window is needed."""
    time, signal = sideband.read_record(record)
    period = 50e-9
    _, samples = last_period(time, signal, period)
    spectrum = np.fft.rfft(samples - samples.mean()) * 2 / len(samples)
    frequency = np.fft.rfftfreq(len(samples), period / len(samples))
    power = 10 * np.log10(np.maximum(np.abs(spectrum) ** 2 / (2 * sideband.LOAD_OHM) / 1e-3, 1e-30))
    keep = (frequency > flo - 210e6) & (frequency < flo + 210e6)
    offsets = (frequency[keep] - flo) / 1e6
    figure, axis = plt.subplots(figsize=(7, 3.5))
    axis.vlines(offsets, -160, power[keep], color="black", linewidth=1.2)
    for offset, name, lift in ((20, "USB", 5), (-20, "LSB", 5), (0, "LO", 16), (-60, "CIM3", 5)):
        level = power[keep][np.argmin(np.abs(offsets - offset))]
        axis.annotate(f"{name} {level:.1f}", (offset, level), textcoords="offset points", xytext=(0, lift),
                      ha="center", fontsize=7)
    axis.set_xlabel(f"offset from the {flo / 1e9:g} GHz LO (MHz)")
    axis.set_ylabel("dBm into 100 ohm")
    axis.set_ylim(-140, 5)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def histogram_plot(draws, path):
    figure, axis = plt.subplots(figsize=(7, 3.5))
    for flo, colour in ((0.6e9, "tab:blue"), (1.8e9, "tab:red")):
        values = [row["irr_dbc"] for row in draws if math.isclose(row["flo"], flo)]
        axis.hist(values, bins=30, alpha=0.6, color=colour, label=f"{flo / 1e9:g} GHz, {len(values)} draws")
    axis.axvline(-30, color="grey", linestyle="--", linewidth=1)
    axis.set_xlabel("model image rejection (dBc)")
    axis.set_ylabel("draws")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def simulate_corners(jobs):
    return " ".join(runs.simulate(CONFIG, "sideband", OUT, CORNERS, cores=jobs).command)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=runs.job_count, default=8, help="simulations at once")
    parser.add_argument("--reuse", action="store_true", help="plot the sideband runs already in build/plots")
    args = parser.parse_args(argv)
    try:
        sweep = read_csv(DOC / "model_sweep.csv", ["corner", "flo", "band", "irr_dbc", "usb_dbm"])
        draws = read_csv(DOC / "model_montecarlo.csv", ["flo", "sample", "irr_dbc"])
        if not args.reuse:
            print(simulate_corners(args.jobs))
        points = transistor_points(OUT)
        band_plot(sweep, points, DOC / "plot_band.png")
        spectrum_plot(OUT / "spec" / "sideband" / "tt_flo_1800000000.0" / "sideband.txt", 1.8e9,
                      DOC / "plot_spectrum.png")
        histogram_plot(draws, DOC / "plot_histogram.png")
    except RecordError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
