#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run.py   calibration logic through the stock OpenROAD flow
# ------------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
THREADS = 2
CORNERS = ("slow", "fast")
TOOLS = ("make", "yosys", "openroad", "klayout")


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Report readers
# ------------------------------------------------------------------------------
def route_violations(report, metrics):
    """Violations left by detailed routing, from its report and its metrics."""
    count = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise FlowError(f"unread line in the routing report: {line!r}")

    try:
        recorded = json.loads(metrics)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"no violation count in the routing metrics ({error})") from None
    if not isinstance(recorded, int) or isinstance(recorded, bool):
        raise FlowError(f"violation count in the routing metrics is {recorded!r}")
    if recorded != count:
        raise FlowError(f"routing report lists {count} violations, its metrics {recorded}")
    return count


def slacks(text):
    """Worst setup and hold slack printed by sta.tcl, in ns."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(setup_slack_ns|hold_slack_ns) = (\S+)", line)
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise FlowError(f"{name} printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise FlowError(f"unreadable {name}: {value!r}") from None
        if figures[name] != figures[name] or abs(figures[name]) == float("inf"):
            raise FlowError(f"{name} is {value}")
    missing = {"setup_slack_ns", "hold_slack_ns"} - set(figures)
    if missing:
        raise FlowError(f"timing printed no {', '.join(sorted(missing))}")
    return figures["setup_slack_ns"], figures["hold_slack_ns"]


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------
def run(command, log, environment=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                env=environment, cwd=ROOT)
    if result.returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(True)[-30:])
        raise FlowError(f"{command[0]} failed ({result.returncode}), see {log}\n{tail}")
    return Path(log).read_text(errors="replace")


def flow_home():
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")
    home = os.environ.get("FLOW_HOME", "")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    return Path(home)


def make(home, *targets):
    return ["make", "--no-print-directory", "-C", str(home),
            f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}",
            "FLOW_VARIANT=base", f"NUM_CORES={THREADS}", *targets]


def settings(home, names):
    text = run(make(home, "-s", *(f"print-{name}" for name in names)), WORK / "settings.log")
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.split()
    for name in names:
        if not values.get(name):
            raise FlowError(f"the flow gives no {name}")
    return values


def main():
    home = flow_home()
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    folders = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"]
    libraries = {corner: f"{corner.upper()}_LIB_FILES" for corner in CORNERS}
    values = settings(home, folders + list(libraries.values()))
    results, reports, logs = (Path(values[name][0]) for name in folders)

    # Synthesis to final odb
    print("running the flow", file=sys.stderr)
    run(make(home, "finish"), WORK / "flow.log")

    # Routing
    report = reports / "5_route_drc.rpt"
    metrics = logs / "5_2_route.json"
    for path in (report, metrics):
        if not path.is_file():
            raise FlowError(f"missing {path}")
    violations = route_violations(report.read_text(), metrics.read_text())

    # Timing, one corner a session
    setup, hold = [], []
    for corner in CORNERS:
        environment = dict(os.environ,
                           FLOW_LIBERTY=" ".join(values[libraries[corner]]),
                           FLOW_ODB=str(results / "6_final.odb"),
                           FLOW_SPEF=str(results / "6_final.spef"),
                           FLOW_SDC=str(FLOW / "constraint.sdc"),
                           FLOW_REPORT=str(WORK / f"timing_{corner}.rpt"))
        print(f"timing the {corner} corner", file=sys.stderr)
        text = run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(THREADS),
                    str(FLOW / "sta.tcl")], WORK / f"timing_{corner}.log", environment)
        corner_setup, corner_hold = slacks(text)
        print(f"{corner}: setup slack {corner_setup:.4f} ns, hold slack {corner_hold:.4f} ns",
              file=sys.stderr)
        setup.append(corner_setup)
        hold.append(corner_hold)

    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
