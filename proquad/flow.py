"""Stock OpenROAD flow on the trim register, with its slack and routing figures printed for sign-off."""

import argparse
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "trim_register"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
CHECKS = {"max": "setup", "min": "hold"}
TIMEOUT_S = 1800

# The per-corner report is written with 4 digits and the flow's own worst slack with 2.
AGREEMENT_NS = 0.006


class FlowError(Exception):
    """The flow failed, or one of its reports is missing or unreadable."""


def work_home():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    if signoff_dir:
        return pathlib.Path(signoff_dir) / "flow"
    return ROOT / "build" / "flow"


def stage_folder(home, kind):
    return home / kind / PLATFORM / DESIGN / "base"


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def run_flow(home):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not pathlib.Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the OpenROAD flow")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the path")

    home.mkdir(parents=True, exist_ok=True)
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(home / kind, ignore_errors=True)

    # Yosys's abc was seen to hang with a long TMPDIR, so it gets a short one. The image
    # writer of the final report wants a runtime folder, which is kept in the build.
    runtime = home / "runtime"
    runtime.mkdir(mode=0o700, exist_ok=True)
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES="2", XDG_RUNTIME_DIR=str(runtime))
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={home}"]
    with open(home / "flow.log", "w") as log:
        try:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment,
                                    timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow did not finish in {TIMEOUT_S} s, see {home / 'flow.log'}") from None
    if result.returncode != 0:
        raise FlowError(f"the flow exited with {result.returncode}, see {home / 'flow.log'}")


def parse_corner_slack(text):
    """Worst slack of each corner and check from OpenSTA's slack_only tables, each under a line
    'corner NAME max|min'."""
    sections = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "corner":
            if len(words) != 3 or words[2] not in CHECKS:
                raise FlowError(f"unreadable corner line: {line.strip()!r}")
            current = (words[1], words[2])
            if current in sections:
                raise FlowError(f"corner {words[1]} {words[2]} is reported twice")
            sections[current] = []
        elif current is None:
            raise FlowError(f"text before the first corner line: {line.strip()!r}")
        elif words[0] == "Group" or set(line.strip()) == {"-"}:
            continue
        else:
            try:
                slack = float(words[-1])
            except ValueError:
                raise FlowError(f"unreadable slack line: {line.strip()!r}") from None
            if not math.isfinite(slack) or len(words) < 2:
                raise FlowError(f"unreadable slack line: {line.strip()!r}")
            sections[current].append(slack)

    slacks = {}
    for corner in CORNERS:
        for check in CHECKS:
            values = sections.get((corner, check))
            if not values:
                raise FlowError(f"no {CHECKS[check]} slack at corner {corner}")
            slacks[corner, check] = min(values)
    return slacks


def parse_worst_setup(text):
    """The flow's own worst setup slack over all corners, from its finish report."""
    found = re.findall(r"^worst slack max (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"the finish report holds {len(found)} worst setup slack lines")
    try:
        return float(found[0])
    except ValueError:
        raise FlowError(f"unreadable worst setup slack {found[0]!r}") from None


def count_route_violations(text):
    return len(re.findall(r"^\s*violation type:", text, re.MULTILINE))


def metric(metrics, name, source):
    if name not in metrics:
        raise FlowError(f"{source} has no {name}")
    value = metrics[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{source} gives {name} as {value!r}")
    return value


def read_metrics(path):
    try:
        metrics = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no metrics")
    return metrics


def figures(home):
    reports = stage_folder(home, "reports")
    logs = stage_folder(home, "logs")

    slacks = parse_corner_slack(read(reports / "6_corner_slack.rpt"))
    worst_setup = parse_worst_setup(read(reports / "6_finish.rpt"))
    finish = read_metrics(logs / "6_report.json")
    route = read_metrics(logs / "5_2_route.json")

    # the per-corner report must agree with the flow's own worst figures
    setup = min(slacks[corner, "max"] for corner in CORNERS)
    if abs(setup - worst_setup) > AGREEMENT_NS:
        raise FlowError(f"worst setup slack {setup} ns of the corners differs from the flow's {worst_setup} ns")
    hold = min(slacks[corner, "min"] for corner in CORNERS)
    worst_hold = metric(finish, "finish__timing__hold__ws", "6_report.json")
    if abs(hold - worst_hold) > AGREEMENT_NS:
        raise FlowError(f"worst hold slack {hold} ns of the corners differs from the flow's {worst_hold} ns")

    violations = metric(route, "detailedroute__route__drc_errors", "5_2_route.json")
    listed = count_route_violations(read(reports / "5_route_drc.rpt"))
    if listed != violations:
        raise FlowError(f"the route DRC report lists {listed} violations, its metric {violations}")

    result = {}
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = slacks[corner, "max"]
        result[f"hold_slack_{corner}_ns"] = slacks[corner, "min"]
    result["route_violations"] = int(violations)
    # standard cells with taps, without fill
    result["cell_count"] = int(metric(finish, "finish__design__instance__count__stdcell", "6_report.json"))
    result["cell_area_um2"] = metric(finish, "finish__design__instance__area__stdcell", "6_report.json")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--report-only", action="store_true",
                        help="read the reports of the last run without running the flow")
    args = parser.parse_args(argv)
    home = work_home()
    try:
        if not args.report_only:
            run_flow(home)
        result = figures(home)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
