#!/usr/bin/env python3
# ============================================================================
# run.py               stock OpenROAD flow of pwcdc_readout
# ============================================================================

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "pwcdc_readout"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")


class FlowError(RuntimeError):
    pass


def run(command, log, **options):
    with open(log, "w") as output:
        status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, **options).returncode
    if status:
        tail = Path(log).read_text().splitlines()[-30:]
        raise FlowError(f"{command[0]} failed with status {status}, see {log}:\n" + "\n".join(tail))


def library(name):
    path = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / f"sky130_fd_sc_hd__{name}.lib"
    if not path.is_file():
        raise FlowError(f"{path}: no such Liberty file")
    return str(path)


def config_value(name):
    """A library setting of config.mk, so the report reads the same files."""
    text = (FLOW / "config.mk").read_text()
    found = re.search(rf"^export\s+{name}\s*=\s*\$\(LIB_DIR\)/sky130_fd_sc_hd__(\S+)\.lib\s*$",
                      text, re.MULTILINE)
    if not found:
        raise FlowError(f"config.mk sets no {name}")
    return library(found.group(1))


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def flow(work):
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    env = dict(os.environ, PWCDC_ROOT=str(ROOT), NUM_CORES="1")
    run(["make", "-C", home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}"],
        work / "flow.log", env=env)


def route_violations(work):
    metrics = work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json"
    if not metrics.is_file():
        raise FlowError(f"{metrics}: no routing metrics")
    values = json.loads(metrics.read_text())
    key = "detailedroute__route__drc_errors"
    if not isinstance(values.get(key), int):
        raise FlowError(f"{metrics}: no integer {key}")
    return values[key]


def design_counts(work):
    """Instance and flip-flop count of the finished design."""
    metrics = work / "logs" / PLATFORM / DESIGN / "base" / "6_report.json"
    if not metrics.is_file():
        raise FlowError(f"{metrics}: no final metrics")
    values = json.loads(metrics.read_text())
    counts = []
    for key in ("finish__design__instance__count",
                "finish__design__instance__count__class:sequential_cell"):
        if not isinstance(values.get(key), int):
            raise FlowError(f"{metrics}: no integer {key}")
        counts.append(values[key])
    return counts


def report(work):
    results = work / "results" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"{results / name}: missing after the flow")
    env = dict(os.environ, RESULTS=str(results),
               SLOW_LIB_FILES=config_value("SLOW_LIB_FILES"),
               FAST_LIB_FILES=config_value("FAST_LIB_FILES"))
    log = work / "report.log"
    run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "report.tcl")], log, env=env)
    return parse_report(log.read_text())


def parse_report(text):
    """Worst slack of each corner and check, and the antenna count, from
    the lines that report.tcl prints."""
    slacks = {}
    for corner, check, value in re.findall(r"^flow_slack (\S+) (\S+) (\S+)$", text, re.MULTILINE):
        try:
            slacks[(corner, check)] = float(value)
        except ValueError:
            raise FlowError(f"unreadable {corner} {check} slack {value!r}") from None
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"no worst slack for {', '.join(missing)}")
    antenna = re.findall(r"^flow_antenna (\S+)$", text, re.MULTILINE)
    if len(antenna) != 1 or not antenna[0].isdigit():
        raise FlowError(f"no single antenna count (found {antenna})")
    return slacks, int(antenna[0])


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        flow(work)
        drc = route_violations(work)
        instances, registers = design_counts(work)
        slacks, antenna = report(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for (corner, check), slack in sorted(slacks.items()):
        print(f"flow {corner:4s} {check:5s} worst slack {slack:8.3f} ns")
    print(f"violations = {drc + antenna}")
    print(f"route_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"slack_ns = {min(slacks.values()):.4f}")
    print(f"instances = {instances}")
    print(f"registers = {registers}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
