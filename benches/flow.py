#!/usr/bin/env python3
"""The logic through the stock OpenROAD flow, judged from the flow's own reports."""

import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import common
from common import BenchError, figure, note

ROOT = common.ROOT
FLOW_SCRIPT = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
RUN_FOLDER = Path("sky130hd") / "amphora_logic" / "base"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SECTION = re.compile(r"^== (.+)$")
GROUP_SLACK = re.compile(rf"^(.*\S)\s+({NUMBER})$")
VIOLATION = re.compile(r"^violation type: \S")
ROUTER_COUNT = re.compile(r"DRT-0199\]\s+Number of violations = (\d+)\.?$", re.MULTILINE)
ANTENNA_SUMMARY = re.compile(r"^Found (\d+) (pin|net) violations\.$")
POWER_TOTAL = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%$")


def sections(text, what):
    """Lines of a report split at its '== title' lines."""
    found = {}
    title = None
    for line in text.splitlines():
        match = SECTION.match(line.strip())
        if match:
            title = match[1].strip()
            if title in found:
                raise BenchError(f"{what} has the section '{title}' twice")
            found[title] = []
        elif title is not None and line.strip():
            found[title].append(line.strip())
    return found


def section(found, title, what):
    if title not in found:
        raise BenchError(f"{what} has no section '{title}'")
    if not found[title]:
        raise BenchError(f"{what}: the section '{title}' is empty")
    return found[title]


def worst_group_slack(lines, what):
    """Worst slack of an OpenSTA slack_only table: a header, a rule, then one line a path group."""
    if len(lines) < 3 or lines[0].split() != ["Group", "Slack"] or set(lines[1]) != {"-"}:
        raise BenchError(f"{what} is not a path group table")
    slacks = []
    for line in lines[2:]:
        match = GROUP_SLACK.match(line)
        if not match:
            raise BenchError(f"{what}: cannot read '{line}'")
        slacks.append(float(match[2]))
    return min(slacks)


def corner_slacks(text):
    """Worst setup and hold slack at each corner, in ns."""
    found = sections(text, "the corner report")
    slacks = {}
    for corner in CORNERS:
        for check in ("max", "min"):
            title = f"slack {corner} {check}"
            slacks[corner, check] = worst_group_slack(section(found, title, "the corner report"), title)
    return slacks


def code_clock_insertion(text):
    """Latest clock insertion at a register behind a DCO code, in ns."""
    lines = section(sections(text, "the corner report"), "code clock insertion", "the corner report")
    insertions = []
    for line in lines:
        fields = line.split()
        if len(fields) != 2 or not re.fullmatch(NUMBER, fields[1]):
            raise BenchError(f"code clock insertion: cannot read '{line}'")
        insertions.append(float(fields[1]))
    return max(insertions)


def route_violations(text):
    """Violations in the detailed router's DRC report: blocks that start with 'violation type:' and go on
    in indented lines. An empty report means none."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if VIOLATION.match(line):
            count += 1
        elif count == 0 or not line[0].isspace():
            raise BenchError(f"route DRC report: cannot read '{line.strip()}'")
    return count


def router_violations(log_text):
    """Violations left after the detailed router's last iteration, from its log."""
    counts = [int(match[1]) for match in ROUTER_COUNT.finditer(log_text)]
    if not counts:
        raise BenchError("the route log gives no count of violations")
    return counts[-1]


def antenna_violations(log_text):
    """Net and pin violations of the last check_antennas in the route log."""
    found = {}
    for line in log_text.splitlines():
        match = ANTENNA_SUMMARY.search(line.split("]", 1)[-1].strip()) if "ANT-" in line else None
        if match:
            found[match[2]] = int(match[1])
    if set(found) != {"pin", "net"}:
        raise BenchError("the route log has no antenna summary for both nets and pins")
    return found["pin"] + found["net"]


def drc_count(text):
    lines = text.split()
    if len(lines) != 1 or not lines[0].isdigit():
        raise BenchError(f"the DRC count report reads '{text.strip()[:80]}', not a count")
    return int(lines[0])


def corner_power(text):
    """Total power at each corner from the flow's final report, in W."""
    power = {}
    corner = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("Corner:"):
            corner = line.split(":", 1)[1].strip()
            continue
        if line.startswith("Total") and corner in CORNERS:
            match = POWER_TOTAL.match(line)
            if not match:
                raise BenchError(f"power report at {corner}: cannot read '{line}'")
            if corner in power:
                raise BenchError(f"the final report gives the power at {corner} twice")
            power[corner] = float(match[4])
            corner = None
    missing = [corner for corner in CORNERS if corner not in power]
    if missing:
        raise BenchError("the final report has no total power at " + ", ".join(missing))
    return power


def read(path):
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text(errors="replace")


def results(work):
    """Every figure of a finished flow folder, or a BenchError."""
    reports = work / "reports" / RUN_FOLDER
    logs = work / "logs" / RUN_FOLDER
    slacks = corner_slacks(read(reports / "6_corners.rpt"))
    power = corner_power(read(reports / "6_finish.rpt"))
    route_log = read(logs / "5_2_route.log")
    routing = route_violations(read(reports / "5_route_drc.rpt"))
    if routing != router_violations(route_log):
        raise BenchError(f"the route DRC report lists {routing} violations, the route log "
                         f"{router_violations(route_log)}")
    antenna = antenna_violations(route_log)
    drc = drc_count(read(reports / "6_drc_count.rpt"))
    return {
        "route_violations": routing,
        "antenna_violations": antenna,
        "drc_violations": drc,
        "violations": routing + antenna + drc,
        "setup_slow_ns": slacks["slow", "max"],
        "hold_slow_ns": slacks["slow", "min"],
        "setup_fast_ns": slacks["fast", "max"],
        "hold_fast_ns": slacks["fast", "min"],
        "slack_slow_ns": min(slacks["slow", "max"], slacks["slow", "min"]),
        "slack_fast_ns": min(slacks["fast", "max"], slacks["fast", "min"]),
        "logic_power_slow_mw": power["slow"] * 1e3,
        "logic_power_fast_mw": power["fast"] * 1e3,
        "logic_power_mw": max(power.values()) * 1e3,
        "code_clock_insertion_ps": code_clock_insertion(read(reports / "6_corners.rpt")) * 1e3,
    }


def run(corner):
    work = corner.folder / "flow"
    log = corner.folder / "flow.log"
    if not FLOW_SCRIPT.is_file():
        raise BenchError(f"{FLOW_SCRIPT} is missing")
    with open(log, "w") as log_file:
        done = subprocess.run([str(FLOW_SCRIPT), str(work)], cwd=ROOT, stdout=log_file, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-5:]
        raise BenchError(f"the flow stopped (exit {done.returncode}): " + " | ".join(tail))
    note(f"flow folder: {work}")

    print_results(work)


def print_results(work):
    # every report is read before any figure is printed
    found = results(work)
    for name, value in found.items():
        figure(name, value)


if __name__ == "__main__":
    if len(sys.argv) == 2:
        try:
            print_results(Path(sys.argv[1]))
        except BenchError as error:
            sys.exit(f"flow reports: {error}")
    else:
        common.main(run)
