#!/usr/bin/env python3
"""np_seq through the stock OpenROAD flow"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
THREADS = 3

# Detailed routing's own counts of what it left broken
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")

# Above this, OpenSTA found no constrained path
UNCONSTRAINED_NS = 1.0e6

PERIOD_NS = 500.0
DERATE = 0.05


class FlowError(Exception):
    pass


def corner_libraries(config, pdk_root):
    """The slow and fast Liberty files that the flow's config gives."""
    libraries = {}
    for corner in CORNERS:
        found = re.findall(rf"^export\s+{corner.upper()}_LIB_FILES\s*=\s*(\S+)\s*$", config, re.M)
        if len(found) != 1:
            raise FlowError(f"the flow's config gives {len(found)} {corner} libraries, not one")
        libraries[corner] = found[0].replace("$(PDK_ROOT)", pdk_root)
        if not os.path.isfile(libraries[corner]):
            raise FlowError(f"no {corner} library {libraries[corner]}")
    return libraries


def route_violations(metrics):
    """Violations that detailed routing left, from its metrics."""
    total = 0
    for key in ROUTE_METRICS:
        if key not in metrics:
            raise FlowError(f"routing metrics lack {key}")
        value = metrics[key]
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"{key} is {value!r}, not a count")
        total += value
    return total


def timing_terms(sdc):
    """Clock period and early and late derates, from the SDC that OpenSTA timed with."""
    period = re.findall(r"^create_clock\b.*-period\s+(\S+)", sdc, re.M)
    early = re.findall(r"^set_timing_derate\s+-early\s+(\S+)\s*$", sdc, re.M)
    late = re.findall(r"^set_timing_derate\s+-late\s+(\S+)\s*$", sdc, re.M)
    for name, values in (("clock", period), ("early derate", early), ("late derate", late)):
        if len(values) != 1:
            raise FlowError(f"the timed SDC has {len(values)} {name} lines, not one")
    try:
        return float(period[0]), float(early[0]), float(late[0])
    except ValueError:
        raise FlowError("garbled period or derate in the timed SDC") from None


def check_timing_terms(period, early, late):
    """Refuse a run timed at another period or with less than the derate."""
    if abs(period - PERIOD_NS) > 1e-6:
        raise FlowError(f"clock period {period} ns, not {PERIOD_NS}")
    if early > 1.0 - DERATE + 1e-9 or late < 1.0 + DERATE - 1e-9:
        raise FlowError(f"derates {early} and {late} are less than {DERATE:.0%}")


def worst_slacks(text):
    """Worst setup and hold slack in ns over both corners, from report.tcl's lines."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("slack "):
            continue
        match = re.fullmatch(r"slack (\w+) (\w+) (\S+)\s*", line)
        if not match or match.group(1) not in CORNERS or match.group(2) not in CHECKS:
            raise FlowError(f"garbled slack line: {line.strip()}")
        corner, check, value = match.groups()
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"garbled slack line: {line.strip()}") from None
        if not math.isfinite(slack) or abs(slack) > UNCONSTRAINED_NS:
            raise FlowError(f"{check} at {corner} has no constrained path ({value})")
        if (corner, check) in found:
            raise FlowError(f"{check} at {corner} reported twice")
        found[(corner, check)] = slack
    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS if (corner, check) not in found]
    if missing:
        raise FlowError("no slack for " + ", ".join(missing))
    return {check: min(found[(corner, check)] for corner in CORNERS) for check in CHECKS}, found


def run(command, log_path, cwd, env=None):
    """Run one tool with its output in a log; a failure raises with the log's tail."""
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=log, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        with open(log_path) as log:
            tail = "\n".join(log.read().splitlines()[-15:])
        raise FlowError(f"{command[0]} exited with {result.returncode} ({log_path}):\n{tail}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="work folder (default: $SIGNOFF_DIR, else build/flow)")
    args = parser.parse_args()
    out = os.path.abspath(args.out or os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
    os.makedirs(out, exist_ok=True)

    try:
        tools = {}
        for tool in ("openroad", "yosys", "klayout"):
            tools[tool] = shutil.which(tool)
            if tools[tool] is None:
                raise FlowError(f"{tool} is not on PATH")
        for name in ("FLOW_HOME", "PDK_ROOT"):
            if not os.environ.get(name):
                raise FlowError(f"{name} is not set")
        flow_home = os.environ["FLOW_HOME"]

        # Run the stock flow from the work folder, which takes every file it writes
        env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
        start = time.monotonic()
        print("seq_flow: synthesis to routed GDS (ORFS, sky130hd)", flush=True)
        run(["make", "-f", os.path.join(flow_home, "Makefile"),
             f"FLOW_HOME={flow_home}",
             f"DESIGN_CONFIG={os.path.join(ROOT, 'flow', 'config.mk')}",
             f"NP_ROOT={ROOT}",
             f"WORK_HOME={out}",
             f"NUM_CORES={THREADS}",
             f"OPENROAD_EXE={tools['openroad']}",
             f"YOSYS_EXE={tools['yosys']}",
             "finish"], os.path.join(out, "flow.log"), cwd=out, env=env)
        print(f"seq_flow: flow done in {time.monotonic() - start:.0f} s", flush=True)

        results = os.path.join(out, "results", "sky130hd", "np_seq", "base")
        metrics_path = os.path.join(out, "logs", "sky130hd", "np_seq", "base", "5_2_route.json")
        for path in (os.path.join(results, "6_final.odb"), os.path.join(results, "6_final.spef"),
                     os.path.join(results, "6_final.gds"), metrics_path):
            if not os.path.isfile(path):
                raise FlowError(f"the flow left no {path}")

        # Time the routed block at each corner alone with its extracted wires
        print("seq_flow: timing at the slow and fast corners", flush=True)
        with open(os.path.join(ROOT, "flow", "config.mk")) as handle:
            libraries = corner_libraries(handle.read(), os.environ["PDK_ROOT"])
        timed_sdc = os.path.join(out, "timed.sdc")
        env.update(NP_RESULTS=results, NP_SDC=os.path.join(ROOT, "flow", "np_seq.sdc"), NP_TIMED_SDC=timed_sdc,
                   NP_SLOW_LIB=libraries["slow"], NP_FAST_LIB=libraries["fast"])
        report_log = os.path.join(out, "report.log")
        run([tools["openroad"], "-no_init", "-exit", "-threads", str(THREADS),
             os.path.join(ROOT, "flow", "report.tcl")], report_log, cwd=out, env=env)
        with open(timed_sdc) as handle:
            check_timing_terms(*timing_terms(handle.read()))
        with open(report_log) as handle:
            worst, by_corner = worst_slacks(handle.read())
        with open(metrics_path) as handle:
            violations = route_violations(json.load(handle))
    except (FlowError, OSError, ValueError) as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1

    for (corner, check), slack in sorted(by_corner.items()):
        print(f"{check}_slack_ns_{corner} = {slack:.4f}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
