"""ngspice wrdata records, coherent tone amplitudes and the figures printed for sign-off."""

import argparse
import os
import sys

import numpy as np

RESAMPLE_POINTS = 8192


class RecordError(Exception):
    """The record cannot be measured."""


def read_columns(path, names):
    """Time and the named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read record {path}: {error.strerror}") from error
    if not lines:
        raise RecordError(f"record {path} is empty")

    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise RecordError(f"record {path} has no column {', '.join(missing)} (header: {lines[0]!r})")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise RecordError(f"record {path} line {number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise RecordError(f"record {path} line {number}: {error}") from error
    data = np.array(rows)
    if data.shape[0] < 2:
        raise RecordError(f"record {path} holds fewer than two samples")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"record {path} holds a value that is not finite")

    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"record {path}: time does not increase")
    return time, {name: data[:, header.index(name)] for name in names}


def last_period(time, signal, period):
    """The last whole period of the record, resampled on a uniform grid."""
    stop = time[-1]
    start = stop - period
    if time[0] > start + 1e-3 * period:
        raise RecordError(
            f"record covers {time[-1] - time[0]:.4g} s, shorter than one period of {period:.4g} s")
    uniform = start + np.arange(RESAMPLE_POINTS) * (period / RESAMPLE_POINTS)
    return uniform, np.interp(uniform, time, signal)


def tone_phasors(time, signal, frequencies, period):
    """Complex peak amplitude of each tone over the last whole period, phase at its start."""
    start = time[-1] - period
    if time[0] > start + 1e-3 * period:
        raise RecordError(
            f"record covers {time[-1] - time[0]:.4g} s, shorter than one period of {period:.4g} s")
    return window_phasors(time, signal, frequencies, start, period, origin=start)


def window_phasors(time, signal, frequencies, start, period, origin=0.0):
    """Complex peak amplitude of each tone over [start, start + period], its phase referred to
    the time origin. Every tone must fit a whole number of times into the period."""
    grid = start + np.arange(RESAMPLE_POINTS) * (period / RESAMPLE_POINTS)
    samples = np.interp(grid, time, signal)
    samples = samples - samples.mean()
    phasors = {}
    for name, frequency in frequencies.items():
        cycles = frequency * period
        if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles):
            raise RecordError(f"{name} at {frequency:.6g} Hz is not coherent with the {period:.4g} s record")
        if not 0 < round(cycles) < RESAMPLE_POINTS // 2:
            raise RecordError(f"{name} at {frequency:.6g} Hz is outside the record's band")
        phasors[name] = 2.0 * np.mean(samples * np.exp(-2j * np.pi * frequency * (grid - origin)))
    return phasors


def record_path(name):
    """A record written by the deck, in $SIGNOFF_DIR when sign-off runs it."""
    return os.path.join(os.environ.get("SIGNOFF_DIR", ""), name)


def lo_frequency(parser, given):
    """The LO frequency from the command line, else from the row's $SIGNOFF_FLO."""
    if given is not None:
        return given
    if "SIGNOFF_FLO" not in os.environ:
        parser.error("no --flo and no SIGNOFF_FLO")
    return float(os.environ["SIGNOFF_FLO"])


def period_main(tool, description, record, columns, measure, argv=None):
    """Command line of a post script that measures whole LO periods of one record."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--record", default=record,
                        help="wrdata file, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("--flo", type=float, default=None, help="LO frequency, default $SIGNOFF_FLO")
    parser.add_argument("--period", type=float, default=20e-9, help="record length, whole LO periods")
    args = parser.parse_args(argv)
    flo = lo_frequency(parser, args.flo)

    def figures():
        time, values = read_columns(record_path(args.record), columns)
        return measure(time, values, flo, args.period)

    return report(tool, figures)


def report(tool, measure):
    """Print each figure as 'name = value' for sign-off, or the reason and exit code 1."""
    try:
        figures = measure()
    except RecordError as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0
