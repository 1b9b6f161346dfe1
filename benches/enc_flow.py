"""URBIS encoder through the stock flow"""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow" / "urbis_enc"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = ["slow", "fast"]
VARIABLES = ["RESULTS_DIR", "REPORTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"]


class FlowError(Exception):
    """A flow step that failed, or a report that gives no figure"""


def read_report(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def flow_variables(text, names):
    """Values that make printed for print-NAME"""
    values = {}
    for line in text.splitlines():
        match = re.match(r"([A-Z_]+): (.*)$", line)
        if match and match.group(1) in names:
            values[match.group(1)] = match.group(2).strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow printed no value for {', '.join(missing)}")
    return values


def route_violations(text):
    """Violations in the detailed router's DRC report, which is empty when clean"""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not (count and line[0].isspace()):
            raise FlowError(f"unexpected line {number} in the DRC report: {line.strip()!r}")
    return count


def worst_slack_ns(text, path_type):
    """Least slack of the paths in report_checks -format json output, which is in seconds"""
    try:
        checks = json.loads(text)["checks"]
        types = {check["path_type"] for check in checks}
        slacks = [float(check["slack"]) for check in checks]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"unreadable timing report ({error})") from None
    if not slacks:
        raise FlowError("the timing report has no paths")
    if types != {path_type}:
        raise FlowError(f"the timing report holds {', '.join(sorted(types))} paths, "
                        f"not {path_type} paths")
    return min(slacks) * 1e9


def require_empty(path, what):
    text = read_report(path).strip()
    if text:
        raise FlowError(f"{what}:\n{text}")


def run_logged(label, command, folder, log_path, env):
    """Run a command in folder, append its output to log_path, and fail with the log's tail"""
    try:
        with open(log_path, "a") as log:
            result = subprocess.run(command, cwd=folder, env=env, stdout=log,
                                    stderr=subprocess.STDOUT)
    except OSError as error:
        raise FlowError(f"cannot run {command[0]}: {error.strerror}") from None
    if result.returncode != 0:
        tail = "\n".join(read_report(log_path).splitlines()[-30:])
        raise FlowError(f"{label} exited with {result.returncode}, log in {log_path}:\n{tail}")


def main():
    for name in ["FLOW_HOME", "PDK_ROOT"]:
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")

    # Start a fresh work folder outside the sources
    base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build").resolve()
    work = base / "enc_flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    log_path = work / "flow.log"

    # Yosys's abc can hang with a long TMPDIR, so keep it short.
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES="2")
    make = ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile",
            f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}"]

    # Ask the flow for its folders and Liberty files
    result = subprocess.run(make + ["-s"] + [f"print-{name}" for name in VARIABLES],
                            cwd=work, env=env, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"make could not print the flow's variables:\n{result.stderr}")
    variables = flow_variables(result.stdout, VARIABLES)
    results = Path(variables["RESULTS_DIR"])
    reports = Path(variables["REPORTS_DIR"])

    # Run the flow one stage at a time
    print(f"running the stock flow in {work}, log in {log_path}", flush=True)
    for stage in STAGES:
        started = time.monotonic()
        run_logged(f"make {stage}", make + [stage], work, log_path, env)
        print(f"{stage} finished in {time.monotonic() - started:.0f} s", flush=True)

    violations = route_violations(read_report(reports / "5_route_drc.rpt"))
    print(f"detailed routing left {violations} violations", flush=True)

    # Time the final design at each corner
    slacks = {}
    for corner in CORNERS:
        folder = work / f"sta_{corner}"
        folder.mkdir()
        sta_env = dict(os.environ,
                       ENC_LIBERTY=variables[f"{corner.upper()}_LIB_FILES"],
                       ENC_NETLIST=str(results / "6_final.v"),
                       ENC_SPEF=str(results / "6_final.spef"),
                       ENC_SDC=str(FLOW / "constraint.sdc"))
        run_logged(f"sta at the {corner} corner",
                   ["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "sta.tcl")],
                   folder, folder / "sta.log", sta_env)
        require_empty(folder / "check_setup.txt", f"check_setup at the {corner} corner")
        require_empty(folder / "unannotated.txt",
                      f"loaded nets without parasitics at the {corner} corner")
        setup = worst_slack_ns(read_report(folder / "setup.json"), "max")
        hold = worst_slack_ns(read_report(folder / "hold.json"), "min")
        slacks[corner] = (setup, hold)
        print(f"{corner} corner: worst setup slack {setup:.3f} ns, worst hold slack {hold:.3f} ns, "
              f"paths in {folder / 'sta.log'}", flush=True)

    # Print the figures
    print(f"route_violations = {violations}")
    for corner in CORNERS:
        setup, hold = slacks[corner]
        print(f"setup_slack_{corner}_ns = {setup:.3f}")
        print(f"hold_slack_{corner}_ns = {hold:.3f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"enc_flow: {error}", file=sys.stderr)
        sys.exit(1)
