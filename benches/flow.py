# xo_cal_fsm through the stock OpenROAD flow, then routing violations and slack per corner

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = "flow/constraint.sdc"
CORNERS = ("slow", "fast")
FLOW_MINUTES = 20
STA_MINUTES = 5


class FlowError(Exception):
    pass


# Report parsing

def count_drc_violations(text):
    """Violations in a detailed-routing DRC report; an empty report means none."""
    if not text.strip():
        return 0
    kinds = re.findall(r"^violation type:\s*\S", text, re.MULTILINE)
    boxes = re.findall(r"^\s*bbox = \(.*\) - \(.*\) on Layer \S+", text, re.MULTILINE)
    if not kinds or len(kinds) != len(boxes):
        raise FlowError(f"DRC report not understood ({len(kinds)} violations, {len(boxes)} boxes)")
    return len(kinds)


def last_count(text, pattern, what):
    counts = re.findall(pattern, text)
    if not counts:
        raise FlowError(f"no {what} in the log")
    return int(counts[-1])


def route_violations(log):
    return last_count(log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", "detailed routing violation count")


def antenna_violations(log):
    return last_count(log, r"\[INFO ANT-0002\] Found (\d+) net violations", "antenna check")


def worst_slacks(text):
    """Worst setup (max) and hold (min) slack from report_worst_slack output."""
    slacks = {}
    for side, value in re.findall(r"^worst slack (max|min) (\S+)\s*$", text, re.MULTILINE):
        if side in slacks:
            raise FlowError(f"two worst {side} slacks in one report")
        try:
            slacks[side] = float(value)
        except ValueError:
            raise FlowError(f"worst {side} slack '{value}' is not a number") from None
        if not math.isfinite(slacks[side]):
            raise FlowError(f"worst {side} slack is {value}: nothing is constrained")
    for side in ("max", "min"):
        if side not in slacks:
            raise FlowError(f"no worst {side} slack in the report")
    return slacks


def worst_over_corners(by_corner, side):
    if not by_corner:
        raise FlowError("no corner was timed")
    return min(slacks[side] for slacks in by_corner.values())


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


# Flow run

def flow_make(work, *targets, log=None):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", *targets]
    with open(log or os.devnull, "w") as sink:
        result = subprocess.run(command, cwd=work, stdout=sink if log else subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, timeout=FLOW_MINUTES * 60)
    if result.returncode:
        raise FlowError(f"make {' '.join(targets) or 'all'} failed (exit {result.returncode})"
                        + (f", see {log}" if log else ""))
    return result.stdout


def flow_variables(work, names):
    text = flow_make(work, *(f"print-{name}" for name in names))
    found = dict(re.findall(r"^(\w+): (.*)$", text, re.MULTILINE))
    missing = [name for name in names if not found.get(name, "").strip()]
    if missing:
        raise FlowError(f"the flow does not give {', '.join(missing)}")
    return {name: found[name].strip() for name in names}


TIMING_TCL = """\
foreach lib {{{libs}}} {{ read_liberty $lib }}
read_db {{{results}/6_final.odb}}
read_spef {{{results}/6_final.spef}}
set ::clock_tree_built 1
read_sdc {sdc}
# set_load in the SDC is timed wrongly until the parasitics are read again
read_spef {{{results}/6_final.spef}}
report_parasitic_annotation -report_unannotated
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
"""


def time_corner(work, corner, libs, results):
    """One openroad session with only this corner's Liberty loaded."""
    script = work / f"timing_{corner}.tcl"
    log = work / f"timing_{corner}.log"
    script.write_text(TIMING_TCL.format(libs=libs, results=results, sdc=SDC))
    with open(log, "w") as sink:
        result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(script)], cwd=ROOT,
                                stdout=sink, stderr=subprocess.STDOUT, timeout=STA_MINUTES * 60)
    text = read_report(log)
    if result.returncode or re.search(r"^\[ERROR|^Error", text, re.MULTILINE):
        raise FlowError(f"timing at {corner} failed, see {log}")
    return worst_slacks(text)


def main():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir) / "orfs" if signoff_dir else ROOT / "build" / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    flow_make(work, log=work / "flow.log")

    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"] + [f"{c.upper()}_LIB_FILES" for c in CORNERS]
    paths = flow_variables(work, names)
    route_log = read_report(Path(paths["LOG_DIR"]) / "5_2_route.log")
    drc = count_drc_violations(read_report(Path(paths["REPORTS_DIR"]) / "5_route_drc.rpt"))
    if drc != route_violations(route_log):
        raise FlowError("the DRC report and the router's log disagree")
    antenna = antenna_violations(route_log)

    by_corner = {corner: time_corner(work, corner, paths[f"{corner.upper()}_LIB_FILES"], paths["RESULTS_DIR"])
                 for corner in CORNERS}

    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"violations = {drc + antenna}")
    for corner, slacks in by_corner.items():
        print(f"setup_slack_{corner}_ns = {slacks['max']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks['min']:.4f}")
    print(f"setup_slack_ns = {worst_over_corners(by_corner, 'max'):.4f}")
    print(f"hold_slack_ns = {worst_over_corners(by_corner, 'min'):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, subprocess.TimeoutExpired, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
