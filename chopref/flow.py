"""chopref_ctrl through the stock OpenROAD flow, with its final slacks and routing violations."""

import json
import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "chopref_ctrl" / "config.mk"
DESIGN = "chopref_ctrl"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
TIMEOUT_MINUTES = 45
WORK_FOLDERS = ("logs", "objects", "reports", "results")
METRIC_TOLERANCE_NS = 1e-3

SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack\s+\((MET|VIOLATED)\)\s*$")
VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
DRC_ENTRY = re.compile(r"^\s*violation type:", re.IGNORECASE)


class FlowError(Exception):
    pass


def run_folder():
    return Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()


def stage_folder(folder, kind):
    return folder / kind / PLATFORM / DESIGN / "base"


def read_text(path):
    try:
        return path.read_text()
    except OSError as exc:
        raise FlowError(f"{path} is unreadable: {exc.strerror}") from exc


def finite(word, path, what):
    try:
        value = float(word)
    except ValueError:
        raise FlowError(f"{path}: {what} {word!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{path}: {what} is {word}")
    return value


def worst_slack(path):
    """Least slack in an OpenSTA path report, one path for each group."""
    text = read_text(path)
    slacks = []
    for line in text.splitlines():
        if "slack" not in line:
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise FlowError(f"{path}: unreadable slack line {line.strip()!r}")
        slacks.append(finite(match.group(1), path, "slack"))
    if not slacks:
        raise FlowError(f"{path} reports no timed path")
    return min(slacks)


def route_violations(log_path, drc_path):
    """Violations left by the detailed router, from its log and its DRC report, which must agree."""
    text = read_text(log_path)
    if ROUTE_DONE not in text:
        raise FlowError(f"{log_path} does not show the detailed routing complete")
    counts = []
    for line in text.splitlines():
        match = VIOLATIONS_LINE.search(line)
        if match:
            word = match.group(1)
            if not word.isdigit():
                raise FlowError(f"{log_path}: violation count {word!r} is not a whole number")
            counts.append(int(word))
    if not counts:
        raise FlowError(f"{log_path} gives no violation count")

    reported = sum(1 for line in read_text(drc_path).splitlines() if DRC_ENTRY.match(line))
    if reported != counts[-1]:
        raise FlowError(f"{log_path} ends on {counts[-1]} violations but {drc_path} lists {reported}")
    return counts[-1]


def final_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as exc:
        raise FlowError(f"{path} is not JSON: {exc}") from exc
    names = {
        "setup": "finish__timing__setup__ws",
        "hold": "finish__timing__hold__ws",
        "cells": "finish__design__instance__count__stdcell",
        "area": "finish__design__instance__area__stdcell",
        "utilization": "finish__design__instance__utilization",
    }
    values = {}
    for key, name in names.items():
        if name not in metrics:
            raise FlowError(f"{path} has no {name}")
        values[key] = finite(str(metrics[name]), path, name)
    return values


def figures(folder):
    """Every figure of one finished run, or FlowError naming what is missing or unread."""
    reports = stage_folder(folder, "reports")
    logs = stage_folder(folder, "logs")

    result = {}
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = worst_slack(reports / f"6_{corner}_setup.rpt")
        result[f"hold_slack_{corner}_ns"] = worst_slack(reports / f"6_{corner}_hold.rpt")
    setup = min(result[f"setup_slack_{corner}_ns"] for corner in CORNERS)
    hold = min(result[f"hold_slack_{corner}_ns"] for corner in CORNERS)

    # The flow's own worst slacks cover both corners at once and must equal the least of the
    # corner reports. A difference means that a corner report missed a scene or a path group.
    metrics = final_metrics(logs / "6_report.json")
    for name, ours in (("setup", setup), ("hold", hold)):
        if abs(metrics[name] - ours) > METRIC_TOLERANCE_NS:
            raise FlowError(f"the corner reports give {name} slack {ours:.4f} ns, the flow {metrics[name]:.4f} ns")

    violations = route_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt")
    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "route_violations": violations,
        **result,
        "cell_count": int(metrics["cells"]),
        "cell_area_um2": metrics["area"],
        "utilization_pct": 100 * metrics["utilization"],
    }


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def last_error(log_path):
    try:
        lines = log_path.read_text(errors="replace").splitlines()
    except OSError:
        return ""
    tool_errors = [line.strip() for line in lines if "[ERROR" in line]
    make_errors = [line.strip() for line in lines if "Error" in line]
    errors = tool_errors or make_errors
    return f" ({errors[-1]})" if errors else ""


def run_flow(folder):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile in {flow_home}")

    folder.mkdir(parents=True, exist_ok=True)
    for name in WORK_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)

    # Yosys's abc can hang where TERM is unset and TMPDIR is long, as under CI, so TMPDIR is /tmp.
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES="1")
    command = ["make", "-C", str(flow_home), f"FLOW_HOME={flow_home}", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={folder}", "NUM_CORES=1"]
    log_path = folder / "flow.log"

    start_cpu = child_cpu_seconds()
    start = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                   env=environment, start_new_session=True)
        try:
            code = process.wait(timeout=60 * TIMEOUT_MINUTES)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"the flow ran past {TIMEOUT_MINUTES} minutes: see {log_path}") from None
    wall = time.monotonic() - start
    cpu = child_cpu_seconds() - start_cpu
    if code != 0:
        raise FlowError(f"make exited with {code}{last_error(log_path)}: see {log_path}")
    return cpu, wall


def main():
    folder = run_folder()
    cpu, wall = run_flow(folder)
    values = figures(folder)
    for name, value in values.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    print(f"cpu_minutes = {cpu / 60:.2f}")
    print(f"wall_minutes = {wall / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as exc:
        print(f"flow failed: {exc}", file=sys.stderr)
        sys.exit(1)
