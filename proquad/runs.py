"""signoff sim calls of the recorded runs, each in its own folder, and the revision they ran from."""

import argparse
import json
import re
import shlex
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from proquad.record import RecordError

LOG = "signoff.log"
NOT_STARTED = "not started"
EXIT = re.compile(r"exit status (-?\d+)")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class RunError(RecordError):
    """A signoff sim call did not finish, or its folder cannot be read."""


@dataclass
class Call:
    command: list
    folder: Path
    status: int | None
    output: str

    @property
    def log(self):
        return self.folder / LOG

    @property
    def lines(self):
        return self.output.strip().splitlines()

    def check(self):
        """Raise RunError unless signoff finished and measured every row of the call.

        signoff sim exits with 1 both for a failed run and for a missed row, so the exit
        status alone cannot pass a call. A failed run leaves its rows not measured in
        spec/table.md, and a missed row has to be there to explain an exit status of 1.
        """
        if self.status is None:
            raise RunError(f"signoff did not start: {self.output.strip()}")
        if self.status not in (0, 1):
            raise RunError(f"signoff sim exited with status {self.status}; see {self.log}")
        statuses = row_statuses(self.folder)
        unmeasured = [row for row, status in statuses if status == "not measured"]
        if unmeasured:
            raise RunError(f"signoff measured no value of {', '.join(unmeasured)}; see {self.log}")
        missed = [row for row, status in statuses if status.startswith("missed") and "(stretch)" not in status]
        if self.status == 1 and not missed:
            raise RunError(f"signoff sim exited with status 1 and no row missed; see {self.log}")


def sim_command(config, bench, folder, corners, at=(), samples=0, cores=1):
    """The signoff sim command line. at holds (name, value) pairs, and a list of values makes a sweep."""
    corner = corners if isinstance(corners, str) else ",".join(corners)
    command = ["signoff", "sim", "-j", str(cores), "--out", str(folder), config, bench,
               "--corner", corner, "--samples", str(samples)]
    for name, value in at:
        command += ["--at", f"{name}={text_of(value)}"]
    return command


def text_of(value):
    if isinstance(value, str):
        return value
    if isinstance(value, (list, tuple)):
        return ",".join(text_of(one) for one in value)
    return f"{value:g}"


def simulate(config, bench, folder, corners, at=(), samples=0, cores=1):
    """One signoff sim call into folder, which holds nothing older afterwards, and its log."""
    folder = Path(folder)
    command = sim_command(config, bench, folder, corners, at, samples, cores)

    # signoff empties the folder itself, but not when it stops before that
    shutil.rmtree(folder, ignore_errors=True)
    try:
        done = subprocess.run(command, capture_output=True, text=True)
        status, output = done.returncode, done.stdout + done.stderr
    except OSError as error:
        status, output = None, f"cannot run {command[0]}: {error.strerror}\n"

    folder.mkdir(parents=True, exist_ok=True)
    ending = NOT_STARTED if status is None else f"exit status {status}"
    body = output if not output or output.endswith("\n") else output + "\n"
    (folder / LOG).write_text(shlex.join(command) + "\n" + body + ending + "\n")
    return Call(command, folder, status, output)


def recorded(folder):
    """The call that made folder, read back from its log."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RunError(f"no run folder {folder}")
    try:
        lines = (folder / LOG).read_text().splitlines()
    except OSError as error:
        raise RunError(f"cannot read {folder / LOG}: {error.strerror}") from error
    if len(lines) < 2 or lines[0].split()[:2] != ["signoff", "sim"]:
        raise RunError(f"{folder / LOG} does not start with a signoff sim command")
    ending = EXIT.fullmatch(lines[-1])
    if not ending and lines[-1] != NOT_STARTED:
        raise RunError(f"{folder / LOG} does not end with the exit status")
    output = "".join(line + "\n" for line in lines[1:-1])
    return Call(shlex.split(lines[0]), folder, int(ending[1]) if ending else None, output)


def row_statuses(folder):
    """(row, status) of every row in the spec/table.md that signoff sim leaves in folder."""
    path = Path(folder) / "spec" / "table.md"
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}") from error
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines]
    if len(cells) < 3 or cells[0] != TABLE_HEADER or any(len(line) != len(TABLE_HEADER) for line in cells):
        raise RunError(f"{path} is not a table of rows")
    return [(line[0], line[-1]) for line in cells[2:]]


def pool(work, jobs, workers):
    """work(*job) for every job, with at most workers calls at once, results in the order of jobs."""
    if workers < 1:
        raise ValueError(f"{workers} workers cannot run anything")
    with ThreadPoolExecutor(max_workers=workers) as executor:
        return list(executor.map(lambda job: work(*job), jobs))


def job_count(text):
    """argparse type of --jobs: simulations at once, one ngspice thread each."""
    try:
        count = int(text)
    except ValueError:
        count = 0
    if count < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number of simulations at once")
    return count


# revision of the runs

def git(*arguments):
    return subprocess.run(["git", *arguments], capture_output=True, text=True, check=True).stdout.strip()


def revision(*own):
    """Short commit and whether the tree differs from it. The run's own outputs (paths or globs) do not count."""
    changes = git("status", "--porcelain", "--", ".", *(f":!{path}" for path in own))
    return git("rev-parse", "--short", "HEAD"), bool(changes)


def stamp(path, commit, dirty):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"commit": commit, "dirty": dirty}) + "\n")


def stamped(path):
    """The commit and dirty flag that stamp wrote, for tables made again from earlier runs."""
    try:
        values = json.loads(Path(path).read_text())
    except OSError as error:
        raise RunError(f"no {path}, so the runs' commit is unknown") from error
    except ValueError as error:
        raise RunError(f"{path} is not JSON") from error
    known = isinstance(values, dict) and isinstance(values.get("commit"), str) and isinstance(values.get("dirty"), bool)
    if not known:
        raise RunError(f"{path} does not hold the runs' commit and dirty flag")
    return values["commit"], values["dirty"]
