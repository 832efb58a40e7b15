"""Trim DAC transfer from the DC sweeps of the trim_dac bench: every code referred to the
baseband input, its range and steps, and the leakage that half a step leaves."""

import argparse
import sys

import numpy as np

from proquad import errors
from proquad.record import RecordError, read_columns, record_path, report
from proquad.trim import CODE_LIMIT

BASEBAND_PEAK_V = 0.3
STEP_V = 2e-3


def referred(codes, dac, step):
    """Each code's common-source difference as the baseband offset that gives the same, in volts.
    step holds the difference at -1, 0 and +1 mV of differential input."""
    codes = np.asarray(codes)
    expected = np.arange(-CODE_LIMIT, CODE_LIMIT + 1)
    if codes.shape != expected.shape or np.any(np.abs(codes - expected) > 1e-6):
        raise RecordError(f"the sweep holds codes {codes[:3]}... not -{CODE_LIMIT} to {CODE_LIMIT} in steps of 1")
    if len(step) != 3:
        raise RecordError(f"the input step holds {len(step)} points, not 3")
    gain = (step[2] - step[0]) / STEP_V
    if gain == 0 or not np.isfinite(gain):
        raise RecordError("the baseband step does not move the common sources")
    zero = np.asarray(dac)[CODE_LIMIT]
    return (np.asarray(dac) - zero) / gain


def path_figures(offsets):
    """Range, steps and monotonicity of one path's referred offsets, in mV."""
    steps = np.diff(offsets)
    mean = (offsets[-1] - offsets[0]) / (len(offsets) - 1)
    return {
        "range_mv": 1e3 * min(offsets[-1], -offsets[0]),
        "step_max_mv": 1e3 * steps.max(),
        "step_min_share": steps.min() / mean if mean > 0 else -1.0,
    }


def measure(paths):
    """paths maps 'i' and 'q' to (codes, dac difference, input step difference)."""
    figures = {}
    for name in ("i", "q"):
        if name not in paths:
            raise RecordError(f"no sweep of the {name.upper()} path")
        for key, value in path_figures(referred(*paths[name])).items():
            figures[f"{key.replace('_mv', '')}_{name}{'_mv' if key.endswith('_mv') else ''}"] = value
    figures["range_mv"] = min(figures["range_i_mv"], figures["range_q_mv"])
    figures["step_max_mv"] = max(figures["step_max_i_mv"], figures["step_max_q_mv"])
    figures["step_min_share"] = min(figures["step_min_share_i"], figures["step_min_share_q"])
    # half of the largest step left in both paths at once, by the model's LO leakage
    half = figures["step_max_mv"] / 2e3 / BASEBAND_PEAK_V
    figures["half_step_dbc"] = errors.lo_rejection_dbc(half, half)
    return figures


def read_path(folder, name):
    codes, dac = read_columns(record_path(f"{folder}trim_dac_{name}.txt"), [f"dac_{name}"])
    _, step = read_columns(record_path(f"{folder}trim_dac_step_{name}.txt"), [f"input_{name}"])
    return codes, dac[f"dac_{name}"], step[f"input_{name}"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="", help="folder of the records, relative to $SIGNOFF_DIR when set")
    args = parser.parse_args(argv)
    folder = args.folder + ("/" if args.folder and not args.folder.endswith("/") else "")
    return report("trim_dac", lambda: measure({name: read_path(folder, name) for name in ("i", "q")}))


if __name__ == "__main__":
    sys.exit(main())
