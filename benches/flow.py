#!/usr/bin/env python3
"""The stock OpenROAD flow on the decoder, its slack at the slow and fast corners and its routing violations."""

import json
import math
import os
import pathlib
import re
import shutil
import signal
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
CONSTRAINTS = ROOT / "flow" / "constraint.sdc"
PLATFORM = "sky130hd"
DESIGN = "fm_ctrl"
CORNERS = ("slow", "fast")
CORES = 2
TOOLS = ("make", "yosys", "openroad", "klayout")

# a guard against a hung step, which then fails the bench. the whole flow takes
# under a minute on two cores.
FLOW_SECONDS = 1200

# worst_slack gives a huge value (1e39 in this release) where no path is constrained
NO_PATH = 1e6

SLACK_SCRIPT = """\
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef

set report $::env(REPORTS_DIR)/7_slack.rpt
file delete $report
foreach corner $::env(CORNERS) {
    puts "slack setup $corner [sta::worst_slack -max -corner $corner]"
    puts "slack hold $corner [sta::worst_slack -min -corner $corner]"
    report_checks -path_delay max -scenes $corner >> $report
    report_checks -path_delay min -scenes $corner >> $report
}
puts "antenna nets [check_antennas]"
"""

SLACK_LINE = re.compile(r"slack (setup|hold) (\S+) (.*)")
ANTENNA_LINE = re.compile(r"antenna nets (.*)")


class FlowError(RuntimeError):
    pass


# parsing

def read_slacks(text):
    """Worst slack of each kind (setup, hold) at each corner, from the slack script's output."""
    slacks = {"setup": {}, "hold": {}}
    for line in text.splitlines():
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            continue
        kind, corner, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"cannot parse the slack in '{line.strip()}'") from None
        if not math.isfinite(number):
            raise FlowError(f"slack is not finite in '{line.strip()}'")
        if abs(number) >= NO_PATH:
            raise FlowError(f"no constrained path for {kind} at {corner}")
        if corner in slacks[kind]:
            raise FlowError(f"{kind} slack at {corner} printed twice")
        slacks[kind][corner] = number
    return slacks


def worst_slack(slacks, kind, corners=CORNERS):
    """The least slack of one kind over every corner, each of which must be present."""
    found = slacks.get(kind, {})
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise FlowError(f"no {kind} slack at {', '.join(missing)}")
    return min(found[corner] for corner in corners)


def read_antenna_nets(text):
    counts = []
    for line in text.splitlines():
        match = ANTENNA_LINE.fullmatch(line.strip())
        if match:
            if not re.fullmatch(r"\d+", match.group(1)):
                raise FlowError(f"cannot parse the antenna count in '{line.strip()}'")
            counts.append(int(match.group(1)))
    if len(counts) != 1:
        raise FlowError(f"expected one antenna count, found {len(counts)}")
    return counts[0]


def read_route_errors(text):
    """Violations left by the detailed router, from the route step's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError("route metrics are not a JSON object")
    value = metrics.get("detailedroute__route__drc_errors")
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"route metrics hold no violation count (found {value!r})")
    return value


def check_derate(text):
    """The constraints must derate both early and late paths by 5 %."""
    for edge, factor in (("early", "0.95"), ("late", "1.05")):
        if not re.search(rf"^\s*set_timing_derate\s+-{edge}\s+{re.escape(factor)}\s*$", text, re.MULTILINE):
            raise FlowError(f"{CONSTRAINTS.name} has no {edge} derate of {factor}")


# runs

def run_make(work, targets, log, seconds):
    command = ["make", "-f", str(pathlib.Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}", *targets]
    environment = dict(os.environ, TMPDIR="/tmp")
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=work, stdout=output, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, env=environment, start_new_session=True)
        try:
            code = process.wait(timeout=seconds)
        except subprocess.TimeoutExpired:
            # make and the tools it started share one session, which is ended as a whole
            os.killpg(process.pid, signal.SIGTERM)
            try:
                process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
            raise FlowError(f"{' '.join(targets)} took over {seconds} s, see {log}") from None
    if code != 0:
        raise FlowError(f"{' '.join(targets)} exited with {code}, see {log}")
    return log.read_text(errors="replace")


def check_setup():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"missing tool: {', '.join(missing)}")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    if not (pathlib.Path(os.environ["FLOW_HOME"]) / "Makefile").is_file():
        raise FlowError(f"no Makefile in FLOW_HOME ({os.environ['FLOW_HOME']})")
    for path in (CONFIG, CONSTRAINTS):
        if not path.is_file():
            raise FlowError(f"{path} is missing")


def main():
    check_setup()
    check_derate(CONSTRAINTS.read_text())

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    work = folder / "orfs"
    # make would take the results of an earlier run as up to date
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    run_make(work, ["finish"], folder / "flow.log", FLOW_SECONDS)

    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name} in {results}")
    route_metrics = logs / "5_2_route.json"
    if not route_metrics.is_file():
        raise FlowError(f"the flow left no {route_metrics.name} in {logs}")

    script = folder / "slack.tcl"
    script.write_text(SLACK_SCRIPT)
    output = run_make(work, ["run", f"RUN_SCRIPT={script}", "RUN_LOG_NAME_STEM=7_slack"],
                      folder / "slack.log", FLOW_SECONDS)

    slacks = read_slacks(output)
    setup = worst_slack(slacks, "setup")
    hold = worst_slack(slacks, "hold")
    route_errors = read_route_errors(route_metrics.read_text())
    antenna_nets = read_antenna_nets(output)

    print(f"{'corner':<8} {'setup (ns)':>10} {'hold (ns)':>10}")
    for corner in CORNERS:
        print(f"{corner:<8} {slacks['setup'][corner]:10.4f} {slacks['hold'][corner]:10.4f}")
    print(f"detailed route violations: {route_errors}, antenna nets: {antenna_nets}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {route_errors + antenna_nets}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
