import subprocess

import pytest

from proquad import plots, runs
from proquad.record import RecordError


def test_generated_csv_is_read_past_its_comment(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("# Generated\ncorner,flo,band,irr_dbc,usb_dbm\ntt,6e+08,0,-60.5,-6.2\n")
    rows = plots.read_csv(path, ["corner", "flo", "band", "irr_dbc", "usb_dbm"])
    assert rows[0]["corner"] == "tt" and rows[0]["flo"] == 6e8 and rows[0]["irr_dbc"] == -60.5


@pytest.mark.parametrize("text", ["# Generated\n", "corner,flo\ntt,6e8\n", "corner,flo,irr_dbc\ntt,6e8,low\n"])
def test_a_garbled_csv_fails(tmp_path, text):
    path = tmp_path / "sweep.csv"
    path.write_text(text)
    with pytest.raises(RecordError):
        plots.read_csv(path, ["corner", "flo", "irr_dbc"])


def test_a_missing_csv_fails(tmp_path):
    with pytest.raises(RecordError):
        plots.read_csv(tmp_path / "none.csv", ["flo"])


def test_no_sideband_runs_fail(tmp_path):
    with pytest.raises(RecordError):
        plots.transistor_points(tmp_path)


def test_corner_run_command(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "OUT", tmp_path / "plots")
    monkeypatch.setattr(runs.subprocess, "run", lambda command, **_: subprocess.CompletedProcess(command, 1, "", ""))
    assert plots.simulate_corners(8) == (f"signoff sim -j 8 --out {tmp_path / 'plots'} signoff/proquad.toml sideband "
                                         "--corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0")
    assert (tmp_path / "plots" / "signoff.log").exists()
