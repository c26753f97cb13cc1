#!/usr/bin/env python3
"""kd_seq through the stock OpenROAD flow"""

import argparse
import glob
import hashlib
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
PLATFORM = "ihp-sg13g2"
DESIGN = "kd_seq"
CORNERS = ("slow", "fast")
LIBRARIES = {
    "slow": "lib/sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "lib/sg13g2_stdcell_fast_1p32V_m40C.lib",
}
REPORT_KEYS = [f"{corner} {kind}" for corner in CORNERS for kind in ("setup_slack_ns", "hold_slack_ns")] + [
    "max_slew_violations", "max_capacitance_violations", "max_fanout_violations", "antenna_violations",
    "kept_cell_changes", "unconstrained_endpoints"]
UNCONSTRAINED = 1e6  # ns, a slack no real path at a 10 ns clock can have; OpenSTA reports its INF (1e30)


class FlowError(Exception):
    pass


# Report parsing

def parse_report(text):
    """Read the 'flow: NAME VALUE' lines of report.tcl into {NAME: value}."""
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("flow:"):
            continue
        match = re.fullmatch(r"flow: ((?:(?:slow|fast) )?\w+) (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)", line.strip())
        if not match:
            raise FlowError(f"report line {number} not understood: {line.strip()}")
        if match[1] in found:
            raise FlowError(f"report gives {match[1]} twice")
        found[match[1]] = float(match[2])
    if missing := [key for key in REPORT_KEYS if key not in found]:
        raise FlowError(f"report lacks {', '.join(missing)}")

    # Refuse the infinite slack of a corner with no constrained path, and any endpoint left untimed
    for key in REPORT_KEYS:
        if key.endswith("_slack_ns") and abs(found[key]) >= UNCONSTRAINED:
            raise FlowError(f"{key} is {found[key]:g}, so no path was timed")
    count = found["unconstrained_endpoints"]
    if count != int(count) or count < 0:
        raise FlowError(f"unconstrained_endpoints is {count:g}, not a count")
    warned = re.findall(r"There (?:is|are) (\d+) unconstrained endpoints?", text)
    if warned and int(warned[-1]) != count:
        raise FlowError(f"the timer warns of {warned[-1]} unconstrained endpoints and the report counts {count:g}")
    if count:
        raise FlowError(f"{count:g} unconstrained endpoints, so part of the design was not timed")
    return found


def route_violations(text):
    """Count the violations that the detailed router lists in its DRC report."""
    count = 0
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not (count and line[0].isspace()):
            raise FlowError(f"DRC report line {number} not understood: {line.strip()}")
    return count


def router_total(text):
    """The router's own count after its last iteration."""
    counts = re.findall(r"Number of violations = (\d+)", text)
    if not counts:
        raise FlowError("the detailed route log gives no violation count")
    return int(counts[-1])


def figures(report, drc_text, route_log):
    """The bench's figures from the three outputs of a run."""
    values = parse_report(report)
    listed = route_violations(drc_text)
    total = router_total(route_log)
    if listed != total:
        raise FlowError(f"the DRC report lists {listed} violations and the router counted {total}")
    checks = sum(int(values[key]) for key in REPORT_KEYS if key.endswith(("_violations", "_changes")))
    return {
        "setup_slack_ns": min(values[f"{corner} setup_slack_ns"] for corner in CORNERS),
        "hold_slack_ns": min(values[f"{corner} hold_slack_ns"] for corner in CORNERS),
        "violations": total + checks,
    }


# Flow run

def run(command, log, env, cwd):
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if done.returncode != 0:
        with open(log) as handle:
            tail = handle.readlines()[-20:]
        sys.stdout.write("".join(tail))
        raise FlowError(f"{command[0]} exited with {done.returncode}; see {log}")


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"no file {path}")
    with open(path) as handle:
        return handle.read()


def sources():
    """The files that set the routed result, as project paths."""
    return ["rtl/kd_seq.sv"] + sorted(os.path.relpath(path, ROOT) for path in glob.glob(os.path.join(ROOT, "flow", "*")))


def fingerprint(paths):
    lines = []
    for path in paths:
        with open(os.path.join(ROOT, path), "rb") as handle:
            lines.append(f"{hashlib.sha256(handle.read()).hexdigest()}  {path}\n")
    return "".join(lines)


def check_fingerprint(stamp, current):
    """Refuse routed results that another RTL or flow setting made."""
    if current != stamp:
        changed = sorted(set(current.splitlines()) ^ set(stamp.splitlines()))
        names = sorted({line.split("  ", 1)[-1] for line in changed})
        raise FlowError(f"the routed results are not from the current {', '.join(names)}; run make routed")


def build(work, cores, flow_home, env):
    """Run the flow from an empty work folder and record the sources it ran on."""
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    stamp = fingerprint(sources())
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")
    start = time.time()
    print(f"flow: ORFS on {DESIGN}, {cores} cores, log in {work}/flow.log", flush=True)
    run(["make", "-f", os.path.join(flow_home, "Makefile"), f"{logs}/6_report.log"],
        os.path.join(work, "flow.log"), env, flow_home)
    with open(os.path.join(work, "sources.sha256"), "w") as handle:
        handle.write(stamp)
    print(f"flow: routed in {time.time() - start:.0f} s", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "flow"))
    parser.add_argument("--cores", type=int, default=int(os.environ.get("FLOW_CORES", "2")))
    parser.add_argument("--build", action="store_true", help="run the flow and stop; without it, time its results")
    args = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME", "")
    if not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not hold the ORFS flow")
    for tool in ("openroad", "yosys", "make"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is missing")

    work = os.path.abspath(args.work)
    platform_dir = os.path.join(flow_home, "platforms", PLATFORM)
    env = dict(os.environ, WORK_HOME=work, DESIGN_CONFIG=os.path.join(ROOT, "flow", "config.mk"), NUM_CORES=str(args.cores))
    results = os.path.join(work, "results", PLATFORM, DESIGN, "base")
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, "base")

    # Run the flow as a build step, which the timing below and the pd bench's netlist share
    if args.build:
        build(work, args.cores, flow_home, env)
        return

    # Time only what the current sources made
    start = time.time()
    check_fingerprint(read(os.path.join(work, "sources.sha256")), fingerprint(sources()))
    print(f"flow: timing the routed {DESIGN} in {work}", flush=True)

    # Time both corners on the extracted wiring and count the checks
    report_env = dict(env, FLOW_RESULTS=results, SDC_FILE=os.path.join(ROOT, "flow", "constraint.sdc"),
                      **{f"{corner.upper()}_LIB_FILES": os.path.join(platform_dir, LIBRARIES[corner]) for corner in CORNERS})
    output = os.environ.get("SIGNOFF_DIR", work)
    report_log = os.path.join(output, "report.log")
    run(["openroad", "-exit", "-no_init", "-threads", "1", os.path.join(ROOT, "flow", "report.tcl")],
        report_log, report_env, output)
    report = read(report_log)
    sys.stdout.write("".join(line + "\n" for line in report.splitlines() if line.startswith("flow:")))

    values = figures(report, read(os.path.join(reports, "5_route_drc.rpt")), read(os.path.join(logs, "5_2_route.log")))
    for name, value in values.items():
        print(f"{name} = {value:g}")
    print(f"flow: done in {time.time() - start:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: failed: {error}")
        sys.exit(1)
