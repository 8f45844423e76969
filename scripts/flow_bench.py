#!/usr/bin/env python3
"""Take sram_ctrl through the stock OpenROAD flow and print its route and timing figures."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
STAGE_DIR = Path("sky130hd") / "sram_ctrl" / "base"
CORNERS = ("slow", "cold", "fast")
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "cold": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
# 5 % on cells and nets; a stronger derate passes as well
EARLY_DERATE = 0.95
LATE_DERATE = 1.05
# no path of a 10 ns block has slack near a microsecond
SLACK_LIMIT_NS = 1000.0

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+)\.?$", re.MULTILINE)
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.?$", re.MULTILINE)
DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(", re.MULTILINE)


class FlowError(Exception):
    pass


def read_report(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"report not readable: {path} ({error.strerror})")


def count(pattern, text, what):
    """The last count that a log prints for what."""
    found = pattern.findall(text)
    if not found:
        raise FlowError(f"no line with the {what}")
    try:
        value = int(found[-1].rstrip("."))
    except ValueError:
        raise FlowError(f"the {what} is not a count: '{found[-1]}'")
    if value < 0:
        raise FlowError(f"the {what} is negative: {value}")
    return value


def route_violations(route_log, drc_report):
    """Detailed-route DRC violations plus nets that break the antenna rule."""
    drc = count(ROUTE_COUNT, route_log, "router's count of violations")
    listed = len(DRC_ENTRY.findall(drc_report))
    if listed != drc:
        raise FlowError(f"the router counts {drc} violations but its DRC report lists {listed}")
    antenna = count(ANTENNA_COUNT, route_log, "count of antenna net violations")
    return drc + antenna


def corner_report(text, corners=CORNERS):
    """{corner: {"liberty", "derate", "max", "min"}} from the per-corner report.

    "derate" maps (early or late, cell or net) to its factor.
    """
    report = {}
    corner = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "corner" and len(words) == 2:
            corner = words[1]
            if corner in report:
                raise FlowError(f"line {number}: corner {corner} is reported twice")
            report[corner] = {"derate": {}}
            continue
        if corner is None:
            raise FlowError(f"line {number}: a line before the first corner: '{line.strip()}'")
        entry = report[corner]

        if words[0] == "liberty":
            if len(words) != 2 or not words[1].endswith(".lib"):
                raise FlowError(f"line {number}: not a Liberty line: '{line.strip()}'")
            if "liberty" in entry:
                raise FlowError(f"line {number}: Liberty of corner {corner} is reported twice")
            entry["liberty"] = words[1]
            continue

        if words[0] == "derate":
            match = re.fullmatch(rf"derate (early|late) cell ({NUMBER}) net ({NUMBER})", line.strip())
            if not match:
                raise FlowError(f"line {number}: not a derate line: '{line.strip()}'")
            side, cell, net = match.groups()
            if (side, "cell") in entry["derate"]:
                raise FlowError(f"line {number}: {side} derate of corner {corner} is reported twice")
            entry["derate"][side, "cell"] = float(cell)
            entry["derate"][side, "net"] = float(net)
            continue

        match = re.fullmatch(rf"worst slack (max|min) ({NUMBER})", line.strip())
        if not match:
            raise FlowError(f"line {number}: not a slack line: '{line.strip()}'")
        side, value = match.groups()
        if side in entry:
            raise FlowError(f"line {number}: {side} slack of corner {corner} is reported twice")
        if abs(float(value)) > SLACK_LIMIT_NS:
            raise FlowError(f"line {number}: {side} slack of corner {corner} is unbounded: {value}")
        entry[side] = float(value)

    for corner in corners:
        if corner not in report:
            raise FlowError(f"no slack for corner {corner}")
        entry = report[corner]
        if "liberty" not in entry:
            raise FlowError(f"no Liberty for corner {corner}")
        for side in ("early", "late"):
            if (side, "cell") not in entry["derate"]:
                raise FlowError(f"no {side} derate for corner {corner}")
        for side in ("max", "min"):
            if side not in entry:
                raise FlowError(f"no {side} slack for corner {corner}")
    extra = sorted(set(report) - set(corners))
    if extra:
        raise FlowError(f"unexpected corner {extra[0]} in the slack report")
    return report


def check_settings(report):
    """Each corner timed with its own Liberty and at least the 5 % derate on cells and nets."""
    for corner, entry in sorted(report.items()):
        expected = LIBERTY.get(corner)
        if expected is None:
            raise FlowError(f"no Liberty is known for corner {corner}")
        if Path(entry["liberty"]).name != expected:
            raise FlowError(f"corner {corner} was timed with {entry['liberty']}, not {expected}")
        for (side, kind), factor in sorted(entry["derate"].items()):
            weak = factor > EARLY_DERATE if side == "early" else factor < LATE_DERATE
            if weak:
                limit = EARLY_DERATE if side == "early" else LATE_DERATE
                raise FlowError(f"{side} {kind} derate of corner {corner} is {factor}, weaker than {limit}")


def corner_slacks(text, corners=CORNERS):
    """{corner: {"max": setup slack, "min": hold slack}} from the per-corner report."""
    report = corner_report(text, corners)
    return {corner: {side: entry[side] for side in ("max", "min")} for corner, entry in report.items()}


def worst(slacks, side):
    """The smallest slack of one side over every corner, and that corner."""
    corner = min(sorted(slacks), key=lambda name: slacks[name][side])
    return slacks[corner][side], corner


def instances(netlist):
    return {name.lstrip("\\"): master for master, name in INSTANCE.findall(netlist)}


def lost_cells(synthesised, final):
    """Kit cells instantiated in the RTL that the flow removed or swapped.

    Synthesis names its own cells after a register ($) or with a leading
    underscore, so every other instance in its netlist comes from the RTL.
    """
    before = {name: master for name, master in instances(synthesised).items()
              if "$" not in name and not name.startswith("_")}
    if not any(master.startswith("sky130_fd_sc_hd__dlclkp") for master in before.values()):
        raise FlowError("the synthesised netlist holds no clock gate from the RTL")
    after = instances(final)
    return sorted(f"{name} ({master} became {after.get(name, 'nothing')})"
                  for name, master in before.items() if after.get(name) != master)


def run_flow(work):
    work = Path(work)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    if not Path(flow_home, "Makefile").is_file():
        raise FlowError(f"no OpenROAD-flow-scripts Makefile under {flow_home} (set FLOW_HOME)")

    # yosys-abc hangs under a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", str(Path(flow_home) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work.resolve()}"]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = (work / "flow.log").read_text().splitlines()[-15:]
        raise FlowError("the flow failed:\n" + "\n".join(tail))


def figures(work):
    work = Path(work)
    logs = work / "logs" / STAGE_DIR
    reports = work / "reports" / STAGE_DIR
    results = work / "results" / STAGE_DIR

    violations = route_violations(read_report(logs / "5_2_route.log"), read_report(reports / "5_route_drc.rpt"))
    report = corner_report(read_report(reports / "6_corner_slack.rpt"))
    check_settings(report)
    lost = lost_cells(read_report(results / "1_2_yosys.v"), read_report(results / "6_final.v"))
    if lost:
        raise FlowError("the flow lost kit cells of the RTL: " + ", ".join(lost))
    return violations, report


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    default_work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    parser.add_argument("--work", default=str(default_work), help="flow folder, emptied first")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of an earlier run")
    args = parser.parse_args(argv)

    try:
        if not args.reports_only:
            run_flow(args.work)
        violations, report = figures(args.work)
    except FlowError as error:
        print(f"flow_bench.py: error: {error}", file=sys.stderr)
        return 1

    slacks = {corner: {side: entry[side] for side in ("max", "min")} for corner, entry in report.items()}
    setup, setup_corner = worst(slacks, "max")
    hold, hold_corner = worst(slacks, "min")
    for corner in sorted(slacks):
        print(f"{corner}: setup slack {slacks[corner]['max']:.4f} ns, hold slack {slacks[corner]['min']:.4f} ns")
    for corner in sorted(report):
        derate = report[corner]["derate"]
        print(f"{corner}: {report[corner]['liberty']}, derate early {derate['early', 'cell']:.4f} (cells) "
              f"{derate['early', 'net']:.4f} (nets), late {derate['late', 'cell']:.4f} (cells) "
              f"{derate['late', 'net']:.4f} (nets)")
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
