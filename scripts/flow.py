#!/usr/bin/env python3
"""Sequencer place and route on sky130hd."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "mintra_sequencer"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")

STA_SCRIPT = """\
define_corners slow fast
read_liberty -corner slow {slow_lib}
read_liberty -corner fast {fast_lib}
read_db {results}/6_final.odb
read_sdc {results}/6_final.sdc
read_spef {results}/6_final.spef
set_propagated_clock [all_clocks]
foreach corner {{slow fast}} {{
    puts "slack $corner setup"
    report_checks -path_delay max -scenes $corner -format slack_only -digits 4
    puts "slack $corner hold"
    report_checks -path_delay min -scenes $corner -format slack_only -digits 4
}}
puts "slack end"
"""


def log(message):
    print(f"[flow] {message}", flush=True)


def fail(message):
    sys.exit(f"[flow] {message}")


def fresh_folder(folder):
    # Refuse to empty anything that holds sources
    if folder.exists():
        if folder == ROOT or ROOT.is_relative_to(folder) or (folder / ".git").exists():
            fail(f"refusing to clear {folder}")
        shutil.rmtree(folder)
    folder.mkdir(parents=True)


def make_variable(name):
    result = subprocess.run(["make", "-s", "-f", "-", "print"], input=(
        f"include {CONFIG}\nprint:\n\t@echo $({name})\n"), capture_output=True, text=True,
        env=os.environ)
    value = result.stdout.strip()
    if result.returncode != 0 or not value:
        fail(f"cannot read {name} from {CONFIG}")
    return value


def run_flow(folder, cores):
    flow_home = os.environ["FLOW_HOME"]
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={folder}", f"NUM_CORES={cores}"]
    log(f"running {' '.join(command)}")
    with open(folder / "make.log", "w") as make_log:
        process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            make_log.write(line)
            stage = re.match(r"Running (\S+), stage (\S+)", line)
            if stage:
                log(f"stage {stage.group(2)}")
        process.wait()
    if process.returncode != 0:
        fail(f"the flow stopped with code {process.returncode}, see {folder / 'make.log'}")


def corner_slacks(folder, results):
    script = folder / "corner_slack.tcl"
    script.write_text(STA_SCRIPT.format(slow_lib=make_variable("SLOW_LIB_FILES"),
                                        fast_lib=make_variable("FAST_LIB_FILES"),
                                        results=results))
    log("timing the routed design at each corner")
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, cwd=folder)
    (folder / "corner_slack.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"corner timing failed, see {folder / 'corner_slack.log'}")

    # Take the worst path group of each corner and check
    slacks = {}
    sections = re.split(r"^slack (\w+) (setup|hold|end)\s*$", result.stdout, flags=re.MULTILINE)
    for corner, kind, text in zip(sections[1::3], sections[2::3], sections[3::3]):
        values = [float(value) for value in re.findall(r"^\S+\s+(-?\d+\.\d+)\s*$", text, re.MULTILINE)]
        if kind != "end" and values:
            slacks[(corner, kind)] = min(values)
    missing = [key for key in ((c, k) for c in CORNERS for k in ("setup", "hold")) if key not in slacks]
    if missing:
        fail(f"no slack for {missing}, see {folder / 'corner_slack.log'}")
    return slacks


def route_violations(logs):
    metrics_file = logs / "5_2_route.json"
    if not metrics_file.exists():
        fail(f"missing {metrics_file}")
    metrics = json.loads(metrics_file.read_text())
    counts = {}
    for key in ("detailedroute__route__drc_errors",
                "detailedroute__antenna__violating__nets",
                "detailedroute__antenna__violating__pins"):
        if key not in metrics:
            fail(f"no {key} in {metrics_file}")
        counts[key] = int(metrics[key])
    return counts


def main():
    parser = argparse.ArgumentParser(description="Run the OpenROAD flow on the sequencer.")
    parser.add_argument("build", nargs="?", default=str(ROOT / "build" / "flow"),
                        help="fresh build folder (default: build/flow)")
    parser.add_argument("--cores", type=int, default=2, help="cores for OpenROAD (default 2)")
    arguments = parser.parse_args()

    # Check the tools and the kit
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found on PATH")
    for variable in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(variable):
            fail(f"{variable} is not set")
    for variable in ("SLOW_LIB_FILES", "FAST_LIB_FILES"):
        if not Path(make_variable(variable)).is_file():
            fail(f"{variable} does not name a file")

    folder = Path(arguments.build).resolve()
    log(f"build folder {folder}")
    fresh_folder(folder)

    started = time.monotonic()
    run_flow(folder, arguments.cores)
    log(f"flow finished in {time.monotonic() - started:.0f} s")

    results = folder / "results" / PLATFORM / DESIGN / "base"
    logs = folder / "logs" / PLATFORM / DESIGN / "base"
    slacks = corner_slacks(folder, results)
    counts = route_violations(logs)

    for (corner, kind), value in sorted(slacks.items()):
        log(f"{kind} slack at {corner}: {value:.3f} ns")
    for key, value in counts.items():
        log(f"{key}: {value}")

    setup_slack = min(slacks[(corner, "setup")] for corner in CORNERS)
    hold_slack = min(slacks[(corner, "hold")] for corner in CORNERS)
    violations = counts["detailedroute__route__drc_errors"] + max(
        counts["detailedroute__antenna__violating__nets"],
        counts["detailedroute__antenna__violating__pins"])

    print(f"setup_slack_ns = {setup_slack:.3f}")
    print(f"hold_slack_ns = {hold_slack:.3f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    main()
