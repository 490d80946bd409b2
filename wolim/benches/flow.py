"""Flow bench: the stock OpenROAD flow of lane_logic (flow/run.sh) and the figures of its final step."""

import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "flow" / "run.sh"
PLATFORM = "ihp-sg13g2"
DESIGN = "lane_logic"
VARIANT = "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
RULES = {"slew": "max slew", "capacitance": "max cap", "fanout": "max fanout"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def stage_folder(run, kind):
    return Path(run) / kind / PLATFORM / DESIGN / VARIANT


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


# Routing violations after detailed routing

def routing_violations(report, log):
    """Violations in the detailed router's DRC report, which must agree with its log's last count.

    A clean route leaves an empty report. Every violation starts with a 'violation type:' line.
    """
    lines = [line for line in report.splitlines() if line.strip()]
    count = sum(1 for line in lines if line.startswith("violation type:"))
    if lines and count == 0:
        raise FlowError("the DRC report holds no 'violation type:' line")
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise FlowError("the detailed route log gives no violation count")
    if int(counts[-1]) != count:
        raise FlowError(f"the DRC report lists {count} violations, the route log {counts[-1]}")
    return count


# Design-rule violations after the final step

def rule_violations(report):
    """Max slew, capacitance and fanout violation counts of the final report, by rule."""
    counts = {}
    for rule, words in RULES.items():
        found = re.findall(rf"^{words} violation count (\S+)\s*$", report, re.MULTILINE)
        if not found:
            raise FlowError(f"the final report has no {words} violation count")
        if not found[-1].isdigit():
            raise FlowError(f"unreadable {words} violation count {found[-1]!r}")
        counts[rule] = int(found[-1])
    return counts


# Slack at each corner

def corner_slacks(report):
    """Worst slack in ns by (corner, check) from the lines 'CORNER CHECK SLACK' that corners.tcl writes."""
    slacks = {}
    for line in report.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise FlowError(f"unreadable slack line {line!r}")
        if not re.fullmatch(NUMBER, fields[2]):
            raise FlowError(f"unreadable slack {fields[2]!r}")
        key = (fields[0], fields[1])
        if key in slacks:
            raise FlowError(f"two {fields[1]} slacks at {fields[0]}")
        slacks[key] = float(fields[2])
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowError("no slack for " + ", ".join(missing))
    return slacks


def worst_slack(slacks, check):
    return min(slacks[(corner, check)] for corner in CORNERS)


# Derate in the flow's own constraints

def derate_pct(sdc):
    """Smallest on-chip-variation derate, in %, of the global set_timing_derate lines in SDC.

    Every combination of early and late, cell and net delay, clock and data, rise and fall must be
    set. A line without -cell_delay or -net_delay sets both, likewise -clock/-data and -rise/-fall.
    Lines that name objects derate those alone, and -cell_check derates timing checks, so both are
    left out.
    """
    factors = {}
    for line in sdc.replace("\\\n", " ").splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = {word for word in words[1:] if word.startswith("-")}
        values = [word for word in words[1:] if not word.startswith("-")]
        if len(values) > 1:
            continue
        if len(values) != 1 or not re.fullmatch(NUMBER, values[0]):
            raise FlowError(f"unreadable derate line {line.strip()!r}")
        if "-cell_check" in flags:
            continue
        edges = [edge for edge in ("early", "late") if f"-{edge}" in flags]
        if len(edges) != 1:
            raise FlowError(f"unreadable derate line {line.strip()!r}")
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in flags] or ["cell_delay", "net_delay"]
        paths = [path for path in ("clock", "data") if f"-{path}" in flags] or ["clock", "data"]
        senses = [sense for sense in ("rise", "fall") if f"-{sense}" in flags] or ["rise", "fall"]
        for kind in kinds:
            for path in paths:
                for sense in senses:
                    factors[(edges[0], kind, path, sense)] = float(values[0])
    margins = []
    for edge, sign in (("early", -1), ("late", 1)):
        for kind in ("cell_delay", "net_delay"):
            for path in ("clock", "data"):
                for sense in ("rise", "fall"):
                    key = (edge, kind, path, sense)
                    if key not in factors:
                        raise FlowError(f"no {edge} {kind.replace('_', ' ')} derate on {path} {sense}")
                    margins.append(sign * (factors[key] - 1))
    return 100 * min(margins)


# Record

def design_size(metrics):
    """Cell count, cell area and core area in um2 from the final step's metrics, fill left out."""
    try:
        values = json.loads(metrics)
        return (int(values["finish__design__instance__count"]), float(values["finish__design__instance__area"]),
                float(values["finish__design__core__area"]))
    except (ValueError, KeyError, TypeError) as err:
        raise FlowError(f"unreadable final metrics: {err}") from err


def figures(run):
    reports, results, logs = (stage_folder(run, kind) for kind in ("reports", "results", "logs"))
    routing = routing_violations(read_text(reports / "5_route_drc.rpt"), read_text(logs / "5_2_route.log"))
    rules = rule_violations(read_text(reports / "6_finish.rpt"))
    slacks = corner_slacks(read_text(reports / "6_corners.rpt"))
    cells, cell_area, core_area = design_size(read_text(logs / "6_report.json"))
    return {
        "violations": routing + sum(rules.values()),
        "routing_violations": routing,
        **{f"{rule}_violations": count for rule, count in rules.items()},
        "setup_slack_ns": worst_slack(slacks, "setup"),
        "hold_slack_ns": worst_slack(slacks, "hold"),
        **{f"{check}_slack_{corner}_ns": slacks[(corner, check)] for corner in CORNERS for check in CHECKS},
        "derate_pct": derate_pct(read_text(results / "6_final.sdc")),
        "cells": cells,
        "cell_area_um2": cell_area,
        "core_area_um2": core_area,
    }


def run_flow(run):
    run.mkdir(parents=True, exist_ok=True)
    log = run / "flow.log"
    start = time.monotonic()
    with open(log, "w") as out:
        status = subprocess.run(["bash", str(SCRIPT), str(run)], stdout=out, stderr=subprocess.STDOUT,
                                cwd=ROOT).returncode
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"flow/run.sh exited with {status}; the end of {log}:\n" + "\n".join(tail))
    return wall, usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", type=Path, help="run folder (default $SIGNOFF_DIR/flow or build/flow)")
    parser.add_argument("--read", action="store_true", help="read the reports of a finished run only")
    args = parser.parse_args(argv)
    run = args.folder
    if run is None:
        run = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    run = run.resolve()

    if not args.read:
        wall, cpu = run_flow(run)
        print(f"# flow/run.sh {run}: {wall:.0f} s wall, {cpu:.0f} s CPU")
    values = figures(run)
    if not args.read:
        values.update(wall_s=round(wall), cpu_s=round(cpu))
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError) as err:
        print(f"flow bench failed: {err}", file=sys.stderr)
        sys.exit(1)
