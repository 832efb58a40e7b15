"""Committed sideband runs copied for a test, with a record whose sidebands are known."""

import shutil

import numpy as np

FLO = 1.8e9
FBB = 20e6


def run_folder(case, run, tmp_path, usb=0.2, irr_dbc=-40.0):
    """A copy of the committed case at LO 1.8 GHz, whose record in run holds the upper sideband at usb V
    peak and the lower one irr_dbc below it."""
    folder = tmp_path / "run"
    shutil.copytree(case, folder)
    time = np.linspace(0, 80e-9, 16001)
    signal = (usb * np.cos(2 * np.pi * (FLO + FBB) * time)
              + usb * 10 ** (irr_dbc / 20) * np.cos(2 * np.pi * (FLO - FBB) * time + 0.7))
    with open(folder / run / "sideband.txt", "w") as handle:
        handle.write("time v(out_p) v(out_n)\n")
        for t, v in zip(time, signal):
            handle.write(f"{t:.9e} {0.65 + v / 2:.9e} {0.65 - v / 2:.9e}\n")
    return folder
