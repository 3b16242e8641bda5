"""OpenROAD flow bench of jt_logic"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from jabtick.corner import BenchError
from jabtick import spice
from jabtick.spice import ROOT, progress

CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "asap7"
DESIGN = "jt_logic"
CORES = 2
STAGE = re.compile(r"Running (\S+)\.tcl, stage (\S+)")
SYNTH_STAGE = re.compile(r"\S*synth\.sh\s+\S*/(\S+)\.tcl\s+\S*/(\S+)\.log")
IR_DROP = re.compile(r"finish__design_powergrid__drop__worst__net:(\w+)__corner:(\w+)")
TIME_UNITS_NS = {"1ps": 1e-3, "1ns": 1.0}
SLACK = re.compile(r"\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$")

# Variables of an outer make that the flow's own make must not inherit
MAKE_VARIABLES = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")

# Electrical rule counts of the final timing report
DRV_KEYS = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap", "finish__timing__drv__max_fanout")


def read_metrics(path):
    """Every key of a flow metrics file with all of its values, in file order."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"the flow wrote no {path}")
    try:
        pairs = json.loads(path.read_text(), object_pairs_hook=list)
    except (ValueError, UnicodeDecodeError) as error:
        raise BenchError(f"{path} is not readable JSON: {error}") from error
    if not isinstance(pairs, list) or not all(isinstance(pair, tuple) for pair in pairs):
        raise BenchError(f"{path} holds no object of metrics")
    metrics = {}
    for key, value in pairs:
        metrics.setdefault(key, []).append(value)
    return metrics


def numbers(metrics, key, path):
    """All values of one key, each a finite number."""
    if key not in metrics:
        raise BenchError(f"{path} has no {key}")
    values = metrics[key]
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{path}: {key} is {value!r}, not a number")
    return values


def last(metrics, key, path):
    return numbers(metrics, key, path)[-1]


def count(metrics, key, path):
    value = last(metrics, key, path)
    if value != int(value) or value < 0:
        raise BenchError(f"{path}: {key} is {value!r}, not a count")
    return int(value)


def read_corners(path=CONFIG):
    """Corner names of the CORNERS line of the flow configuration."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    for line in path.read_text().splitlines():
        match = re.match(r"\s*(?:export\s+)?CORNERS\s*[:?]?=\s*(.*)$", line)
        if match:
            corners = match.group(1).split("#")[0].split()
            if corners:
                return corners
    raise BenchError(f"{path} sets no CORNERS")


def read_time_scale(path):
    """Nanoseconds per time unit of the flow's reports, from the floorplan's metrics."""
    metrics = read_metrics(path)
    key = "run__flow__platform__time_units"
    if key not in metrics:
        raise BenchError(f"{path} has no {key}")
    unit = metrics[key][-1]
    if unit not in TIME_UNITS_NS:
        raise BenchError(f"{path}: {key} is {unit!r}, not one of {', '.join(TIME_UNITS_NS)}")
    return TIME_UNITS_NS[unit]


def read_slack(path, scale):
    """Worst setup and hold slack of the final report in ns.

    OpenSTA reports the worst slack over every corner loaded in the session. Should a key repeat,
    its worst value is taken."""
    metrics = read_metrics(path)
    setup = min(numbers(metrics, "finish__timing__setup__ws", path))
    hold = min(numbers(metrics, "finish__timing__hold__ws", path))
    return setup * scale, hold * scale


def read_sections(path):
    """Sections of a text report as {title: lines}, split at the flow's rule lines."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"the flow wrote no {path}")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError as error:
        raise BenchError(f"{path} is not text: {error}") from error
    sections = {}
    index = 0
    while index < len(lines):
        if lines[index].startswith("=====") and index + 2 < len(lines) and lines[index + 2].startswith("-----"):
            title = lines[index + 1].strip()
            body = []
            index += 3
            while index < len(lines) and not lines[index].startswith("====="):
                body.append(lines[index])
                index += 1
            sections[title] = body
        else:
            index += 1
    return sections


def worst_paths(path, stage="finish"):
    """Slack and corner of the worst setup and hold paths in the final text report, in its own unit."""
    sections = read_sections(path)
    worst = {}
    for check, delay in (("setup", "max"), ("hold", "min")):
        title = f"{stage} report_checks -path_delay {delay}"
        if title not in sections:
            raise BenchError(f"{path} has no section '{title}'")
        paths = []
        corner = None
        for line in sections[title]:
            if line.startswith("Corner:"):
                corner = line.split(":", 1)[1].strip()
            match = SLACK.match(line)
            if match:
                if not corner:
                    raise BenchError(f"{path}: a path of '{title}' names no corner")
                paths.append((float(match.group(1)), corner))
                corner = None
        if not paths:
            raise BenchError(f"{path}: the section '{title}' holds no path with a slack")
        worst[check] = min(paths)
    return worst


def read_power(path, corners):
    """Total power of each corner in mW.

    The final report repeats the power keys once for each corner, in the order of CORNERS, and
    gives them in W."""
    metrics = read_metrics(path)
    values = numbers(metrics, "finish__power__total", path)
    if len(values) != len(corners):
        raise BenchError(f"{path}: {len(values)} values of finish__power__total for the corners {' '.join(corners)}")
    return {corner: value * 1e3 for corner, value in zip(corners, values)}


def read_design(path):
    """Standard cell count, cell area and utilization of the final design."""
    metrics = read_metrics(path)
    return {
        "cells": count(metrics, "finish__design__instance__count__stdcell", path),
        "cell_area_um2": last(metrics, "finish__design__instance__area__stdcell", path),
        "utilization_pct": last(metrics, "finish__design__instance__utilization", path) * 100,
    }


def read_route(path):
    """DRC errors and antenna violations that the detailed router leaves."""
    metrics = read_metrics(path)
    prefix = "detailedroute__route__drc_errors__iter:"
    iterations = []
    for key in metrics:
        if key.startswith(prefix):
            number = key[len(prefix):]
            if not number.isdigit():
                raise BenchError(f"{path}: {key} has no iteration number")
            iterations.append(int(number))
    if not iterations:
        raise BenchError(f"{path} has no {prefix}N")

    # Count what the last iteration left even if the final count says less
    final = count(metrics, "detailedroute__route__drc_errors", path)
    left = count(metrics, f"{prefix}{max(iterations)}", path)
    return {
        "iterations": max(iterations) + 1,
        "drc": max(final, left),
        "antenna": count(metrics, "detailedroute__antenna__violating__pins", path),
    }


def read_placement(path):
    """Placement violations of the last placement check, after the fill cells."""
    return count(read_metrics(path), "design__violations", path)


def read_drv(path):
    """Slew, capacitance and fanout violations of the final timing."""
    metrics = read_metrics(path)
    return sum(count(metrics, key, path) for key in DRV_KEYS)


def read_ir_drop(path):
    """Worst supply drop of each net and corner in the flow's own grid analysis, in mV."""
    metrics = read_metrics(path)
    drops = {}
    for key in metrics:
        match = IR_DROP.fullmatch(key)
        if match:
            drops[match.groups()] = last(metrics, key, path) * 1e3
    return drops


def figures(logs, reports, corners):
    """Printed figures of a finished flow, from its logs and reports folders."""
    logs, reports = Path(logs), Path(reports)
    report = logs / "6_report.json"
    scale = read_time_scale(logs / "2_1_floorplan.json")
    setup, hold = read_slack(report, scale)

    # Check the metrics against the worst paths of the text report, which give two decimals
    worst = worst_paths(reports / "6_finish.rpt")
    for check, slack in (("setup", setup), ("hold", hold)):
        text, corner = worst[check]
        if abs(text * scale - slack) > 0.01 * scale:
            raise BenchError(f"the worst {check} path of 6_finish.rpt has a slack of {text}, "
                             f"but 6_report.json gives {slack / scale}")
        progress(f"worst {check} path at the {corner} corner")

    # Unrouted nets and global route overflow stop the flow, so they never reach the reports
    route = read_route(logs / "5_2_route.json")
    placement = read_placement(logs / "5_3_fillcell.json")
    drv = read_drv(report)
    progress(f"{route['drc']} DRC errors after {route['iterations']} router iterations, "
             f"{route['antenna']} antenna violations, {placement} placement violations, "
             f"{drv} slew, capacitance and fanout violations")
    result = {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "violations": route["drc"] + route["antenna"] + placement + drv,
    }
    drops = read_ir_drop(report)
    if drops:
        for (net, corner), drop in drops.items():
            progress(f"worst drop of {net} at the {corner} corner {drop:.1f} mV, which no row judges")
    else:
        progress("the flow reports no supply drop")
    result.update(read_design(report))
    for corner, power in read_power(report, corners).items():
        result[f"power_{corner}_mw"] = power
    return result


def run_flow(work):
    """Run the stock flow from scratch in work and return its logs and reports folders."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise BenchError(f"FLOW_HOME ({flow_home}) holds no OpenROAD flow Makefile")

    # Start from an empty work folder, because make would keep an earlier run's steps
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    environment = {name: value for name, value in os.environ.items() if name not in MAKE_VARIABLES}
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}"]
    log = work / "flow.log"
    progress(f"running {' '.join(command)}")
    progress(f"flow output in {log}")

    # Pass each stage's start on as it comes
    stage = "start"
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=work, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")
        for line in process.stdout:
            output.write(line)
            match = STAGE.match(line) or SYNTH_STAGE.match(line)
            if match:
                stage = match.group(2)
                progress(f"stage {stage} ({match.group(1)}.tcl)")
            elif "def2stream.py" in line and stage != "6_1_merge":
                stage = "6_1_merge"
                progress(f"stage {stage} (KLayout)")
        status = process.wait()
    if status != 0:
        for line in log.read_text(errors="replace").splitlines()[-20:]:
            print(line, file=sys.stderr)
        raise BenchError(f"the flow failed in stage {stage} with exit code {status} (see {log})")
    base = Path(PLATFORM) / DESIGN / "base"
    return work / "logs" / base, work / "reports" / base


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    corners = read_corners()
    logs, reports = run_flow(folder / "orfs")
    result = figures(logs, reports, corners)
    progress("not run: make lvs, which fails as installed, and the KLayout DRC of the GDS (make drc)")
    for name, value in result.items():
        spice.report(name, value)


if __name__ == "__main__":
    spice.bench_main(main, "flow")
