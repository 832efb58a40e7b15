"""Trim register testbenches in Icarus, with their figures printed for sign-off."""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "trim_register.sv"
BENCH = ROOT / "benches" / "trim_register_tb.sv"
COSIM = ROOT / "benches" / "trim_cosim.sv"
TOPS = ("trim_register_tb", "trim_register_reset_tb")
FIGURES = ("failures", "checks", "unknown_outputs")

# A hung simulation is stopped and counts as a failed run.
TIMEOUT_S = 600

SUMMARY = re.compile(r"SUMMARY top=(\w+)((?: \w+=\d+)+)")


class LogicError(Exception):
    """A testbench could not be built, run or read."""


def parse_summary(text, top):
    """Counts from the one summary line of top in a simulation log."""
    found = []
    for line in text.splitlines():
        if not line.startswith("SUMMARY"):
            continue
        match = SUMMARY.fullmatch(line.strip())
        if match is None:
            raise LogicError(f"unreadable summary line: {line.strip()!r}")
        if match.group(1) == top:
            found.append(match.group(2))
    if not found:
        raise LogicError(f"{top} printed no summary line")
    if len(found) > 1:
        raise LogicError(f"{top} printed {len(found)} summary lines")

    counts = {}
    for pair in found[0].split():
        name, value = pair.split("=")
        if name in counts:
            raise LogicError(f"{top} gives {name} twice")
        counts[name] = int(value)
    missing = [name for name in FIGURES if name not in counts]
    if missing:
        raise LogicError(f"{top} summary lacks {', '.join(missing)}")
    if counts["checks"] == 0:
        raise LogicError(f"{top} made no checks")
    return counts


def combine(summaries):
    """Figures of all tops: the sums of their counts, and the frames sent."""
    figures = {name: sum(summary[name] for summary in summaries.values()) for name in FIGURES}
    figures["frames"] = sum(summary.get("frames", 0) for summary in summaries.values())
    figures["reset_checks"] = summaries["trim_register_reset_tb"]["checks"]
    return figures


def run(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]} did not finish in {TIMEOUT_S} s") from None
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{' '.join(str(part) for part in command)} exited with {result.returncode}, "
                         f"see {folder / log}")
    return result.stdout


def work_folder():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def simulate(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on the path")
    for source in (RTL, BENCH, COSIM):
        if not source.is_file():
            raise LogicError(f"{source} is missing")

    summaries = {}
    for top in TOPS:
        image = folder / f"{top}.vvp"
        image.unlink(missing_ok=True)
        run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), str(RTL), str(BENCH)],
            folder, f"{top}.compile.log")
        output = run(["vvp", "-n", str(image)], folder, f"{top}.log")
        summaries[top] = parse_summary(output, top)

    # the d_cosim wrapper is only compiled here, for ngspice's ivlng to load later
    run(["iverilog", "-g2012", "-Wall", "-s", "trim_cosim", "-o", str(folder / "trim_cosim"),
         str(COSIM), str(RTL)], folder, "trim_cosim.compile.log")

    return combine(summaries)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        figures = simulate(work_folder())
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
