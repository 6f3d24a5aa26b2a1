#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

SECTIONS = ("constraints", "setup", "hold", "electrical")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
DRT_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
OWN_COUNT = re.compile(r"^\[flow_report\] (unrouted nets|placement failures): (\d+)$", re.M)


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"can't read {path}: {error.strerror}") from None


# STA REPORTS
def split_sections(text, path):
    """The corner named on the first line, and the text under each ### heading."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("### corner "):
        raise FlowError(f"{path}: no corner heading")
    corner = lines[0].split()[2]
    sections = {}
    current = None
    for line in lines[1:]:
        if line.startswith("### "):
            current = line[4:].strip()
            if current not in SECTIONS or current in sections:
                raise FlowError(f"{path}: unexpected section {current}")
            sections[current] = []
        elif current is None:
            raise FlowError(f"{path}: text before the first section")
        else:
            sections[current].append(line)
    missing = [name for name in SECTIONS if name not in sections]
    if missing:
        raise FlowError(f"{path}: no section {', '.join(missing)}")
    return corner, sections


def worst_slack(lines, corner, what, path):
    """Smallest slack of the paths in one section, each reported at the corner named."""
    slacks = []
    for line in lines:
        named = re.match(r"^(?:Corner|Scene): (\S+)$", line.strip())
        if named and named[1] != corner:
            raise FlowError(f"{path}: a {what} path of corner {named[1]} in the report of {corner}")
        if "slack" in line:
            found = SLACK.match(line)
            if not found:
                raise FlowError(f"{path}: unparsed slack line: {line.strip()}")
            value = float(found[1])
            if (value < 0 and found[2] == "MET") or (value > 0 and found[2] == "VIOLATED"):
                raise FlowError(f"{path}: slack and verdict disagree: {line.strip()}")
            slacks.append(value)
    if not slacks:
        raise FlowError(f"{path}: no {what} path at corner {corner}")
    return min(slacks)


def read_sta(path):
    corner, sections = split_sections(read_text(path), path)
    problems = [line.strip() for line in sections["constraints"] if line.strip()]
    if problems:
        raise FlowError(f"{path}: the constraints are incomplete: {problems[0]}")
    return {
        "corner": corner,
        "setup": worst_slack(sections["setup"], corner, "setup", path),
        "hold": worst_slack(sections["hold"], corner, "hold", path),
        "electrical": sum(1 for line in sections["electrical"] if line.rstrip().endswith("(VIOLATED)")),
    }


# ROUTING
def read_drc(report_path, log_path):
    """Violations left by detailed routing, from its report, checked against its log."""
    listed = sum(1 for line in read_text(report_path).splitlines() if line.startswith("violation type:"))
    log = read_text(log_path)
    counts = DRT_COUNT.findall(log)
    if not counts:
        raise FlowError(f"{log_path}: no count of routing violations")
    if "Complete detail routing." not in log[log.rindex("Number of violations"):]:
        raise FlowError(f"{log_path}: detailed routing did not complete")
    if int(counts[-1]) != listed:
        raise FlowError(f"{report_path} lists {listed} violations, the log counts {counts[-1]}")
    return listed


def read_checks(path):
    """Antenna nets, unrouted nets and placement failures from the log of the report script."""
    text = read_text(path)
    antennas = ANTENNA_NETS.findall(text)
    if len(antennas) != 1:
        raise FlowError(f"{path}: {len(antennas)} antenna summaries")
    counts = {}
    for name, value in OWN_COUNT.findall(text):
        if name in counts:
            raise FlowError(f"{path}: two counts of {name}")
        counts[name] = int(value)
    for name in ("unrouted nets", "placement failures"):
        if name not in counts:
            raise FlowError(f"{path}: no count of {name}")
    return {"antenna_nets": int(antennas[0]), "unrouted_nets": counts["unrouted nets"],
            "placement_failures": counts["placement failures"]}


def figures(drc_report, route_log, report_log, sta_reports):
    corners = [read_sta(path) for path in sta_reports]
    names = [corner["corner"] for corner in corners]
    if len(set(names)) != len(names):
        raise FlowError(f"a corner is reported twice: {' '.join(names)}")
    checks = read_checks(report_log)
    result = {"drc_violations": read_drc(drc_report, route_log), **checks,
              "electrical_violations": sum(corner["electrical"] for corner in corners)}
    result = {"violations": sum(result.values()), **result}
    result["setup_slack_ns"] = min(corner["setup"] for corner in corners)
    result["hold_slack_ns"] = min(corner["hold"] for corner in corners)
    for corner in corners:
        result[f"setup_slack_{corner['corner']}_ns"] = corner["setup"]
        result[f"hold_slack_{corner['corner']}_ns"] = corner["hold"]
    return result


def main():
    parser = argparse.ArgumentParser(description="Figures of the routed tdt_ctrl")
    parser.add_argument("--drc", required=True, help="detailed route violation report")
    parser.add_argument("--route-log", required=True, help="log of the detailed route step")
    parser.add_argument("--report-log", required=True, help="log of flow_report.tcl")
    parser.add_argument("--sta", required=True, nargs="+", help="one timing report for each corner")
    arguments = parser.parse_args()
    try:
        result = figures(arguments.drc, arguments.route_log, arguments.report_log, arguments.sta)
    except FlowError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
