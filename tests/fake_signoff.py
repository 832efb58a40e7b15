"""signoff sim replaced for tests that check the command lines the recorded runs build."""

import subprocess

from proquad import runs


def recording(monkeypatch, status, stderr=""):
    """Every call is kept in the returned list and exits with status, having done nothing."""
    commands = []

    def run(command, **_):
        commands.append(command)
        return subprocess.CompletedProcess(command, status, "", stderr)

    monkeypatch.setattr(runs.subprocess, "run", run)
    return commands
