"""Routed cal_ctrl timed at the slow and fast Liberty corners, and its route violations.

Usage: python3 benches/flow.py
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK_HOME = ROOT / "build" / "flow"

LATE_DERATE = 1.05
EARLY_DERATE = 0.95
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


# Timing report
# Each check type is one section of OpenSTA path reports, one worst path a
# path group (clk, asynchronous), so the worst slack is the least of them.

SECTION = re.compile(r"^== (setup|hold)\s*$")
END = "== end"
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")


def worst_slacks(report):
    """Worst setup and hold slack (ns) of a timing report with its sections and end mark."""
    slacks = {}
    section = None
    ended = False
    for line in report.splitlines():
        if line.strip() == END:
            ended = True
            section = None
            continue
        match = SECTION.match(line)
        if match:
            section = match.group(1)
            if section in slacks:
                raise FlowError(f"section {section} appears twice")
            slacks[section] = []
            continue
        if "slack" in line and section is not None:
            match = SLACK.match(line)
            if not match:
                raise FlowError(f"unparsed slack line: {line.strip()}")
            try:
                value = float(match.group(1))
            except ValueError:
                raise FlowError(f"unparsed slack: {match.group(1)}") from None
            if not math.isfinite(value):
                raise FlowError(f"slack is not finite: {match.group(1)}")
            if (value < 0) != (match.group(2) == "VIOLATED"):
                raise FlowError(f"slack {value} disagrees with its state {match.group(2)}")
            slacks[section].append(value)
    if not ended:
        raise FlowError("timing report has no end mark, so it is cut short")
    result = {}
    for check in ("setup", "hold"):
        if not slacks.get(check):
            raise FlowError(f"no {check} slack in the timing report")
        result[check] = min(slacks[check])
    return result["setup"], result["hold"]


# Route check
# check_drc writes one "violation type:" entry a marker, and we also print the
# marker count from the database, so a cut report cannot pass for a clean one.

MARKERS = re.compile(r"^drc markers (\d+)\s*$")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


def route_violations(log, drc_report):
    """DRC markers of the final layout plus nets that break the antenna rule."""
    markers = [int(match.group(1)) for match in map(MARKERS.match, log.splitlines()) if match]
    antenna = [int(value) for value in ANTENNA_NETS.findall(log)]
    if len(markers) != 1:
        raise FlowError(f"expected one DRC marker count, found {len(markers)}")
    if len(antenna) != 1:
        raise FlowError(f"expected one antenna count, found {len(antenna)}")
    entries = sum(1 for line in drc_report.splitlines() if line.startswith("violation type:"))
    if entries != markers[0]:
        raise FlowError(f"DRC report holds {entries} entries against {markers[0]} markers")
    return markers[0] + antenna[0]


# Tools

def flow_variable(name):
    result = subprocess.run(
        ["make", "-s", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
         f"WORK_HOME={WORK_HOME}", f"print-{name}"],
        capture_output=True, text=True, cwd=ROOT)
    match = re.search(rf"^{name}: (.+)$", result.stdout, re.MULTILINE)
    if result.returncode or not match:
        raise FlowError(f"flow variable {name} not found: {result.stderr.strip()}")
    return match.group(1).split()


def run_tool(command, script, log):
    result = subprocess.run([*command, str(script)], capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode:
        raise FlowError(f"{command[0]} failed with code {result.returncode}, log in {log}")
    return result.stdout


def sta_script(liberty, results, design):
    reads = "\n".join(f"read_liberty {path}" for path in liberty)
    return f"""\
{reads}
read_verilog {results}/6_final.v
link_design {design}
read_spef {results}/6_final.spef
read_sdc {results}/6_final.sdc
set_propagated_clock [all_clocks]
set_timing_derate -late {LATE_DERATE}
set_timing_derate -early {EARLY_DERATE}
puts "== setup"
report_checks -path_delay max -digits 4
puts "== hold"
report_checks -path_delay min -digits 4
puts "{END}"
"""


def route_script(results, drc_report):
    return f"""\
read_db {results}/6_final.odb
drt::check_drc -output_file {drc_report}
set category [[ord::get_db_block] findMarkerCategory DRC]
puts "drc markers [$category getMarkerCount]"
check_antennas
"""


def main():
    if "FLOW_HOME" not in os.environ:
        sys.exit("flow: FLOW_HOME is not set")
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow_bench"))
    work.mkdir(parents=True, exist_ok=True)

    # The flow itself; a no-op once built
    build = subprocess.run(["make", "-C", str(ROOT), "flow"], stdout=sys.stderr, stderr=sys.stderr)
    if build.returncode:
        sys.exit(f"flow: make flow failed with code {build.returncode}")

    figures = {}
    errors = []
    try:
        results = Path(flow_variable("RESULTS_DIR")[0])
        design = flow_variable("DESIGN_NAME")[0]
    except FlowError as error:
        sys.exit(f"flow: {error}")
    for name in ("6_final.v", "6_final.spef", "6_final.sdc", "6_final.odb"):
        if not (results / name).is_file():
            sys.exit(f"flow: missing {results / name}")

    # Timing, one corner a session
    for corner in CORNERS:
        try:
            liberty = flow_variable(f"{corner.upper()}_LIB_FILES")
            script = work / f"sta_{corner}.tcl"
            script.write_text(sta_script(liberty, results, design))
            report = run_tool(["sta", "-no_init", "-exit"], script, work / f"sta_{corner}.log")
            setup, hold = worst_slacks(report)
            figures[f"setup_slack_{corner}_ns"] = setup
            figures[f"hold_slack_{corner}_ns"] = hold
        except FlowError as error:
            errors.append(f"{corner} corner: {error}")

    # DRC and antenna on the final layout
    try:
        drc_report = work / "final_drc.rpt"
        drc_report.unlink(missing_ok=True)
        script = work / "route_check.tcl"
        script.write_text(route_script(results, drc_report))
        log = run_tool(["openroad", "-no_init", "-threads", "1", "-exit"], script, work / "route_check.log")
        if not drc_report.is_file():
            raise FlowError(f"check_drc wrote no {drc_report}")
        figures["route_violations"] = route_violations(log, drc_report.read_text())
    except FlowError as error:
        errors.append(f"route check: {error}")

    for name in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns",
                 "hold_slack_fast_ns", "route_violations"):
        if name in figures:
            value = figures[name]
            print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.4f}")
    for error in errors:
        print(f"flow: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
