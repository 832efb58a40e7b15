import argparse
import shutil
import subprocess
import threading
import time
from pathlib import Path

import pytest

from proquad import runs
from proquad.runs import RunError

CASES = Path(__file__).parent / "cases" / "runs"
CONFIG = "signoff/proquad.toml"


def fake_signoff(monkeypatch, status, table=None, output="sideband tt flo=1800000000.0: irr_dbc=-56.1\n"):
    """signoff sim in place of the real one: leaves spec/table.md from a case and exits with status."""
    calls = []

    def run(command, capture_output, text):
        calls.append(command)
        folder = Path(command[command.index("--out") + 1])
        if table:
            (folder / "spec").mkdir(parents=True, exist_ok=True)
            shutil.copy(CASES / table / "table.md", folder / "spec" / "table.md")
        return subprocess.CompletedProcess(command, status, output, "")

    monkeypatch.setattr(runs.subprocess, "run", run)
    return calls


# command line

def test_command_of_one_point():
    command = runs.sim_command(CONFIG, "sideband", Path("build/bb_range/tt_1.8GHz_bb_cm_1.23"), "tt",
                               at=[("flo", 1.8e9), ("bb_cm", "1.23")])
    assert command == ["signoff", "sim", "-j", "1", "--out", "build/bb_range/tt_1.8GHz_bb_cm_1.23", CONFIG,
                       "sideband", "--corner", "tt", "--samples", "0", "--at", "flo=1.8e+09", "--at", "bb_cm=1.23"]


def test_command_of_a_sweep_over_corners():
    command = runs.sim_command("signoff/datasheet/model.toml", "model_fit", Path("build/sweep/tt_band_0"),
                               ("tt", "ss_hot"), at=[("flo", [6e8, 6.5e8]), ("band", 0)], samples=200, cores=8)
    assert command[:6] == ["signoff", "sim", "-j", "8", "--out", "build/sweep/tt_band_0"]
    assert command[8:] == ["--corner", "tt,ss_hot", "--samples", "200",
                           "--at", "flo=6e+08,6.5e+08", "--at", "band=0"]


# one call

def test_finished_call_and_its_log(tmp_path, monkeypatch):
    calls = fake_signoff(monkeypatch, 0, "met")
    folder = tmp_path / "point"
    call = runs.simulate(CONFIG, "sideband", folder, "tt", at=[("flo", 1.8e9)])
    call.check()
    assert calls == [call.command]
    lines = (folder / "signoff.log").read_text().splitlines()
    assert lines[0] == " ".join(call.command)
    assert lines[-1] == "exit status 0"
    again = runs.recorded(folder)
    assert (again.command, again.status, again.output) == (call.command, 0, call.output)


def test_missed_rows_are_left_to_the_caller(tmp_path, monkeypatch):
    fake_signoff(monkeypatch, 1, "missed")
    runs.simulate(CONFIG, "sideband", tmp_path / "point", "tt").check()


@pytest.mark.parametrize("status, table, message", [
    (1, None, "cannot read"),
    (1, "met", "no row missed"),
    (1, "stretch", "no row missed"),
    (1, "not_measured", "measured no value"),
    (0, "not_measured", "measured no value"),
    (2, "met", "status 2"),
    (-9, "missed", "status -9"),
])
def test_failed_call_is_never_a_pass(tmp_path, monkeypatch, status, table, message):
    fake_signoff(monkeypatch, status, table)
    folder = tmp_path / "point"
    runs.simulate(CONFIG, "sideband", folder, "tt")
    with pytest.raises(RunError, match=message):
        runs.recorded(folder).check()


def test_signoff_that_cannot_start(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    folder = tmp_path / "point"
    call = runs.simulate(CONFIG, "sideband", folder, "tt")
    assert call.status is None
    with pytest.raises(RunError, match="did not start"):
        call.check()
    assert (folder / "signoff.log").read_text().splitlines()[-1] == "not started"
    assert runs.recorded(folder).status is None


def test_older_results_are_removed_first(tmp_path, monkeypatch):
    folder = tmp_path / "point"
    (folder / "spec").mkdir(parents=True)
    shutil.copy(CASES / "met" / "table.md", folder / "spec" / "table.md")
    fake_signoff(monkeypatch, 1, None)
    call = runs.simulate(CONFIG, "sideband", folder, "tt")
    assert not (folder / "spec").exists()
    with pytest.raises(RunError):
        call.check()


# reading a folder back

def test_missing_folder_fails(tmp_path):
    with pytest.raises(RunError, match="no run folder"):
        runs.recorded(tmp_path / "absent")


def test_missing_log_fails(tmp_path):
    with pytest.raises(RunError, match="cannot read"):
        runs.recorded(tmp_path)


@pytest.mark.parametrize("text", [
    "",
    "exit status 0\n",
    "signoff sim -j 1 --out x signoff/proquad.toml sideband\nSIGNOFF ERROR: a crash\n",
    "make sideband\nexit status 0\n",
])
def test_garbled_log_fails(tmp_path, text):
    (tmp_path / "signoff.log").write_text(text)
    with pytest.raises(RunError):
        runs.recorded(tmp_path)


def test_garbled_table_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "table.md").write_text("| Row | Status |\n|---|---|\n| irr | met |\n")
    with pytest.raises(RunError, match="not a table"):
        runs.row_statuses(tmp_path)


# pool

def test_pool_keeps_the_order_and_the_count():
    running, most = [0], [0]
    lock = threading.Lock()

    def work(number):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.01)
        with lock:
            running[0] -= 1
        return number * 2

    assert runs.pool(work, [(number,) for number in range(12)], 3) == [number * 2 for number in range(12)]
    assert 1 <= most[0] <= 3


def test_pool_needs_a_worker():
    with pytest.raises(ValueError):
        runs.pool(print, [(1,)], 0)


@pytest.mark.parametrize("text", ["0", "-2", "two", "1.5"])
def test_jobs_must_be_a_count(text):
    with pytest.raises(argparse.ArgumentTypeError):
        runs.job_count(text)
    assert runs.job_count("2") == 2


# revision

def git(folder, *arguments):
    subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@localhost", *arguments],
                   cwd=folder, check=True, capture_output=True)


def test_revision_and_dirty_flag(tmp_path, monkeypatch):
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "table.rst").write_text("old\n")
    (tmp_path / "circuit.spice").write_text("* one\n")
    git(tmp_path, "init", "-q")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "first")
    monkeypatch.chdir(tmp_path)

    commit, dirty = runs.revision("doc/table.rst")
    assert len(commit) >= 7 and not dirty
    (tmp_path / "doc" / "table.rst").write_text("new\n")
    assert runs.revision("doc/table.rst") == (commit, False)
    assert runs.revision() == (commit, True)
    (tmp_path / "circuit.spice").write_text("* two\n")
    assert runs.revision("doc/table.rst") == (commit, True)


def test_stamp_round_trip(tmp_path):
    runs.stamp(tmp_path / "out" / "revision.json", "abc1234", True)
    assert runs.stamped(tmp_path / "out" / "revision.json") == ("abc1234", True)


@pytest.mark.parametrize("text", [None, "{not json", '{"commit": "abc1234"}', '{"commit": "abc1234", "dirty": "no"}'])
def test_unknown_stamp_fails(tmp_path, text):
    path = tmp_path / "revision.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RunError):
        runs.stamped(path)
